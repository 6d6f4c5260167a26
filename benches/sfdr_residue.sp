Sampled SFDR from the amplified residue
.param idle=0
.param period = 50n
.param warmup = 12
.param period_a = {period}
.param period_b = {period}
.param idle_a = 0
.param idle_b = 0
.param rest = 1
.param first = 100000
.param second = 0
.param record = 64
.param amplitude = {0.5 * 10 ** (-1 / 20)}
.param frequency = {31 / (64 * period)}

* The input is the sine of the sfdr bench, delayed by half a period because this clock rises at the
* start of each conversion, so both benches sample the same phases. vlevel ignores the conversion
* index, which turns the harness's stepped input into the sine itself. The stage code of conversion m
* comes from the nominal thresholds at its clock edge.
.func sine(t) {amplitude * sin(2 * pi * frequency * (t - period / 2))}
.func vlevel(m) {sine(time)}
.func held(m) {sine((m + warmup + 0.5) * period)}
.func dval(m) {(held(m) > 0.0625) + (held(m) > 0.1875) + (held(m) > 0.3125) - (held(m) < -0.0625) - (held(m) < -0.1875) - (held(m) < -0.3125)}
.include core_harness.sp

* trapezoidal rule and a longest step of a hundredth of the period, as in the residue benches
.option rshunt=1e12 method=trap
.save v(ph1e) v(ph2) v(vin_d) v(next_p) v(next_n) v(code2) v(code1) v(code0) v(cfg0) v(cfg1) v(cfg2) v(cfg3) v(outp) v(outn)
.save v(xcore.top_p) v(xcore.top_n) v(bot_p0) v(bot_p1) v(bot_p2) v(bot_p3) v(bot_n0) v(bot_n1) v(bot_n2) v(bot_n3)
* keep the 64 measured conversions and the read-out of the last one
.tran 0.1n {(warmup + record + 0.5) * period} {(warmup + 0.2) * period} {period / 100} uic

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
linearize v(ph1e) v(ph2) v(vin_d) v(next_p) v(next_n) v(code2) v(code1) v(code0) v(cfg0) v(cfg1) v(cfg2) v(cfg3) v(outp) v(outn) v(xcore.top_p) v(xcore.top_n) v(bot_p0) v(bot_p1) v(bot_p2) v(bot_p3) v(bot_n0) v(bot_n1) v(bot_n2) v(bot_n3)
wrdata wave.txt v(ph1e) v(ph2) v(vin_d) v(next_p) v(next_n) v(code2) v(code1) v(code0) v(cfg0) v(cfg1) v(cfg2) v(cfg3) v(outp) v(outn) v(xcore.top_p) v(xcore.top_n) v(bot_p0) v(bot_p1) v(bot_p2) v(bot_p3) v(bot_n0) v(bot_n1) v(bot_n2) v(bot_n3)
.endc
.end
