Bias generator start-up
.param idle=0
.param ramp=10n
.param settle=5u

* supply from 0 V through the package resistance
Vsupply vsrc 0 pwl(0 0 {ramp} {vdd})
Rsupply vsrc vdd 1
Vidle idle 0 {idle * vdd}

X1 vdd 0 idle ib_ota ib_cmp0 ib_cmp1 ib_cmp2 ib_cmp3 ib_cmp4 ib_cmp5 bias_gen

* consumer diodes, each behind a zero-volt ammeter
Vm0 vdd d_ota 0
Xd0 ib_ota ib_ota d_ota vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Vm1 vdd d_c0 0
Xd1 ib_cmp0 ib_cmp0 d_c0 vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
Vm2 vdd d_c1 0
Xd2 ib_cmp1 ib_cmp1 d_c1 vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
Vm3 vdd d_c2 0
Xd3 ib_cmp2 ib_cmp2 d_c2 vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
Vm4 vdd d_c3 0
Xd4 ib_cmp3 ib_cmp3 d_c3 vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
Vm5 vdd d_c4 0
Xd5 ib_cmp4 ib_cmp4 d_c4 vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
Vm6 vdd d_c5 0
Xd6 ib_cmp5 ib_cmp5 d_c5 vdd sg13_lv_pmos w=2u l=1u ng=1 m=1

.control
set num_threads=1
let worst = 0
let slow_ramps = 0

* run the fast ramp, then the slow one
foreach ramp_time 10n 100u
  alterparam ramp = $ramp_time
  reset
  let stop = $ramp_time + 5u
  let step = $ramp_time / 200
  if step > 2n
    let step = 2n
  end

  * Let the longest step grow to half the ramp, at most 20 ns. A longest step equal to the print step
  * put 100000 points into the run after the 10 ns ramp and 52000 into the one after the 100 us ramp.
  let longest = $ramp_time / 2
  if longest > 20n
    let longest = 20n
  end
  tran $&step $&stop 0 $&longest uic
  let t90 = 0.9 * $ramp_time
  let last = 0
  foreach meter vm0 vm1 vm2 vm3 vm4 vm5 vm6
    let current = abs(i($meter))
    let final = current[length(current) - 1]
    let error = abs(current - final) / final
    meas tran outside when error=0.05 cross=LAST
    if outside > last
      let last = outside
    end
    let final_ua = final * 1e6
    echo "final current of $meter: $&final_ua uA"
  end
  let start = (last - t90) * 1e6
  echo "start-up after the $ramp_time ramp: $&start us"
  if start > worst
    let worst = start
  end
end

echo "start_us = $&worst"
.endc
.end
