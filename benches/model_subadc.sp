* Model parameters of the sub-ADC: its six thresholds in one transient
* The search of the threshold bench, included by the model's own decks after the corner header and the
* cell netlist.

.param idle=0
.param vcm=0.6
.param per={idle > 0.5 ? 200n : 50n}
.param start=2n
.csparam per={per}
.csparam start={start}
.csparam half={vdd/2}

Vdd vdd 0 {vdd}
Vidle idle 0 {idle*vdd}

* Drive the clock through 50 ohm, low at first so that the run begins in ph2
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
* Each comparator has its own input, so all six are searched at once: after one conversion of
* warm-up, seven conversions start at the nominal threshold and halve a 64 mV step after every
* decision, so each estimate is within 0.5 mV of its threshold.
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
Vblock block 0 PULSE(0 1 {start + 0.8*per} 1n 1n {7*per - 1n} 1)

* accumulate each estimate on a capacitor, up after a low decision and down after a high one
.subckt search q block step acc cacc=1p area=1
Racc acc 0 1e12
Cacc acc 0 {cacc}
Bacc 0 acc I = {cacc / area} * v(step) * v(block) * (v(q) > {vdd/2} ? -1 : 1)
.ends search

* drive each comparator's differential input through 50 ohm
.subckt drive vdiff inp inn vcm=0.6
Binp inp_src 0 V = {vcm} + v(vdiff) / 2
Binn inn_src 0 V = {vcm} - v(vdiff) / 2
Rinp inp_src inp 50
Rinn inn_src inn 50
.ends drive

.param th0=-0.3125 th1=-0.1875 th2=-0.0625 th3=0.0625 th4=0.1875 th5=0.3125
.csparam th0={th0} th1={th1} th2={th2} th3={th3} th4={th4} th5={th5}
xs0 t0 block step acc0 search cacc={cacc} area={area}
xs1 t1 block step acc1 search cacc={cacc} area={area}
xs2 t2 block step acc2 search cacc={cacc} area={area}
xs3 t3 block step acc3 search cacc={cacc} area={area}
xs4 t4 block step acc4 search cacc={cacc} area={area}
xs5 t5 block step acc5 search cacc={cacc} area={area}
Bvd0 vd0 0 V = {th0} + v(acc0)
Bvd1 vd1 0 V = {th1} + v(acc1)
Bvd2 vd2 0 V = {th2} + v(acc2)
Bvd3 vd3 0 V = {th3} + v(acc3)
Bvd4 vd4 0 V = {th4} + v(acc4)
Bvd5 vd5 0 V = {th5} + v(acc5)
xd0 vd0 inp0 inn0 drive vcm={vcm}
xd1 vd1 inp1 inn1 drive vcm={vcm}
xd2 vd2 inp2 inn2 drive vcm={vcm}
xd3 vd3 inp3 inn3 drive vcm={vcm}
xd4 vd4 inp4 inn4 drive vcm={vcm}
xd5 vd5 inp5 inn5 drive vcm={vcm}

* the sub-ADC's ladder, comparators and loads, each comparator on its own input
xladder lrefp lrefn 0 r3 r5 r7 r9 r11 r13 ref_ladder
xc0 vdd 0 inp0 inn0 r3 r13 ib0 idle ph1 ph1b ph2 ph2b strobe t0 tb0 comparator
xc1 vdd 0 inp1 inn1 r5 r11 ib1 idle ph1 ph1b ph2 ph2b strobe t1 tb1 comparator
xc2 vdd 0 inp2 inn2 r7 r9 ib2 idle ph1 ph1b ph2 ph2b strobe t2 tb2 comparator
xc3 vdd 0 inp3 inn3 r9 r7 ib3 idle ph1 ph1b ph2 ph2b strobe t3 tb3 comparator
xc4 vdd 0 inp4 inn4 r11 r5 ib4 idle ph1 ph1b ph2 ph2b strobe t4 tb4 comparator
xc5 vdd 0 inp5 inn5 r13 r3 ib5 idle ph1 ph1b ph2 ph2b strobe t5 tb5 comparator

* load each q and qb as the decoder and the sub-ADC do: one gate on t0 to t2, five on t3 to t5
xqb0 nc0 tb0 vdd 0 sg13g2_inv_1
xqb1 nc1 tb1 vdd 0 sg13g2_inv_1
xqb2 nc2 tb2 vdd 0 sg13g2_inv_1
xqb3 tb3 vdd 0 subadc_five_gates
xqb4 tb4 vdd 0 subadc_five_gates
xqb5 tb5 vdd 0 subadc_five_gates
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
.nodeset v(t0)=0 v(tb0)={vdd} v(t1)=0 v(tb1)={vdd} v(t2)=0 v(tb2)={vdd} v(t3)=0 v(tb3)={vdd} v(t4)=0 v(tb4)={vdd} v(t5)=0 v(tb5)={vdd}
.nodeset v(xc0.la)={vdd} v(xc0.lb)=0 v(xc1.la)={vdd} v(xc1.lb)=0 v(xc2.la)={vdd} v(xc2.lb)=0 v(xc3.la)={vdd} v(xc3.lb)=0 v(xc4.la)={vdd} v(xc4.lb)=0 v(xc5.la)={vdd} v(xc5.lb)=0

.csparam slow = {idle}

* Trapezoidal rule at the default charge tolerance. With the Gear rule and the tenfold tighter charge
* tolerance of the mismatch bench, which a few of its samples needed at the first clock edge, the
* search took three times as long here, and its thresholds differed by at most 1 mV (ss_cold).
.option method=trap

.control
set num_threads=1
save vd0 vd1 vd2 vd3 vd4 vd5 t0 t1 t2 t3 t4 t5
* Hold every step to 2 ns in idle, where longer steps stopped at clock edges with a timestep too
* small, and to 5 ns at 20 MS/s, where the thresholds came out as with 2 ns.
if slow > 0.5
  let tmax = 2n
else
  let tmax = 5n
end
let tstop = start + 7.8 * per
tran $&tmax $&tstop 0 $&tmax

* Bracket each threshold between the inputs of its block that gave a low and a high decision.
* The inputs are read back, so the accuracy of the accumulator does not enter the estimate.
let n = length(time)
set names = ( n5 n3 n1 p1 p3 p5 )
let j = 0
foreach name $names
  set k = "$&j"
  let decision = v(t$k)
  let input = v(vd$k)
  let low = -1
  let high = 1
  foreach step 1 2 3 4 5 6 7
    let i1 = n * mean(time lt start + ($step + 0.58) * per)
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

