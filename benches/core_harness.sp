* MDAC core harness

.include next_stage.sp

* Conversion m of the measured record starts after warmup conversions. The including deck gives the
* input vlevel(m), the stage code dval(m) from -3 to 3, and the clock: first conversions of period_a
* with idle_a, then second conversions of period_b with idle_b, then period_a and idle_a again.
* B-source ternaries around .func calls fail to parse in ngspice 45, so the level functions use
* arithmetic on comparisons.
.param t1 = {first * period_a}
.param t2 = {t1 + second * period_b}
.func count(t) {t < t1 ? floor(t / period_a) : (t < t2 ? first + floor((t - t1) / period_b) : first + second + floor((t - t2) / period_a))}
.func begin(n) {n < first ? n * period_a : (n < first + second ? t1 + (n - first) * period_b : t2 + (n - first - second) * period_a)}
.func span(n) {n < first ? period_a : (n < first + second ? period_b : period_a)}

* index and age of the last event at a fraction of the period plus a delay into each conversion
.func event(t, frac, delay) {count(t) - (t < begin(count(t)) + frac * span(count(t)) + delay) - warmup}
.func edge(t, frac, delay) {min(1, (t - begin(event(t, frac, delay) + warmup) - frac * span(event(t, frac, delay) + warmup) - delay) / 100p)}

* supply, from rest when the deck asks for it, clock through 50 ohm with 100 ps edges. Both clocks are
* low 2 ns before each change of period, where the source passes from one to the other.
* Ramp every supply over 30 ns: over 20 ns the trapezoidal rule stopped with a time step too small at
* vrefp 9.9 ns into power-up at tt in idle.
Vdd vdd 0 pwl(0 {vdd * (1 - rest)} 30n {vdd})
Bidle idle 0 V = vdd * (idle_a + (idle_b - idle_a) * (time >= t1) * (time < t2))
Vclk_a clk_a 0 pulse({vdd} 0 {period_a / 2} 100p 100p {period_a / 2 - 100p} {period_a})
Vclk_b clk_b 0 pulse({vdd} 0 {period_b / 2} 100p 100p {period_b / 2 - 100p} {period_b})
Bclk clk_src 0 V = v(clk_a) + (v(clk_b) - v(clk_a)) * min(1, max(0, (time - t1 + 2n) / 1n)) * min(1, max(0, (t2 - 2n - time) / 1n))
Rclk clk_src clk 50

* references through 10 ohm
Vrefp vrefp_src 0 0.85
Rrefp vrefp_src vrefp 10
Vrefn vrefn_src 0 0.35
Rrefn vrefn_src vrefn 10
Vcm vcm_src 0 0.6
Rcm vcm_src vcm 10

* phases and bias
Xphases vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b strobe phase_gen
.include bias_harness.sp

* Count the conversions on nodes of their own, 2 ns and 0.3 ns after ph1 rises, with the age of the
* last step from 0 to 1 over 100 ps. The level sources read these nodes, because an expression that
* calls event() itself grows with every nested call and costs more than the transistors.
Bin_index in_index 0 V = event(time, 0, 2n)
Bin_age in_age 0 V = edge(time, 0, 2n)
Bword_index word_index 0 V = event(time, 0, 0.3n)
Bword_age word_age 0 V = edge(time, 0, 0.3n)
.func stepped(previous, next) {previous + (next - previous) * v(word_age)}

* input through 50 ohm a side, stepped 2 ns after ph1 rises
Bvin vin_d 0 V = vlevel(v(in_index) - 1) + (vlevel(v(in_index)) - vlevel(v(in_index) - 1)) * v(in_age)
Binp inp_src 0 V = 0.6 + V(vin_d) / 2
Binn inn_src 0 V = 0.6 - V(vin_d) / 2
Rinp inp_src inp 50
Rinn inn_src inn 50

* sampling switches and the core
Xboot_p vdd 0 ph1 ph1b inp bot_p0 bot_p1 bot_p2 bot_p3 bootstrap_switch
Xboot_n vdd 0 ph1 ph1b inn bot_n0 bot_n1 bot_n2 bot_n3 bootstrap_switch
Xcore vdd 0 bot_p0 bot_p1 bot_p2 bot_p3 bot_n0 bot_n1 bot_n2 bot_n3 outp outn
+ vrefp vrefn vcm ib_ota ph1 ph1b ph1e ph1eb ph2 ph2b
+ fb0 fb1 fb2 fb3 up0 up1 up2 up3 dn0 dn1 dn2 dn3 mz0 mz1 mz2 mz3 mdac_core

* Set the control words from the forced stage code, as the decoder would for the thermometer code of
* dval(m) and configuration m mod 4: unit k + r takes DAC role r (a, b, c for r = 1, 2, 3) and unit k
* the feedback. The levels change 0.3 ns after ph1 rises and pass through the decoder's own output gates,
* which the stage's ph2 enables, so the words have the decoder's timing and drive.
.func role(m, unit) {unit - m - 4 * floor((unit - m) / 4)}
.func uplevel(m, unit) {(role(m, unit) == 1) * (dval(m) >= 1) + (role(m, unit) == 2) * (dval(m) >= 2) + (role(m, unit) == 3) * (dval(m) >= 3)}
.func dnlevel(m, unit) {(role(m, unit) == 1) * (dval(m) <= -1) + (role(m, unit) == 2) * (dval(m) <= -2) + (role(m, unit) == 3) * (dval(m) <= -3)}
.func mzlevel(m, unit) {(role(m, unit) >= 1) - uplevel(m, unit) - dnlevel(m, unit)}
.func fblevel(m, unit) {role(m, unit) == 0}
.func word_fb(unit) {vdd * stepped(fblevel(v(word_index) - 1, unit), fblevel(v(word_index), unit))}
.func word_up(unit) {vdd * stepped(uplevel(v(word_index) - 1, unit), uplevel(v(word_index), unit))}
.func word_dn(unit) {vdd * stepped(dnlevel(v(word_index) - 1, unit), dnlevel(v(word_index), unit))}
.func word_mz(unit) {vdd * stepped(mzlevel(v(word_index) - 1, unit), mzlevel(v(word_index), unit))}
Vlogic vdd_bench 0 pwl(0 {vdd * (1 - rest)} 30n {vdd})

* enable after ph2 rises, as in the decoder
xdelay ph2d ph2 vdd_bench 0 sg13g2_dlygate4sd3_1
xenable enable ph2 ph2d vdd_bench 0 sg13g2_and2_1

* feedback words follow ph2, reference and merge words the enable
Bfb0 fb_l0 0 V = word_fb(0)
Bfb1 fb_l1 0 V = word_fb(1)
Bfb2 fb_l2 0 V = word_fb(2)
Bfb3 fb_l3 0 V = word_fb(3)
Bup0 up_l0 0 V = word_up(0)
Bup1 up_l1 0 V = word_up(1)
Bup2 up_l2 0 V = word_up(2)
Bup3 up_l3 0 V = word_up(3)
Bdn0 dn_l0 0 V = word_dn(0)
Bdn1 dn_l1 0 V = word_dn(1)
Bdn2 dn_l2 0 V = word_dn(2)
Bdn3 dn_l3 0 V = word_dn(3)
Bmz0 mz_l0 0 V = word_mz(0)
Bmz1 mz_l1 0 V = word_mz(1)
Bmz2 mz_l2 0 V = word_mz(2)
Bmz3 mz_l3 0 V = word_mz(3)
xfb0 fb0 fb_l0 ph2 vdd_bench 0 sg13g2_and2_2
xfb1 fb1 fb_l1 ph2 vdd_bench 0 sg13g2_and2_2
xfb2 fb2 fb_l2 ph2 vdd_bench 0 sg13g2_and2_2
xfb3 fb3 fb_l3 ph2 vdd_bench 0 sg13g2_and2_2
xup0 up0 up_l0 enable vdd_bench 0 sg13g2_and2_2
xup1 up1 up_l1 enable vdd_bench 0 sg13g2_and2_2
xup2 up2 up_l2 enable vdd_bench 0 sg13g2_and2_2
xup3 up3 up_l3 enable vdd_bench 0 sg13g2_and2_2
xdn0 dn0 dn_l0 enable vdd_bench 0 sg13g2_and2_2
xdn1 dn1 dn_l1 enable vdd_bench 0 sg13g2_and2_2
xdn2 dn2 dn_l2 enable vdd_bench 0 sg13g2_and2_2
xdn3 dn3 dn_l3 enable vdd_bench 0 sg13g2_and2_2
xmz0 mz0 mz_l0 enable vdd_bench 0 sg13g2_and2_2
xmz1 mz1 mz_l1 enable vdd_bench 0 sg13g2_and2_2
xmz2 mz2 mz_l2 enable vdd_bench 0 sg13g2_and2_2
xmz3 mz3 mz_l3 enable vdd_bench 0 sg13g2_and2_2

* configuration and stage code as the stage logic would show them, for the record only
.func selected(n, k) {n - 4 * floor(n / 4) == k}
.func config(k) {vdd * stepped(selected(v(word_index) - 1, k), selected(v(word_index), k))}
.func codebit(m, b) {floor((dval(m) + 3) / 2 ** b) - 2 * floor((dval(m) + 3) / 2 ** (b + 1))}
.func coded(b) {vdd * stepped(codebit(v(word_index) - 2, b), codebit(v(word_index) - 1, b))}
Bcfg0 cfg0 0 V = config(0)
Bcfg1 cfg1 0 V = config(1)
Bcfg2 cfg2 0 V = config(2)
Bcfg3 cfg3 0 V = config(3)
Bcode0 code0 0 V = coded(0)
Bcode1 code1 0 V = coded(1)
Bcode2 code2 0 V = coded(2)

* next-stage input on a supply and common mode of its own
Vnext vdd_next 0 pwl(0 {vdd * (1 - rest)} 30n {vdd})
Vnext_cm next_cm_src 0 0.35
Rnext_cm next_cm_src next_cm 10
Xnext vdd_next 0 clk ph2 outp outn next_cm next_p next_n next_stage
