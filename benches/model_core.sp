* Model runs of the extracted core
* Included by the model's own decks after the corner header and the cell netlist, with their own
* .param lines for idle, ramp, full and warmup. Four zero-input conversions follow the warm-up, one a
* configuration, for the offsets Vos_k. With full = 1, eight conversions near the full residue follow,
* D = +3 at +0.4975 V and D = -3 at -0.4975 V (a residue of +/-0.49 V) in every configuration, for the
* settling factor. With ramp = 1, the 64-step ramp at (k + 0.5)/64 of full scale follows them, its
* stage code forced from the nominal thresholds.
.param period = {idle > 0.5 ? 200n : 50n}
.param period_a = {period}
.param period_b = {period}
.param idle_a = {idle}
.param idle_b = {idle}
.param rest = 1
.param first = 100000
.param second = 0
.param full_input = 0.4975
.param measured = {ramp > 0.5 ? 76 : 4 + 8 * full}

* Signs of the full residues: + + - - in configurations 0 to 3, then - - + +. Each configuration
* takes both, and the residue before each is of either sign about equally often, so the fit can tell
* the memory of the last residue from the settling.
.func fullres(m) {(m >= 4) * (m < 12) * full}
.func pair(m) {floor((m - 4) / 2)}
.func polarity(m) {1 - 2 * ((pair(m) == 1) + (pair(m) == 2))}
.func active(m) {(m >= 12) * (m < 76) * ramp}
.func step(m) {-0.5 + (m - 12 + 0.5) / 64}
.func ideal(x) {(x > 0.0625) + (x > 0.1875) + (x > 0.3125) - (x < -0.0625) - (x < -0.1875) - (x < -0.3125)}
.func dval(m) {fullres(m) * 3 * polarity(m) + active(m) * ideal(step(m))}
.func vlevel(m) {fullres(m) * full_input * polarity(m) + active(m) * step(m)}
.include core_harness.sp

* Trapezoidal rule as in the residue benches, but a longest step of a fiftieth of the period, which
* moved model_match.residue_diff_mv by 0.02 mV at tt against a hundredth and took 20% less time.
.option rshunt=1e12 method=trap
.save v(ph2) v(vin_d) v(next_p) v(next_n) v(code2) v(code1) v(code0) v(cfg0) v(cfg1) v(cfg2) v(cfg3) v(outp) v(outn)
* stop 20 ns after the last measured conversion, which its read-out needs
.tran 0.1n {(warmup + measured) * period + 20n} {(warmup - 2) * period} {period / 50} uic

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
linearize v(ph2) v(vin_d) v(next_p) v(next_n) v(code2) v(code1) v(code0) v(cfg0) v(cfg1) v(cfg2) v(cfg3) v(outp) v(outn)
wrdata wave.txt v(ph2) v(vin_d) v(next_p) v(next_n) v(code2) v(code1) v(code0) v(cfg0) v(cfg1) v(cfg2) v(cfg3) v(outp) v(outn)
.endc
