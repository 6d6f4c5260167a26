Ingaro comparator preamp gain

.param idle=0
.param vcm=0.6 delta=3m
.param per={idle > 0.5 ? 200n : 50n}
.param start=5n
.param tstep={start + 1.25*per}
.csparam per={per}
.csparam tstep={tstep}
.csparam start={start}
.csparam delta={delta}
.csparam half={vdd/2}

Vdd vdd 0 {vdd}
Vidle idle 0 {idle*vdd}

* measure the comparator supply on its own
Vcmp vdd vdd_cmp 0

* Drive the clock through 50 ohm, low at first so that the run begins in ph2. The edges take 200 ps,
* because with 100 ps the run stopped at tt with a timestep too small in phase_gen at the first edge.
Vclk clk_src 0 PULSE(0 {vdd} {start-100p} 200p 200p {per/2-200p} {per})
Rclk clk_src clk 50
xphases vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b strobe phase_gen

* bias from bias_gen, with a diode in place of the OTA
xbias vdd 0 idle ib_ota ib0 ib1 ib2 ib3 ib4 ib5 bias_gen
Xota_diode ib_ota ib_ota vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1

* feed the ladder from its own references
Vlrefp lrefp_src 0 0.85
Vlrefn lrefn_src 0 0.35
Rlrefp lrefp_src lrefp 10
Rlrefn lrefn_src lrefn 10
xladder lrefp lrefn 0 r3 r5 r7 r9 r11 r13 ref_ladder

* step each input from threshold - delta to threshold + delta halfway through the second ph1
.param th0=-0.3125 th1=-0.1875 th2=-0.0625 th3=0.0625 th4=0.1875 th5=0.3125
Vip0 ip0_src 0 PWL(0 {vcm+(th0-delta)/2} {tstep} {vcm+(th0-delta)/2} {tstep+100p} {vcm+(th0+delta)/2})
Vin0 in0_src 0 PWL(0 {vcm-(th0-delta)/2} {tstep} {vcm-(th0-delta)/2} {tstep+100p} {vcm-(th0+delta)/2})
Vip1 ip1_src 0 PWL(0 {vcm+(th1-delta)/2} {tstep} {vcm+(th1-delta)/2} {tstep+100p} {vcm+(th1+delta)/2})
Vin1 in1_src 0 PWL(0 {vcm-(th1-delta)/2} {tstep} {vcm-(th1-delta)/2} {tstep+100p} {vcm-(th1+delta)/2})
Vip2 ip2_src 0 PWL(0 {vcm+(th2-delta)/2} {tstep} {vcm+(th2-delta)/2} {tstep+100p} {vcm+(th2+delta)/2})
Vin2 in2_src 0 PWL(0 {vcm-(th2-delta)/2} {tstep} {vcm-(th2-delta)/2} {tstep+100p} {vcm-(th2+delta)/2})
Vip3 ip3_src 0 PWL(0 {vcm+(th3-delta)/2} {tstep} {vcm+(th3-delta)/2} {tstep+100p} {vcm+(th3+delta)/2})
Vin3 in3_src 0 PWL(0 {vcm-(th3-delta)/2} {tstep} {vcm-(th3-delta)/2} {tstep+100p} {vcm-(th3+delta)/2})
Vip4 ip4_src 0 PWL(0 {vcm+(th4-delta)/2} {tstep} {vcm+(th4-delta)/2} {tstep+100p} {vcm+(th4+delta)/2})
Vin4 in4_src 0 PWL(0 {vcm-(th4-delta)/2} {tstep} {vcm-(th4-delta)/2} {tstep+100p} {vcm-(th4+delta)/2})
Vip5 ip5_src 0 PWL(0 {vcm+(th5-delta)/2} {tstep} {vcm+(th5-delta)/2} {tstep+100p} {vcm+(th5+delta)/2})
Vin5 in5_src 0 PWL(0 {vcm-(th5-delta)/2} {tstep} {vcm-(th5-delta)/2} {tstep+100p} {vcm-(th5+delta)/2})
Rip0 ip0_src ip0 50
Rin0 in0_src in0 50
Rip1 ip1_src ip1 50
Rin1 in1_src in1 50
Rip2 ip2_src ip2 50
Rin2 in2_src in2 50
Rip3 ip3_src ip3 50
Rin3 in3_src in3 50
Rip4 ip4_src ip4 50
Rin4 in4_src in4 50
Rip5 ip5_src ip5 50
Rin5 in5_src in5 50

* give each comparator its own input
xc0 vdd_cmp 0 ip0 in0 r3 r13 ib0 idle ph1 ph1b ph2 ph2b strobe q0 qb0 comparator
xc1 vdd_cmp 0 ip1 in1 r5 r11 ib1 idle ph1 ph1b ph2 ph2b strobe q1 qb1 comparator
xc2 vdd_cmp 0 ip2 in2 r7 r9 ib2 idle ph1 ph1b ph2 ph2b strobe q2 qb2 comparator
xc3 vdd_cmp 0 ip3 in3 r9 r7 ib3 idle ph1 ph1b ph2 ph2b strobe q3 qb3 comparator
xc4 vdd_cmp 0 ip4 in4 r11 r5 ib4 idle ph1 ph1b ph2 ph2b strobe q4 qb4 comparator
xc5 vdd_cmp 0 ip5 in5 r13 r3 ib5 idle ph1 ph1b ph2 ph2b strobe q5 qb5 comparator

* load q as the decoder does, one gate on q0 to q2 and five on q3 to q5 (an inv_4 and an inv_1), and each qb alike
.subckt gates1 a vdd vss
x1 y1 a vdd vss sg13g2_inv_1
.ends gates1
.subckt gates5 a vdd vss
x1 y1 a vdd vss sg13g2_inv_1
x4 y4 a vdd vss sg13g2_inv_4
.ends gates5
xlq0 q0 vdd 0 gates1
xlq1 q1 vdd 0 gates1
xlq2 q2 vdd 0 gates1
xlq3 q3 vdd 0 gates5
xlq4 q4 vdd 0 gates5
xlq5 q5 vdd 0 gates5
xlb0 qb0 vdd 0 gates1
xlb1 qb1 vdd 0 gates1
xlb2 qb2 vdd 0 gates1
xlb3 qb3 vdd 0 gates5
xlb4 qb4 vdd 0 gates5
xlb5 qb5 vdd 0 gates5

* start from ph2 with the bias up and every latch holding a low decision,
* because the operating point does not converge at ss_cold without these hints
.nodeset v(xphases.clkb)={vdd} v(xphases.clkd)=0 v(xphases.p1raw)=0 v(xphases.p2raw)={vdd} v(xphases.hold1)={vdd} v(xphases.hold2)=0
.nodeset v(ph1)=0 v(ph2)={vdd} v(strobe)={vdd}
.nodeset v(xbias.vref)=0.3 v(xbias.gate2)=0.63 v(xbias.mirror)=0.7 v(xbias.nref)=0.31
.nodeset v(q0)=0 v(qb0)={vdd} v(q1)=0 v(qb1)={vdd} v(q2)=0 v(qb2)={vdd} v(q3)=0 v(qb3)={vdd} v(q4)=0 v(qb4)={vdd} v(q5)=0 v(qb5)={vdd}
.nodeset v(xc0.la)={vdd} v(xc0.lb)=0 v(xc1.la)={vdd} v(xc1.lb)=0 v(xc2.la)={vdd} v(xc2.lb)=0 v(xc3.la)={vdd} v(xc3.lb)=0 v(xc4.la)={vdd} v(xc4.lb)=0 v(xc5.la)={vdd} v(xc5.lb)=0

.tran 1n {start + 2*per}

.control
set num_threads=1
save time strobe i(Vcmp) xc0.dn xc0.dp xc1.dn xc1.dp xc2.dn xc2.dp xc3.dn xc3.dp xc4.dn xc4.dp xc5.dn xc5.dp q0 q1 q2 q3 q4 q5
run

* find the second strobe
let n = length(time)
let s = v(strobe)
let low = (time gt tstep) * (s lt half)
let i0 = n * mean(time le tstep) + n * mean(low)
let tstrobe = time[i0-1] + (half - s[i0-1]) * (time[i0] - time[i0-1]) / (s[i0] - s[i0-1])

* read each preamp before the step and just before the strobe
let ibefore = n * mean(time lt tstep - 100p) - 1
let iafter = n * mean(time lt tstrobe - 100p) - 1
let istrobe = n * mean(time lt tstrobe)
let dn0 = v(xc0.dn)
let dp0 = v(xc0.dp)
let dn1 = v(xc1.dn)
let dp1 = v(xc1.dp)
let dn2 = v(xc2.dn)
let dp2 = v(xc2.dp)
let dn3 = v(xc3.dn)
let dp3 = v(xc3.dp)
let dn4 = v(xc4.dn)
let dp4 = v(xc4.dp)
let dn5 = v(xc5.dn)
let dp5 = v(xc5.dp)
let gain_min = 100
let tau_max = 0
let delay_max = 0
foreach k 0 1 2 3 4 5
  let out = dn$k - dp$k
  let before = out[ibefore]
  let after = out[iafter]
  let gain$k = (after - before) / (2 * delta)

  * estimate the time constant from the 63% point of the step
  let level = before + 0.632 * (after - before)
  let window = (time gt tstep) * (time lt tstrobe - 100p)
  let below = window * ((out - level) * (after - before) lt 0)
  let i1 = n * mean(time le tstep) + n * mean(below)
  let t1 = time[i1-1] + (level - out[i1-1]) * (time[i1] - time[i1-1]) / (out[i1] - out[i1-1])
  let tau = t1 - tstep - 50p

  * time q rising after the strobe
  let q = v(q$k)
  let qlow = (time gt tstrobe) * (q lt half)
  let i2 = istrobe + n * mean(qlow)
  let t2 = time[i2-1] + (half - q[i2-1]) * (time[i2] - time[i2-1]) / (q[i2] - q[i2-1])
  let delay = t2 - tstrobe

  if gain$k < gain_min
    let gain_min = gain$k
  end
  if tau > tau_max
    let tau_max = tau
  end
  if delay > delay_max
    let delay_max = delay
  end
end

* average the power of one comparator over the second conversion
let second = (time ge start + per) * (time le start + 2 * per)
let dt = time[1,n-1] - time[0,n-2]
let isec = i(Vcmp) * second
let charge = mean(dt * (isec[1,n-1] + isec[0,n-2]) / 2) * (n - 1)
let power_uw = charge / per * 2 * half / 6 * 1e6
let bw_min_mhz = 1e-6 / (2 * pi * tau_max)
let delay_max_ns = delay_max * 1e9

echo "gain_n5 = $&gain0"
echo "gain_n3 = $&gain1"
echo "gain_n1 = $&gain2"
echo "gain_p1 = $&gain3"
echo "gain_p3 = $&gain4"
echo "gain_p5 = $&gain5"
echo "gain_min = $&gain_min"
echo "bw_min_mhz = $&bw_min_mhz"
echo "delay_max_ns = $&delay_max_ns"
echo "power_uw = $&power_uw"
.endc

.end
