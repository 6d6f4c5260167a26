Ingaro comparator threshold under a full-scale input slope

.param idle=0
.param vcm=0.6
.param per={idle > 0.5 ? 200n : 50n}
.param start=5n
.param slope={3.14159265 * 31 / 64 / per}
.param tref={start + per/2 + 0.5n}
.param cacc=1p
.csparam per={per}
.csparam start={start}
.csparam slope={slope}
.csparam half={vdd/2}

Vdd vdd 0 {vdd}
Vidle idle 0 {idle*vdd}

* measure the comparator supply on its own
Vcmp vdd vdd_cmp 0

* Drive the clock through 50 ohm, low at first so that the run begins in ph2. The edges take
* 200 ps as in subadc_mc, where edges of 100 ps stopped some long runs in phase_gen with a
* timestep too small.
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

* Search each threshold by successive approximation in one transient, one decision a conversion.
* After one conversion of warm-up come three blocks of seven: a DC input, a rising slope and a
* falling slope. Each block starts from the last estimate and halves a 64 mV step after every
* decision, so each estimate is within 0.5 mV.
.param area={0.15*per}

* weight the update window of each decision by its step
Vwindow0 window0 0 PULSE(0 1 {start + 1.6*per} 1n 1n {0.15*per - 1n} {7*per})
Vwindow1 window1 0 PULSE(0 1 {start + 2.6*per} 1n 1n {0.15*per - 1n} {7*per})
Vwindow2 window2 0 PULSE(0 1 {start + 3.6*per} 1n 1n {0.15*per - 1n} {7*per})
Vwindow3 window3 0 PULSE(0 1 {start + 4.6*per} 1n 1n {0.15*per - 1n} {7*per})
Vwindow4 window4 0 PULSE(0 1 {start + 5.6*per} 1n 1n {0.15*per - 1n} {7*per})
Vwindow5 window5 0 PULSE(0 1 {start + 6.6*per} 1n 1n {0.15*per - 1n} {7*per})
Vwindow6 window6 0 PULSE(0 1 {start + 7.6*per} 1n 1n {0.15*per - 1n} {7*per})
Bstep step 0 V = 0.032 * v(window0) + 0.016 * v(window1) + 0.008 * v(window2) + 0.004 * v(window3)
+ + 0.002 * v(window4) + 0.001 * v(window5) + 0.0005 * v(window6)

* choose the slope of each block
Vsign sign 0 PWL(0 0 {start + 7.8*per} 0 {start + 7.8*per + 1n} 1 {start + 14.8*per} 1 {start + 14.8*per + 1n} -1)

* ramp of the input slope, zero at the sampling instant of every conversion
Vramp ramp 0 PULSE({-0.2*per*slope} {0.1*per*slope} {tref - 0.2*per} {0.3*per} {0.2*per - 1p} 1p {per})

.param th0=-0.3125 th1=-0.1875 th2=-0.0625 th3=0.0625 th4=0.1875 th5=0.3125
.csparam th0={th0} th1={th1} th2={th2} th3={th3} th4={th4} th5={th5}

* accumulate each estimate on a capacitor, up after a low decision and down after a high one
.subckt search q base vd ip_src in_src step sign ramp th=0 vcm=0.6 area=1 cacc=1p
Racc acc 0 1e12
Cacc acc 0 {cacc}
Bacc 0 acc I = {cacc / area} * v(step) * (v(q) > {vdd/2} ? -1 : 1)
Bbase base 0 V = {th} + v(acc)
Bvd vd 0 V = v(base) + v(sign) * v(ramp)
Bip ip_src 0 V = {vcm} + v(vd) / 2
Bin in_src 0 V = {vcm} - v(vd) / 2
.ends search
xs0 q0 base0 vd0 ip0_src in0_src step sign ramp search th={th0} vcm={vcm} area={area} cacc={cacc}
xs1 q1 base1 vd1 ip1_src in1_src step sign ramp search th={th1} vcm={vcm} area={area} cacc={cacc}
xs2 q2 base2 vd2 ip2_src in2_src step sign ramp search th={th2} vcm={vcm} area={area} cacc={cacc}
xs3 q3 base3 vd3 ip3_src in3_src step sign ramp search th={th3} vcm={vcm} area={area} cacc={cacc}
xs4 q4 base4 vd4 ip4_src in4_src step sign ramp search th={th4} vcm={vcm} area={area} cacc={cacc}
xs5 q5 base5 vd5 ip5_src in5_src step sign ramp search th={th5} vcm={vcm} area={area} cacc={cacc}

* drive each comparator through 50 ohm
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

.control
set num_threads=1
save ph1e ramp i(Vcmp) q0 q1 q2 q3 q4 q5 base0 base1 base2 base3 base4 base5 ip0 in0 ip1 in1 ip2 in2 ip3 in3 ip4 in4 ip5 in5
let tmax = per / 25

* find the sampling instant, where ph1e falls, and centre the ramp on it
let tstop = start + 1.2 * per
tran $&tmax $&tstop 0 $&tmax
let n = length(time)
let edge = v(ph1e)
let window = (time gt start + 0.3 * per) * (time lt start + 0.7 * per)
let i1 = n * mean(time le start + 0.3 * per) + n * mean(window * (edge gt half))
if i1 >= n * mean(time lt start + 0.7 * per)
  echo "error: ph1e did not fall in the first conversion"
  quit 1
end
let tsample = time[i1-1] + (half - edge[i1-1]) * (time[i1] - time[i1-1]) / (edge[i1] - edge[i1-1])
set sampling_instant = "$&tsample"
alterparam tref = $sampling_instant
reset

* run the warm-up and the three searches
let tstop = start + 21.8 * per
tran $&tmax $&tstop 0 $&tmax
echo "ramps centred at $sampling_instant s, where ph1e first falls"

* Bracket each threshold between the inputs of its block that gave a low and a high decision,
* read back at the pins at the sampling instant. The slope moves the pins against the base by
* the same amount in every conversion of a block, so that offset is taken from the last one.
let n = length(time)
let edge = v(ph1e)
let shift_max = -1
let shift_rise_worst = 0
let shift_fall_worst = 0
foreach k 0 1 2 3 4 5
  let pins = v(ip$k) - v(in$k)
  let base = v(base$k)
  let decision = v(q$k)
  foreach block 0 1 2
    let last = 7 + 7 * $block
    let window = (time gt start + (last + 0.3) * per) * (time lt start + (last + 0.7) * per)
    let i1 = n * mean(time le start + (last + 0.3) * per) + n * mean(window * (edge gt half))
    if i1 >= n * mean(time lt start + (last + 0.7) * per)
      echo "error: ph1e did not fall in conversion $&last"
      quit 1
    end
    let w = (half - edge[i1-1]) / (edge[i1] - edge[i1-1])
    let offset = (pins[i1-1] - base[i1-1]) * (1 - w) + (pins[i1] - base[i1]) * w

    * bracket the threshold
    let low = -1
    let high = 1
    foreach step 1 2 3 4 5 6 7
      let i2 = n * mean(time lt start + (7 * $block + $step + 0.58) * per)
      if decision[i2] > half
        if base[i2] < high
          let high = base[i2]
        end
      else
        if base[i2] > low
          let low = base[i2]
        end
      end
    end
    if low < -0.9
      echo "error: every decision of comparator $k in block $block was high"
      let low = high
    end
    if high > 0.9
      echo "error: every decision of comparator $k in block $block was low"
      let high = low
    end
    let estimate$block = (low + high) / 2 + offset
  end
  let static_mv = (estimate0 - th$k) * 1000
  let rise_mv = (estimate1 - estimate0) * 1000
  let fall_mv = (estimate2 - estimate0) * 1000
  echo "comparator $k: static threshold error $&static_mv mV, shift $&rise_mv mV rising and $&fall_mv mV falling"
  if abs(rise_mv) > shift_max
    let shift_max = abs(rise_mv)
  end
  if abs(fall_mv) > shift_max
    let shift_max = abs(fall_mv)
  end
  if abs(rise_mv) > abs(shift_rise_worst)
    let shift_rise_worst = rise_mv
  end
  if abs(fall_mv) > abs(shift_fall_worst)
    let shift_fall_worst = fall_mv
  end
end

* average the power of the six comparators over the last conversion
let final = (time ge start + 20.5 * per) * (time le start + 21.5 * per)
let dt = time[1,n-1] - time[0,n-2]
let isel = i(Vcmp) * final
let charge = mean(dt * (isel[1,n-1] + isel[0,n-2]) / 2) * (n - 1)
let power_uw = charge / per * 2 * half * 1e6

let slope_mv_ns = slope * 1e-6
echo "slope_mv_ns = $&slope_mv_ns"
echo "shift_rise_mv = $&shift_rise_worst"
echo "shift_fall_mv = $&shift_fall_worst"
echo "shift_max_mv = $&shift_max"
echo "power_six_uw = $&power_uw"
.endc

.end
