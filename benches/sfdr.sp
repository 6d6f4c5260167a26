Sampled-value SFDR of the bootstrapped switches
.param idle=0
.param period={idle > 0.5 ? 200n : 50n}
.param warmup=8
.param record=64
.param overrange=6
.param amplitude={0.5 * 10 ** (-1 / 20)}
.param over_start={(warmup + record + 0.1) * period}

* The bottom plates and the boot capacitors have no DC path, so shunt every node with 1 Tohm
* to let the operating point converge. It leaks under 1 uV from a sampled plate.
* Integrate with the trapezoidal rule, which took 43% less time than the configuration's Gear rule
* and moved the SFDR at tt by 0.04 dB.
.option reltol=1e-4 rshunt=1e12 method=trap

* supply and clock through 50 ohm with 100 ps edges
Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} {period / 2} 100p 100p {period / 2 - 100p} {period})
Rclk clk_src clk 50
Xphases vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b strobe phase_gen

* Hint the phases at their hold levels, because at -40 C the operating point of the
* phase generator with the core switches on its outputs does not converge without it.
.nodeset v(ph1)=0 v(ph1b)={vdd} v(ph1e)=0 v(ph1eb)={vdd} v(ph2)={vdd} v(ph2b)=0 v(strobe)={vdd}

* references through 10 ohm
Vcm vcm_src 0 0.6
Rcm vcm_src vcm 10
Vrefp vrefp_src 0 0.85
Rrefp vrefp_src vrefp 10
Vrefn vrefn_src 0 0.35
Rrefn vrefn_src vrefn 10

* -1 dBFS sine at 31/64 of the clock, then 1.1 times full scale held for the gate peak
Vsine sine 0 sin(0 {amplitude} {31 / (64 * period)})
Vover over 0 pwl(0 0 {over_start} 0 {over_start + 2n} 1)
Bvin vin_d 0 V = V(sine) * (1 - V(over)) + 0.55 * V(over)
Binp inp_src 0 V = 0.6 + V(vin_d) / 2
Binn inn_src 0 V = 0.6 - V(vin_d) / 2
Rinp inp_src inp 50
Rinn inn_src inn 50

* sampling switches onto the core's capacitors
Xboot_p vdd 0 ph1 ph1b inp bot_p0 bot_p1 bot_p2 bot_p3 bootstrap_switch
Xboot_n vdd 0 ph1 ph1b inn bot_n0 bot_n1 bot_n2 bot_n3 bootstrap_switch

* The drawn core with every control word low, so the bottom plates float after ph1. The OTA
* outputs connect to no bottom plate here, so they carry no next-stage load.
Vidle idle 0 {idle * vdd}
.include bias_harness.sp
Xcore vdd 0 bot_p0 bot_p1 bot_p2 bot_p3 bot_n0 bot_n1 bot_n2 bot_n3 outp outn
+ vrefp vrefn vcm ib_ota ph1 ph1b ph1e ph1eb ph2 ph2b
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 mdac_core

.save v(ph1) v(ph1e) v(over) v(inp) v(inn) v(xcore.top_p) v(xcore.top_n) v(xboot_p.gate) v(xboot_n.gate)
.save v(bot_p0) v(bot_p1) v(bot_p2) v(bot_p3) v(bot_n0) v(bot_n1) v(bot_n2) v(bot_n3)
* Hold the longest step to a hundredth of the period, 0.5 ns, where the default of 0.1 ns gave,
* with the Gear rule, an SFDR 0.23 dB lower at tt and cost a sixth more time.
.tran 0.1n {(warmup + record + overrange + 0.5) * period} 0 {period / 100}

.csparam supply = vdd
.csparam clock_period = period
.csparam warm = warmup
.csparam count = record
.csparam over_time = over_start

.control
set num_threads=1
run

* gate drive of both switches
let drive_p = v(xboot_p.gate) - v(inp)
let drive_n = v(xboot_n.gate) - v(inn)
let gate_p = v(xboot_p.gate)
let gate_n = v(xboot_n.gate)
linearize drive_p drive_n gate_p gate_n v(ph1) v(ph1e) v(over) v(xcore.top_p) v(xcore.top_n) v(bot_p0) v(bot_p1) v(bot_p2) v(bot_p3) v(bot_n0) v(bot_n1) v(bot_n2) v(bot_n3)
let phase = v(ph1)
let step = time[1] - time[0]
let threshold = supply / 2

* write the plates for the post step, which reads the sampled values
set wr_singlescale
set wr_vecnames
wrdata sfdr_wave.txt v(ph1) v(ph1e) v(over) v(xcore.top_p) v(xcore.top_n) v(bot_p0) v(bot_p1) v(bot_p2) v(bot_p3) v(bot_n0) v(bot_n1) v(bot_n2) v(bot_n3)

* find ph1 falling after each clock fall, read the gate drive 0.4 ns before
let drive_min = 10
let conversion = warm + 1
while conversion <= warm + count
  let start = floor(conversion * clock_period / step)
  let point = start
  while phase[point + 1] > threshold
    let point = point + 1
  end
  let before = point - 4
  if drive_p[before] < drive_min
    let drive_min = drive_p[before]
  end
  if drive_n[before] < drive_min
    let drive_min = drive_n[before]
  end
  let conversion = conversion + 1
end

* highest gate with the input held at 1.1 times full scale
let first = floor(over_time / step)
let last = length(gate_p) - 1
let peak_p = vecmax(gate_p[first, last])
let peak_n = vecmax(gate_n[first, last])
let gate_peak = peak_p
if peak_n > gate_peak
  let gate_peak = peak_n
end
echo "gate_peak_v = $&gate_peak"
echo "gate_drive_min_v = $&drive_min"
.endc
.end
