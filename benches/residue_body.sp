* Core residue body, shared by the stage and core configurations. The including deck gives the
* measured conversions after the four at zero input, and their levels and codes.
.param idle=0
.param period = {idle > 0.5 ? 200n : 50n}
* Warm up for 12 conversions. With 10 and the repaired CMFB, the two zero-input conversions that
* warm_up compares differed by 0.090 mV at ss_cold at 20 MS/s, too close to its 0.1 mV.
.param warmup = 12
.param period_a = {period}
.param period_b = {period}
.param idle_a = {idle}
.param idle_b = {idle}
.param rest = 1
.param first = 100000
.param second = 0

.include core_harness.sp

* Integrate with the trapezoidal rule, which took 26 to 31% less time than the configuration's Gear rule
* and moved the residue error by at most 0.04 mV at each corner in both modes.
.option rshunt=1e12 method=trap
.save v(ph2) v(vin_d) v(next_p) v(next_n) v(code2) v(code1) v(code0) v(cfg0) v(cfg1) v(cfg2) v(cfg3) v(outp) v(outn)
* Hold the longest step to 1 ns at 20 MS/s, where half of it moved the residue error by at most
* 0.05 mV (ff_hot) and 2 ns by 0.13 mV (tt), and to 2 ns at 5 MS/s, where 4 ns stopped the core
* bench at ss_cold with a time step too small.
.param longest = {idle > 0.5 ? 2e-9 : 1e-9}
.tran 0.1n {(warmup + measured + 5) * period + 5n} {(warmup - 6) * period} {longest} uic

.control
set num_threads=1
run

* write the measured window for the post step
set wr_singlescale
set wr_vecnames
linearize v(ph2) v(vin_d) v(next_p) v(next_n) v(code2) v(code1) v(code0) v(cfg0) v(cfg1) v(cfg2) v(cfg3) v(outp) v(outn)
wrdata wave.txt v(ph2) v(vin_d) v(next_p) v(next_n) v(code2) v(code1) v(code0) v(cfg0) v(cfg1) v(cfg2) v(cfg3) v(outp) v(outn)
.endc
