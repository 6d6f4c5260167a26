Stage ramp
.param idle=0
.include stage_harness.sp

* 64-step differential ramp after the warm-up, a step just after each ph1 rises
.param start = {warmup * period + 2n}
.func level(n) {n < 0 ? 0 : -0.5 + (min(n, 63) + 0.5) / 64}
.func stair(t) {level(floor((t - start) / period) - 1) + (level(floor((t - start) / period)) - level(floor((t - start) / period) - 1)) * min(1, (t - start - floor((t - start) / period) * period) / 100p)}
Bvin vin_d 0 V = stair(time)
Binp inp_src 0 V = 0.6 + V(vin_d) / 2
Binn inn_src 0 V = 0.6 - V(vin_d) / 2

.save v(ph2) v(vin_d) v(next_p) v(next_n) v(code2) v(code1) v(code0) v(cfg0) v(cfg1) v(cfg2) v(cfg3)
* Step at most 1 ns, with the tolerance, solver and integration rule of the whole-stage harness.
* With 2 ns the run at tt stopped with a time step too small 675 ns in, at a sampling edge, once the
* CMFB was repaired.
.tran 0.1n {(warmup + 65) * period + 5n} {(warmup - 2) * period} 1n uic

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
