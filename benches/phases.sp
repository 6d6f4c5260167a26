Phase generator timing and switch power with the stage's loads
.param idle=0
.param period={idle > 0.5 ? 200n : 50n}
* Eight conversions of warm-up at 20 MS/s, where the switch power after four was 7% high at tt, and
* four at 5 MS/s, where, with the Gear rule, the edges and powers after four agreed with eight within 2%, and the gate
* drive at ph2 within 0.05 V, at tt and ss_cold.
.param warmup={idle > 0.5 ? 4 : 8}
.param record=3
.param amplitude={0.5 * 10 ** (-1 / 20)}

.include ../spice/subadc.spice

* Ramp every supply from 0 V with the nodes discharged, because the operating point of the
* stage does not converge at ss_cold. The phase generator, the two switches and the decoder
* have sources of their own so that their power can be read.
Vdd vdd 0 pwl(0 0 20n {vdd})
Vdd_phase vdd_phase 0 pwl(0 0 20n {vdd})
Vdd_boot vdd_boot 0 pwl(0 0 20n {vdd})
Vdd_decoder vdd_decoder 0 pwl(0 0 20n {vdd})
Vidle idle 0 {idle * vdd}

* clock through 50 ohm with 100 ps edges
Vclk clk_src 0 pulse(0 {vdd} {period / 2} 100p 100p {period / 2 - 100p} {period})
Rclk clk_src clk 50

* references through 10 ohm
Vrefp vrefp_src 0 0.85
Rrefp vrefp_src vrefp 10
Vrefn vrefn_src 0 0.35
Rrefn vrefn_src vrefn 10
Vlrefp lrefp_src 0 0.85
Rlrefp lrefp_src lrefp 10
Vlrefn lrefn_src 0 0.35
Rlrefn lrefn_src lrefn 10
Vcm vcm_src 0 0.6
Rcm vcm_src vcm 10

* -1 dBFS sine at 31/64 of the clock through 50 ohm, so every comparator and role word toggles
Vsine sine 0 sin(0 {amplitude} {31 / (64 * period)})
Binp inp_src 0 V = 0.6 + V(sine) / 2
Binn inn_src 0 V = 0.6 - V(sine) / 2
Rinp inp_src inp 50
Rinn inn_src inn 50

* phase generator and every block that its phases drive
Xphases vdd_phase 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b strobe phase_gen
Xbias vdd 0 idle ib_ota ib_cmp0 ib_cmp1 ib_cmp2 ib_cmp3 ib_cmp4 ib_cmp5 bias_gen
Xboot_p vdd_boot 0 ph1 ph1b inp bot_p0 bot_p1 bot_p2 bot_p3 bootstrap_switch
Xboot_n vdd_boot 0 ph1 ph1b inn bot_n0 bot_n1 bot_n2 bot_n3 bootstrap_switch
Xcore vdd 0 bot_p0 bot_p1 bot_p2 bot_p3 bot_n0 bot_n1 bot_n2 bot_n3 outp outn
+ vrefp vrefn vcm ib_ota ph1 ph1b ph1e ph1eb ph2 ph2b
+ fb0 fb1 fb2 fb3 up0 up1 up2 up3 dn0 dn1 dn2 dn3 mz0 mz1 mz2 mz3 mdac_core
Xsubadc vdd 0 inp inn lrefp lrefn ib_cmp0 ib_cmp1 ib_cmp2 ib_cmp3 ib_cmp4 ib_cmp5 idle
+ ph1 ph1b ph2 ph2b strobe t0 t1 t2 t3 t4 t5 subadc
Xdecoder vdd_decoder 0 t0 t1 t2 t3 t4 t5 cfg0 cfg1 cfg2 cfg3 ph2
+ fb0 fb1 fb2 fb3 up0 up1 up2 up3 dn0 dn1 dn2 dn3 mz0 mz1 mz2 mz3 switch_decoder

* stage logic in Verilator, clocked on ph1 rising, so cfg advances as in the stage
Vreset reset_src 0 pwl(0 0 {3 * period} 0 {3 * period + 100p} {vdd})
Vswap swap_src 0 {vdd}
* trim off and a constant back-end code of 64
Vtrim trim_src 0 0
Vback_high back_high 0 {vdd}
Vback_low back_low 0 0
Abridge_in [ph1 reset_src swap_src trim_src t5 t4 t3 t2 t1 t0
+ back_high back_low back_low back_low back_low back_low back_low]
+ [d_clk d_rst_n d_swap d_trim d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0] bridge_in
.model bridge_in adc_bridge(in_low = 0.5 in_high = 0.7 rise_delay = 50p fall_delay = 50p)
Alogic [d_clk d_rst_n d_swap d_trim d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0]
+ [d_cfg3 d_cfg2 d_cfg1 d_cfg0 d_code2 d_code1 d_code0
+ d_out10 d_out9 d_out8 d_out7 d_out6 d_out5 d_out4 d_out3 d_out2 d_out1 d_out0] stage_logic
.model stage_logic d_cosim(simulation = "$ROOT/build/cosim/ingaro_cosim.so")
Abridge_out [d_cfg3 d_cfg2 d_cfg1 d_cfg0 d_code2 d_code1 d_code0] [cfg_a3 cfg_a2 cfg_a1 cfg_a0 code2 code1 code0] bridge_out
.model bridge_out dac_bridge(out_low = 0 out_high = {vdd} out_undef = 0 t_rise = 50p t_fall = 50p)
Xbuf0 cfg0 cfg_a0 vdd 0 sg13g2_buf_1
Xbuf1 cfg1 cfg_a1 vdd 0 sg13g2_buf_1
Xbuf2 cfg2 cfg_a2 vdd 0 sg13g2_buf_1
Xbuf3 cfg3 cfg_a3 vdd 0 sg13g2_buf_1

* next-stage replica: 0.2 pF a side behind a switch that opens at ph2 falling
Xph2b_next ph2b_next ph2 vdd 0 sg13g2_inv_1
Xnext_pn next_p ph2 outp 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xnext_pp next_p ph2b_next outp vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
Xnext_cp next_p vcm cap_cmim w=11.5e-6 l=11.5e-6 m=1
Xnext_nn next_n ph2 outn 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xnext_np next_n ph2b_next outn vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
Xnext_cn next_n vcm cap_cmim w=11.5e-6 l=11.5e-6 m=1

.save v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph2) v(ph2b) v(strobe) v(inp) v(inn)
+ v(xboot_p.gate) v(xboot_n.gate) v(bot_p0) v(bot_n0)
+ i(vdd_phase) i(vdd_boot) i(vdd_decoder)
* A 2 ns longest step gave the same edges and powers within 0.2% of 0.5 ns in idle at tt. The
* whole-stage benches' tolerance of 3e-3 with KLU stopped this bench at ss_cold during power-up
* with a timestep too small, so it keeps the default. The trapezoidal rule took 43% less time than
* the configuration's Gear rule at tt and 6% less at ss_cold, and gave the same edges within 3 ps.
.option method=trap
.tran 0.1n {(warmup + record) * period + 2n} 0 2n uic

.csparam supply = vdd
.csparam clock_period = period
.csparam warm = warmup
.csparam count = record

.control
set num_threads=1
run

* supply of each block over the whole conversions of the record
let from = warm * clock_period
let until = (warm + count) * clock_period
meas tran phase_current avg i(vdd_phase) from=$&from to=$&until
meas tran boot_current avg i(vdd_boot) from=$&from to=$&until
meas tran decoder_current avg i(vdd_decoder) from=$&from to=$&until
let phase_gen_uw = -1e6 * supply * phase_current
let boot_uw = -1e6 * supply * boot_current
let decoder_uw = -1e6 * supply * decoder_current
let switch_power_mw = (phase_gen_uw + boot_uw + decoder_uw) / 1000

* drive left on the sampling devices, gate less the lower of input and plate
let drive_pi = v(xboot_p.gate) - v(inp)
let drive_po = v(xboot_p.gate) - v(bot_p0)
let drive_ni = v(xboot_n.gate) - v(inn)
let drive_no = v(xboot_n.gate) - v(bot_n0)

* Find the edges of each conversion from 3 ns before its clock edge. A phase is off once both it
* and its complement have crossed VDD/2, and on once either has.
let half = supply / 2
let lead_min = 1
let lead_max = -1
let gap_12 = 1
let gap_e2 = 1
let gap_21 = 1
let gap_2e = 1
let gap_max = -1
let drive_at_ph2 = -10
let conversion = warm
while conversion < warm + count
  let start = conversion * clock_period - 3n
  let middle = (conversion + 0.5) * clock_period - 3n

  * ph1 ends, ph2 begins
  let t_1f = -1
  let t_1bf = -1
  let t_ef = -1
  let t_ebf = -1
  let t_2r = -1
  let t_2br = -1
  meas tran t_1f when v(ph1)=$&half fall=1 td=$&start
  meas tran t_1bf when v(ph1b)=$&half rise=1 td=$&start
  meas tran t_ef when v(ph1e)=$&half fall=1 td=$&start
  meas tran t_ebf when v(ph1eb)=$&half rise=1 td=$&start
  meas tran t_2r when v(ph2)=$&half rise=1 td=$&start
  meas tran t_2br when v(ph2b)=$&half fall=1 td=$&start
  if t_1f < 0 or t_1bf < 0 or t_ef < 0 or t_ebf < 0 or t_2r < 0 or t_2br < 0
    echo "Error: an edge at the end of ph1 was not found in conversion $&conversion"
    quit 1
  end
  let ph1_off = max(t_1f, t_1bf)
  let ph1e_off = max(t_ef, t_ebf)
  let ph2_on = min(t_2r, t_2br)
  let lead = t_1f - t_ef
  let lead_min = min(lead_min, lead)
  let lead_max = max(lead_max, lead)
  let gap_12 = min(gap_12, ph2_on - ph1_off)
  let gap_e2 = min(gap_e2, ph2_on - ph1e_off)
  let gap_max = max(gap_max, ph2_on - ph1_off)
  let dpi = 10
  let dpo = 10
  let dni = 10
  let dno = 10
  meas tran dpi find v(drive_pi) at=$&t_2r
  meas tran dpo find v(drive_po) at=$&t_2r
  meas tran dni find v(drive_ni) at=$&t_2r
  meas tran dno find v(drive_no) at=$&t_2r
  let drive_at_ph2 = max(drive_at_ph2, max(max(dpi, dpo), max(dni, dno)))

  * ph2 ends, ph1e and ph1 begin
  let t_2f = -1
  let t_2bf = -1
  let t_er = -1
  let t_ebr = -1
  let t_1r = -1
  let t_1br = -1
  meas tran t_2f when v(ph2)=$&half fall=1 td=$&middle
  meas tran t_2bf when v(ph2b)=$&half rise=1 td=$&middle
  meas tran t_er when v(ph1e)=$&half rise=1 td=$&middle
  meas tran t_ebr when v(ph1eb)=$&half fall=1 td=$&middle
  meas tran t_1r when v(ph1)=$&half rise=1 td=$&middle
  meas tran t_1br when v(ph1b)=$&half fall=1 td=$&middle
  if t_2f < 0 or t_2bf < 0 or t_er < 0 or t_ebr < 0 or t_1r < 0 or t_1br < 0
    echo "Error: an edge at the start of ph1 was not found in conversion $&conversion"
    quit 1
  end
  let ph2_off = max(t_2f, t_2bf)
  let gap_21 = min(gap_21, min(t_1r, t_1br) - ph2_off)
  let gap_2e = min(gap_2e, min(t_er, t_ebr) - ph2_off)
  let gap_max = max(gap_max, min(t_1r, t_1br) - ph2_off)
  let gap_max = max(gap_max, min(t_er, t_ebr) - ph2_off)
  let conversion = conversion + 1
end

let nonoverlap_12_ns = gap_12 * 1e9
let nonoverlap_e2_ns = gap_e2 * 1e9
let nonoverlap_21_ns = gap_21 * 1e9
let nonoverlap_2e_ns = gap_2e * 1e9
let nonoverlap_min_ns = min(min(nonoverlap_12_ns, nonoverlap_e2_ns), min(nonoverlap_21_ns, nonoverlap_2e_ns))
let nonoverlap_max_ns = gap_max * 1e9
let lead_ns = lead_min * 1e9
let lead_max_ns = lead_max * 1e9
echo "nonoverlap_12_ns = $&nonoverlap_12_ns"
echo "nonoverlap_e2_ns = $&nonoverlap_e2_ns"
echo "nonoverlap_21_ns = $&nonoverlap_21_ns"
echo "nonoverlap_2e_ns = $&nonoverlap_2e_ns"
echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "lead_ns = $&lead_ns"
echo "lead_max_ns = $&lead_max_ns"
echo "boot_drive_at_ph2_v = $&drive_at_ph2"
echo "phase_gen_uw = $&phase_gen_uw"
echo "boot_uw = $&boot_uw"
echo "decoder_uw = $&decoder_uw"
echo "switch_power_mw = $&switch_power_mw"
.endc
.end
