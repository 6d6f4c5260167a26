Stage sine
.param idle=0
.include stage_harness.sp

* -1 dBFS differential sine at 31/64 of the clock, coherent over 64 conversions
.param amplitude = {0.5 * 10 ** (-1 / 20)}
Vsine vin_d 0 sin(0 {amplitude} {31 / (64 * period)} 0 0 17)
Binp inp_src 0 V = 0.6 + V(vin_d) / 2
Binn inn_src 0 V = 0.6 - V(vin_d) / 2

.save v(ph2) v(vin_d) v(next_p) v(next_n) v(code2) v(code1) v(code0) v(cfg0) v(cfg1) v(cfg2) v(cfg3)
* tolerance, solver and integration rule of the whole-stage harness
.tran 0.1n {(warmup + 65) * period + 5n} {(warmup - 2) * period} 2n uic

.control
set num_threads=1
run

* write the measured window for the post step
set wr_singlescale
set wr_vecnames
linearize v(ph2) v(vin_d) v(next_p) v(next_n) v(code2) v(code1) v(code0) v(cfg0) v(cfg1) v(cfg2) v(cfg3)
wrdata wave.txt v(ph2) v(vin_d) v(next_p) v(next_n) v(code2) v(code1) v(code0) v(cfg0) v(cfg1) v(cfg2) v(cfg3)
.endc
.end
