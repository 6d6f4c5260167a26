Core overrange recovery
.param idle=0
.param period = 50n
.param warmup = 10
.param period_a = {period}
.param period_b = {period}
.param idle_a = 0
.param idle_b = 0
.param rest = 1
.param first = 100000
.param second = 0

* four zero-input conversions, four at +/-0.49 V of residue, four at 1.1 times full scale with the
* stage code at +3, then twelve at +/-0.49 V alternating in sign
.func odd(n) {n - 2 * floor(n / 2)}
.func over(m) {(m >= 8) * (m < 12)}
.func active(m) {(m >= 4) * (m < 24)}
.func dval(m) {3 * over(m)}
.func vlevel(m) {active(m) * (over(m) * 0.55 + (1 - over(m)) * 0.49 * (1 - 2 * odd(m)) / 4)}
.include core_harness.sp

* the trapezoidal rule of the residue bench, which moved the recovery error at tt from 0.95 mV
* with the Gear rule to 0.90 mV
.option rshunt=1e12 method=trap
.save v(ph2) v(vin_d) v(next_p) v(next_n) v(code2) v(code1) v(code0) v(cfg0) v(cfg1) v(cfg2) v(cfg3) v(outp) v(outn)
* step at most 1 ns, as the residue bench does at 20 MS/s
.tran 0.1n {(warmup + 25) * period + 5n} {(warmup - 6) * period} 1n uic

.control
set num_threads=1
run

* write the measured window for the post step
set wr_singlescale
set wr_vecnames
linearize v(ph2) v(vin_d) v(next_p) v(next_n) v(code2) v(code1) v(code0) v(cfg0) v(cfg1) v(cfg2) v(cfg3) v(outp) v(outn)
wrdata wave.txt v(ph2) v(vin_d) v(next_p) v(next_n) v(code2) v(code1) v(code0) v(cfg0) v(cfg1) v(cfg2) v(cfg3) v(outp) v(outn)
.endc
.end
