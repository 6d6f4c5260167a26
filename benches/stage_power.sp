Stage power
.param idle=0
.include stage_harness.sp

* mid-scale input
Binp inp_src 0 V = 0.6
Binn inn_src 0 V = 0.6

.save i(vdd) i(vrefp) i(vrefn) i(vlrefp) i(vlrefn) i(vcm)
* tolerance, solver and integration rule of the whole-stage harness
.tran 0.1n {(warmup + 8) * period} {warmup * period} 2n uic

.csparam supply_v = vdd
.csparam from_t = {warmup * period}
.csparam to_t = {(warmup + 8) * period}

* supply and every reference source over 8 whole conversions, two turns of the swap
.control
set num_threads=1
run
meas tran supply avg i(vdd) from=$&from_t to=$&to_t
meas tran dac_p avg i(vrefp) from=$&from_t to=$&to_t
meas tran dac_n avg i(vrefn) from=$&from_t to=$&to_t
meas tran ladder_p avg i(vlrefp) from=$&from_t to=$&to_t
meas tran ladder_n avg i(vlrefn) from=$&from_t to=$&to_t
meas tran common avg i(vcm) from=$&from_t to=$&to_t
let supply_mw = -1e3 * supply * supply_v
let dac_mw = -1e3 * (dac_p * 0.85 + dac_n * 0.35)
let ladder_mw = -1e3 * (ladder_p * 0.85 + ladder_n * 0.35)
let common_mw = -1e3 * common * 0.6
let power_mw = supply_mw + dac_mw + ladder_mw + common_mw
echo "supply_mw = $&supply_mw"
echo "dac_mw = $&dac_mw"
echo "ladder_mw = $&ladder_mw"
echo "common_mw = $&common_mw"
echo "power_mw = $&power_mw"
.endc
.end
