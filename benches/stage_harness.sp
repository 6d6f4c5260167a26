* Whole-stage harness

.include ../spice/ingaro_stage.spice
.include next_stage.sp

.param period = {idle > 0.5 ? 200n : 50n}
.param warmup = 10

* Power up from 0 V in 30 ns with every node discharged, then warm up. At ss_cold the operating point
* of the whole stage does not converge, with or without hints on the latches and phases, so no run
* starts from one. Over 20 ns the trapezoidal rule stopped with a time step too small 8.6 ns into
* power-up at tt once the CMFB was repaired.
Vdd vdd 0 pwl(0 0 30n {vdd})
Vidle idle 0 {idle * vdd}
Vclk clk_src 0 pulse({vdd} 0 {period / 2} 100p 100p {period / 2 - 100p} {period})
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

* input through 50 ohm a side
Rinp inp_src inp 50
Rinn inn_src inn 50

Xstage vdd 0 clk idle inp inn vrefp vrefn lrefp lrefn vcm cfg0 cfg1 cfg2 cfg3 t0 t1 t2 t3 t4 t5 outp outn ph1 ph2 ingaro_stage

* stage logic in Verilator, clocked on ph1 rising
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

* kit buffers between the logic and the decoder
Xbuf0 cfg0 cfg_a0 vdd 0 sg13g2_buf_1
Xbuf1 cfg1 cfg_a1 vdd 0 sg13g2_buf_1
Xbuf2 cfg2 cfg_a2 vdd 0 sg13g2_buf_1
Xbuf3 cfg3 cfg_a3 vdd 0 sg13g2_buf_1

* next-stage input on a supply and common mode of its own
Vnext vdd_next 0 pwl(0 0 30n {vdd})
Vnext_cm next_cm_src 0 0.35
Rnext_cm next_cm_src next_cm 10
Xnext vdd_next 0 clk ph2 outp outn next_cm next_p next_n next_stage

* Relax the time step control and solve with KLU, which moved the held values by at most
* 0.15 mV (0.08 LSB) in a ten-conversion stage_ramp trial at tt and cut the run time by half.
* Integrate with the trapezoidal rule, which took 47% less time than the configuration's Gear
* rule for a stage_ramp run at tt and 28% less at ss_hot. The ramp error at ss_hot was 0.269 LSB
* with it and 0.397 with Gear, and at a tolerance of 1e-3 the two rules gave 0.258 and 0.335 LSB,
* so the trapezoidal figure is the closer to the tighter runs.
.option reltol=3e-3 klu method=trap
