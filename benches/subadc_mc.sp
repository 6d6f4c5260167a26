Ingaro sub-ADC thresholds under mismatch

.param idle=0
.param vcm=0.6
.param per={idle > 0.5 ? 200n : 50n}
.param start=2n
.csparam per={per}
.csparam start={start}
.csparam half={vdd/2}

Vdd vdd 0 {vdd}
Vidle idle 0 {idle*vdd}

* Drive the clock through 50 ohm, low at first so that the run begins in ph2. The edges take
* 200 ps because with 100 ps some mismatch samples of these long runs stopped in phase_gen at a
* clock edge with a timestep too small.
Vclk clk_src 0 PULSE(0 {vdd} {start-100p} 200p 200p {per/2-200p} {per})
Rclk clk_src clk 50
xphases vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b strobe phase_gen

* bias from bias_gen, with a diode in place of the OTA
xbias vdd 0 idle ib_ota ib0 ib1 ib2 ib3 ib4 ib5 bias_gen
Xota_diode ib_ota ib_ota vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1

* feed the ladder through its source resistance
Vlrefp lrefp_src 0 0.85
Vlrefn lrefn_src 0 0.35
Rlrefp lrefp_src lrefp 10
Rlrefn lrefn_src lrefn 10

* Search the six thresholds by successive approximation in one transient, one decision a conversion.
* After one conversion of warm-up, each comparator in turn gets a block of seven conversions,
* which starts at the nominal threshold and halves a 64 mV step after every decision, so each
* estimate is within 0.5 mV of the threshold.
.param cacc=1p area={0.15*per}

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

* select the comparator under search
Vblock0 block0 0 PULSE(0 1 {start + 0.8*per} 1n 1n {7*per - 1n} 1)
Vblock1 block1 0 PULSE(0 1 {start + 7.8*per} 1n 1n {7*per - 1n} 1)
Vblock2 block2 0 PULSE(0 1 {start + 14.8*per} 1n 1n {7*per - 1n} 1)
Vblock3 block3 0 PULSE(0 1 {start + 21.8*per} 1n 1n {7*per - 1n} 1)
Vblock4 block4 0 PULSE(0 1 {start + 28.8*per} 1n 1n {7*per - 1n} 1)
Vblock5 block5 0 PULSE(0 1 {start + 35.8*per} 1n 1n {7*per - 1n} 1)

* accumulate each estimate on a capacitor, up after a low decision and down after a high one
.subckt search q block step acc cacc=1p area=1
Racc acc 0 1e12
Cacc acc 0 {cacc}
Bacc 0 acc I = {cacc / area} * v(step) * v(block) * (v(q) > {vdd/2} ? -1 : 1)
.ends search
xs0 t0 block0 step acc0 search cacc={cacc} area={area}
xs1 t1 block1 step acc1 search cacc={cacc} area={area}
xs2 t2 block2 step acc2 search cacc={cacc} area={area}
xs3 t3 block3 step acc3 search cacc={cacc} area={area}
xs4 t4 block4 step acc4 search cacc={cacc} area={area}
xs5 t5 block5 step acc5 search cacc={cacc} area={area}

* drive the differential input through 50 ohm
.param th0=-0.3125 th1=-0.1875 th2=-0.0625 th3=0.0625 th4=0.1875 th5=0.3125
.csparam th0={th0} th1={th1} th2={th2} th3={th3} th4={th4} th5={th5}
Bvd vd 0 V = v(block0) * ({th0} + v(acc0)) + v(block1) * ({th1} + v(acc1)) + v(block2) * ({th2} + v(acc2))
+ + v(block3) * ({th3} + v(acc3)) + v(block4) * ({th4} + v(acc4)) + v(block5) * ({th5} + v(acc5))
Binp inp_src 0 V = {vcm} + v(vd) / 2
Binn inn_src 0 V = {vcm} - v(vd) / 2
Rinp inp_src inp 50
Rinn inn_src inn 50

xsubadc vdd 0 inp inn lrefp lrefn ib0 ib1 ib2 ib3 ib4 ib5 idle ph1 ph1b ph2 ph2b strobe
+ t0 t1 t2 t3 t4 t5 subadc

* load t0 to t2 with one gate and t3 to t5 with five, as the decoder does
xload0 nt0 t0 vdd 0 sg13g2_inv_1
xload1 nt1 t1 vdd 0 sg13g2_inv_1
xload2 nt2 t2 vdd 0 sg13g2_inv_1
xload3 t3 vdd 0 subadc_five_gates
xload4 t4 vdd 0 subadc_five_gates
xload5 t5 vdd 0 subadc_five_gates

.include spice/subadc.spice

* start from ph2 with the bias up and every latch holding a low decision,
* so that the operating point converges without stepping
.nodeset v(xphases.clkb)={vdd} v(xphases.clkd)=0 v(xphases.p1raw)=0 v(xphases.p2raw)={vdd} v(xphases.hold1)={vdd} v(xphases.hold2)=0
.nodeset v(ph1)=0 v(ph2)={vdd} v(strobe)={vdd}
.nodeset v(xbias.vref)=0.3 v(xbias.gate2)=0.63 v(xbias.mirror)=0.7 v(xbias.nref)=0.31
.nodeset v(t0)=0 v(xsubadc.tb0)={vdd} v(t1)=0 v(xsubadc.tb1)={vdd} v(t2)=0 v(xsubadc.tb2)={vdd} v(t3)=0 v(xsubadc.tb3)={vdd} v(t4)=0 v(xsubadc.tb4)={vdd} v(t5)=0 v(xsubadc.tb5)={vdd}
.nodeset v(xsubadc.xc0.la)={vdd} v(xsubadc.xc0.lb)=0 v(xsubadc.xc1.la)={vdd} v(xsubadc.xc1.lb)=0 v(xsubadc.xc2.la)={vdd} v(xsubadc.xc2.lb)=0 v(xsubadc.xc3.la)={vdd} v(xsubadc.xc3.lb)=0 v(xsubadc.xc4.la)={vdd} v(xsubadc.xc4.lb)=0 v(xsubadc.xc5.la)={vdd} v(xsubadc.xc5.lb)=0


.control
save vd t0 t1 t2 t3 t4 t5
* Hold every step to 2 ns, because longer steps in idle stopped at clock edges with a timestep too small.
let tmax = 2n
let tstop = start + 42.8 * per
tran $&tmax $&tstop 0 $&tmax

* Bracket each threshold between the inputs of its block that gave a low and a high decision.
* The inputs are read back, so the accuracy of the accumulator does not enter the estimate.
let n = length(time)
let input = v(vd)
set names = ( n5 n3 n1 p1 p3 p5 )
let j = 0
foreach name $names
  set k = "$&j"
  let decision = v(t$k)
  let low = -1
  let high = 1
  foreach step 1 2 3 4 5 6 7
    let i1 = n * mean(time lt start + (7 * j + $step + 0.58) * per)
    if decision[i1] > half
      if input[i1] < high
        let high = input[i1]
      end
    else
      if input[i1] > low
        let low = input[i1]
      end
    end
  end

  * print the nearest tested input for a threshold outside the search range
  if low < -0.5
    echo "error: every decision of threshold $name was high"
    let low = high
  end
  if high > 0.5
    echo "error: every decision of threshold $name was low"
    let high = low
  end
  let error = ((low + high) / 2 - th$k) * 1000
  echo "err_{$name}_mv = $&error"
  let j = j + 1
end
.endc

.end
