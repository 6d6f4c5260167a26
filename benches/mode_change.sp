Core mode change
.param idle=0
.param warmup = 0
.param period_a = 200n
.param period_b = 50n
.param idle_a = 1
.param idle_b = 0
.param rest = 1
.param first = 12
.param second = 32
.param period = {period_b}

* 5 MS/s at quarter bias from power-up for the 12 conversions of warm-up of the residue bench, then
* 20 MS/s, then 5 MS/s again. Every group of eight conversions holds four at zero input, one a
* configuration, and four at +/-0.49 V of residue.
.func odd(n) {n - 2 * floor(n / 2)}
.func active(m) {m - 8 * floor(m / 8) >= 4}
.func dval(m) {0}
.func vlevel(m) {active(m) * 0.49 * (1 - 2 * odd(m)) / 4}
.include core_harness.sp

* the trapezoidal rule of the residue bench, which moved the recovery error at tt from 0.60 mV
* with the Gear rule to 0.58 mV
.option rshunt=1e12 method=trap
.save v(ph2) v(vin_d) v(next_p) v(next_n) v(code2) v(code1) v(code0) v(cfg0) v(cfg1) v(cfg2) v(cfg3) v(outp) v(outn) v(idle)
* Step at most 1 ns, as the residue bench does at 20 MS/s and half of its step at 5 MS/s.
.tran 0.1n {t2 + 32 * period_a + 5n} {t1 - 4 * period_a} 1n uic

.control
set num_threads=1
run

* write the measured window for the post step
set wr_singlescale
set wr_vecnames
linearize v(ph2) v(vin_d) v(next_p) v(next_n) v(code2) v(code1) v(code0) v(cfg0) v(cfg1) v(cfg2) v(cfg3) v(outp) v(outn) v(idle)
wrdata wave.txt v(ph2) v(vin_d) v(next_p) v(next_n) v(code2) v(code1) v(code0) v(cfg0) v(cfg1) v(cfg2) v(cfg3) v(outp) v(outn) v(idle)
.endc
.end
