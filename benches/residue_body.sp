* Core residue body, shared by the stage and core configurations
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

* Four zero-input conversions, one a configuration, then each stage code from -3 to 3 in the four
* configurations at a residue of +/-0.49 V. The sign alternates from one conversion to the next, and
* the pattern flips from one code to the next, so every code and every configuration meets both ends of
* the output range, and most amplify phases start from the other end.
.func group(m) {floor((m - 4) / 4)}
.func odd(n) {n - 2 * floor(n / 2)}
.func sign(m) {(1 - 2 * odd(m)) * (1 - 2 * odd(group(m)))}
.func active(m) {(m >= 4) * (m < 32)}
.func dval(m) {active(m) * (group(m) - 3)}
.func vlevel(m) {active(m) * (0.5 * dval(m) + 0.49 * sign(m)) / 4}
.include core_harness.sp

* Integrate with the trapezoidal rule, which took 26 to 31% less time than the configuration's Gear rule
* and moved the residue error by at most 0.04 mV at each corner in both modes.
.option rshunt=1e12 method=trap
.save v(ph2) v(vin_d) v(next_p) v(next_n) v(code2) v(code1) v(code0) v(cfg0) v(cfg1) v(cfg2) v(cfg3) v(outp) v(outn)
* Hold the longest step to a hundredth of the period, 0.5 ns at 20 MS/s, where 2 ns moved the
* residue error by 0.13 mV at tt.
.tran 0.1n {(warmup + 33) * period + 5n} {(warmup - 6) * period} {period / 100} uic

.control
set num_threads=1
run

* write the measured window for the post step
set wr_singlescale
set wr_vecnames
linearize v(ph2) v(vin_d) v(next_p) v(next_n) v(code2) v(code1) v(code0) v(cfg0) v(cfg1) v(cfg2) v(cfg3) v(outp) v(outn)
wrdata wave.txt v(ph2) v(vin_d) v(next_p) v(next_n) v(code2) v(code1) v(code0) v(cfg0) v(cfg1) v(cfg2) v(cfg3) v(outp) v(outn)
.endc
