OTA common-mode recovery in the MDAC

.param idle=0
.param period = {idle > 0.5 ? 200n : 50n}
.param warmup = {idle > 0.5 ? 10 : 20}
.param conversions = 20
.param vin = 0.05
.param kick_out = -0.3p
.param kick_top = -0.2p

* Power up from 0 V in 20 ns with every node discharged, as the stage benches do, because the operating
* point of the core with its floating top plates and CMFB gate does not converge at every corner.
Vdd vdd 0 pwl(0 0 20n {vdd})
Vidle idle 0 {idle * vdd}
Vclk clk_src 0 pulse({vdd} 0 {period / 2} 100p 100p {period / 2 - 100p} {period})
Rclk clk_src clk 50

* references through 10 ohm
Vcm vcm_src 0 0.6
Rcm vcm_src vcm 10
Vrefp vrefp_src 0 0.85
Rrefp vrefp_src vrefp 10
Vrefn vrefn_src 0 0.35
Rrefn vrefn_src vrefn 10

* DC input through 50 ohm a side
Vinp inp_src 0 {0.6 + vin / 2}
Rinp inp_src inp 50
Vinn inn_src 0 {0.6 - vin / 2}
Rinn inn_src inn 50

* phases and bias, comparator currents into PMOS diodes
Xphases vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b strobe phase_gen
.include bias_harness.sp

* sampling switches and the core, unit 0 in feedback and units 1 to 3 merged for a zero in amplify
Xboot_p vdd 0 ph1 ph1b inp bot_p0 bot_p1 bot_p2 bot_p3 bootstrap_switch
Xboot_n vdd 0 ph1 ph1b inn bot_n0 bot_n1 bot_n2 bot_n3 bootstrap_switch
Xota vdd 0 top_p top_n outp outn vcm ib_ota ph1 ph1b ph2 ph2b ota
Xcaps top_p top_n bot_p0 bot_p1 bot_p2 bot_p3 bot_n0 bot_n1 bot_n2 bot_n3 cap_array
Xswitches vdd 0 top_p top_n bot_p0 bot_p1 bot_p2 bot_p3 bot_n0 bot_n1 bot_n2 bot_n3 outp outn
+ vrefp vrefn vcm ph1 ph1b ph1e ph1eb
+ ph2 0 0 0 0 0 0 0 0 0 0 0 0 ph2 ph2 ph2 mdac_switches

* next-stage input on a supply and common mode of its own
Vnext vdd_next 0 pwl(0 0 20n {vdd})
Vnext_cm next_cm_src 0 0.35
Rnext_cm next_cm_src next_cm 10
Xnext vdd_next 0 clk ph2 outp outn next_cm next_p next_n next_stage

* Kick the outputs and the top plates in common mode early in the first amplify phase after the warm-up,
* as a late sampling-switch release does, then let the stage run with no further help.
.param kick_start = {warmup * period + period / 2 + 1n}
Ikick_op outp 0 pwl(0 0 {kick_start} 0 {kick_start + 0.1n} {-kick_out / 2n} {kick_start + 2n} {-kick_out / 2n} {kick_start + 2.1n} 0)
Ikick_on outn 0 pwl(0 0 {kick_start} 0 {kick_start + 0.1n} {-kick_out / 2n} {kick_start + 2n} {-kick_out / 2n} {kick_start + 2.1n} 0)
Ikick_tp top_p 0 pwl(0 0 {kick_start} 0 {kick_start + 0.1n} {-kick_top / 2n} {kick_start + 2n} {-kick_top / 2n} {kick_start + 2.1n} 0)
Ikick_tn top_n 0 pwl(0 0 {kick_start} 0 {kick_start + 0.1n} {-kick_top / 2n} {kick_start + 2n} {-kick_top / 2n} {kick_start + 2.1n} 0)

* output common mode and residue
Bcm cm 0 v = 0.5 * (v(outp) + v(outn)) - 0.6
Bdm dm 0 v = v(outp) - v(outn) - 4 * (v(inp) - v(inn))

.csparam warmup = {warmup}
.csparam conversions = {conversions}
.csparam threshold = {vdd / 2}

.save v(ph2) v(cm) v(dm)
* Hold the longest step to a hundredth of the period, 0.5 ns at 20 MS/s and 2 ns at 5 MS/s, as in
* the residue bench. It keeps the Gear rule of the configuration, because the trapezoidal rule moved
* the common-mode error at ff_hot by 3 mV.
.tran 0.2n {(warmup + conversions) * period + 1n} 0 {period / 100} uic

.include next_stage.sp

.control
set num_threads=1
run

* Find the common-mode error 0.2 ns before ph2 falls, where the residue bench reads the end of amplify, in
* the four conversions before the kick and the last four after it. Each meas is cleared first, because a
* failed one keeps its old value.
let worst = 0
foreach window 0 1
  let k = warmup - 3 + $window * conversions
  let stop = warmup + $window * conversions
  while k <= stop
    let ph2_fall = 0
    let cm_end = 1
    meas tran ph2_fall when v(ph2)=$&threshold fall=$&k
    let sample_time = ph2_fall - 0.2e-9
    meas tran cm_end find v(cm) at=$&sample_time
    if abs(cm_end) > worst
      let worst = abs(cm_end)
    end
    let k = k + 1
  end
end
let cm_error_mv = 1e3 * worst
echo "cm_error_mv = $&cm_error_mv"

* largest common-mode error at ph2 falling in the last four conversions after the kick
let worst = 0
let k = warmup + conversions - 3
while k <= warmup + conversions
  let cm_end = 1
  meas tran cm_end find v(cm) when v(ph2)=$&threshold fall=$&k
  if abs(cm_end) > worst
    let worst = abs(cm_end)
  end
  let k = k + 1
end
let cm_recovery_mv = 1e3 * worst
echo "cm_recovery_mv = $&cm_recovery_mv"

* residue error of the last conversion
let last = warmup + conversions
let dm_end = 1
meas tran dm_end find v(dm) when v(ph2)=$&threshold fall=$&last
let residue_error_mv = 1e3 * dm_end
echo "residue_error_mv = $&residue_error_mv"
.endc
.end
