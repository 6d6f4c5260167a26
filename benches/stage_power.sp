Stage power
.param idle=0
.include stage_harness.sp

* mid-scale input
Binp inp_src 0 V = 0.6
Binn inn_src 0 V = 0.6

.save i(vdd) i(vrefp) i(vrefn) i(vlrefp) i(vlrefn) i(vcm)
* Relax the time step control and solve with KLU, which moved the held values by at most
* 0.15 mV (0.08 LSB) in a ten-conversion trial at tt and cut the run time by half.
.option reltol=3e-3 klu
.tran 0.1n {(warmup + 16) * period} {warmup * period} 2n uic

* supply and every reference source over 16 whole conversions
.meas tran supply avg i(vdd) from={warmup * period} to={(warmup + 16) * period}
.meas tran dac_p avg i(vrefp) from={warmup * period} to={(warmup + 16) * period}
.meas tran dac_n avg i(vrefn) from={warmup * period} to={(warmup + 16) * period}
.meas tran ladder_p avg i(vlrefp) from={warmup * period} to={(warmup + 16) * period}
.meas tran ladder_n avg i(vlrefn) from={warmup * period} to={(warmup + 16) * period}
.meas tran common avg i(vcm) from={warmup * period} to={(warmup + 16) * period}
.meas tran power_mw param = '-1e3 * (supply * vdd + dac_p * 0.85 + dac_n * 0.35 + ladder_p * 0.85 + ladder_n * 0.35 + common * 0.6)'
.end
