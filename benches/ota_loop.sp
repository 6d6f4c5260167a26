OTA loop gain in amplify

.param idle=0
.param swing=0

* supplies and reference, phases held in amplify
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vcm vcm_src 0 0.6
Rcm vcm_src vcm 10
Vph1 ph1 0 0
Vph1b ph1b 0 {vdd}
Vph2 ph2 0 {vdd}
Vph2b ph2b 0 0
Vidle idle 0 {idle*vdd}

* bias from bias_gen on its own supply, comparator outputs into PMOS diodes
Xbias vddb 0 idle ib ibc0 ibc1 ibc2 ibc3 ibc4 ibc5 bias_gen
Xdc0 ibc0 ibc0 vddb vddb sg13_lv_pmos w=2u l=1u ng=1 m=1
Xdc1 ibc1 ibc1 vddb vddb sg13_lv_pmos w=2u l=1u ng=1 m=1
Xdc2 ibc2 ibc2 vddb vddb sg13_lv_pmos w=2u l=1u ng=1 m=1
Xdc3 ibc3 ibc3 vddb vddb sg13_lv_pmos w=2u l=1u ng=1 m=1
Xdc4 ibc4 ibc4 vddb vddb sg13_lv_pmos w=2u l=1u ng=1 m=1
Xdc5 ibc5 ibc5 vddb vddb sg13_lv_pmos w=2u l=1u ng=1 m=1

Xota vdd 0 inp inn oap oan vcm ib ph1 ph1b ph2 ph2b ota

* loop break at the amplifier outputs
Vbp oap outp dc 0 ac 0
Vbn oan outn dc 0 ac 0
Ibp 0 outp dc 0 ac 0
Ibn 0 outn dc 0 ac 0

* capacitor 0 in feedback, 1 to 3 on the reference switches
Xcap inp inn outp botp1 botp2 botp3 outn botn1 botn2 botn3 cap_array
Rp1 botp1 vcm 300
Rp2 botp2 vcm 300
Rp3 botp3 vcm 300
Rn1 botn1 vcm 300
Rn2 botn2 vcm 300
Rn3 botn3 vcm 300

* next-stage sampling capacitors behind closed switches
Xswp outp vdd nsp 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xswn outn vdd nsn 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xclp nsp 0 cap_cmim w=11.55e-6 l=11.55e-6 m=1
Xcln nsn 0 cap_cmim w=11.55e-6 l=11.55e-6 m=1

* The top plates and the CMFB gate only float in ph2, so the operating point takes the charge state of a
* settled converter through DC-only ties (1e12 H, open in the AC sweep): the top plates at vcm plus the
* differential feedback of unity, and the CMFB gate at the output CM less vcm plus the refresh level.
* The CMFB tie is not clamped to the rails, because a clamp opens the CM loop in the gmin steps of the
* operating point, which then fail at ss_cold.
Bip tie_p 0 v=v(vcm)+0.5*(v(oap)-v(oan)-v(swing))
Bin tie_n 0 v=v(vcm)-0.5*(v(oap)-v(oan)-v(swing))
Bctl tie_ctl 0 v=0.5*(v(oap)+v(oan))-v(vcm)+v(xota.vref)
Vswing swing 0 {swing}
Lip tie_p inp 1e12
Lin tie_n inn 1e12
Lctl tie_ctl xota.ctl 1e12
* The hints keep the first stage near its working point. Without them the operating point at ss_cold can
* settle with the first stage collapsed and both outputs at the rail, so a common-mode offset over 200 mV
* voids every figure. The bias and cascode nodes are hinted at their levels at ss_cold. The transient
* fallback of the operating point can't stand in, because the ties above stay open in a transient, so it
* lands on the collapsed state.
.nodeset v(inp)=0.6 v(inn)=0.6 v(oap)={0.6+swing/2} v(oan)={0.6-swing/2} v(xota.o1p)=0.55 v(xota.o1n)=0.55 v(xota.ctl)=0.45
.nodeset v(xota.tail)=0.2 v(xota.dp)=0.3 v(xota.dn)=0.3 v(xota.sn)=0.83 v(xota.sp)=0.83 v(xota.vpl)=0.63
.nodeset v(xota.vplx)=0.83 v(xota.vpc)=0.36 v(xota.vnc)=0.69 v(xota.vbn)=0.35 v(xota.vbt)=0.29

* Shunt every node with 100 Gohm and start the operating point with the gmin or source steps, skipping
* the plain Newton start, which wanders into the collapsed state at ss_cold. The shunt moves no figure:
* the smallest node impedance it meets at 1 Hz is that of the top plates.
.option rshunt=1e11 noopiter

* CM probe current into the CMFB gate, and the holding capacitors of the reference runs
Ict 0 xota.ctl dc 0 ac 0
Chp oap 0 1e-18
Chn oan 0 1e-18
Chip inp 0 1e-18
Chin inn 0 1e-18

.control
set num_threads=1
op
let power_mw = -1e3*v(vdd)*i(vdd)
echo "power_mw = $&power_mw"
let cm_offset_mv = 1e3*(0.5*(v(oap)+v(oan))-v(vcm))
echo "cm_offset_mv = $&cm_offset_mv"
let op_valid = abs(cm_offset_mv) lt 200

* differential voltage injection
alter vbp acmag=0.5
alter vbn acmag=-0.5
ac dec 20 1 10g
let tv = -(v(oap)-v(oan))/(v(outp)-v(outn))
let gain = (v(oap)-v(oan))/(v(inp)-v(inn))

* differential current injection
alter vbp acmag=0
alter vbn acmag=0
alter ibp acmag=0.5
alter ibn acmag=-0.5
ac dec 20 1 10g
let iy = i(vbp)-i(vbn)
let ti = -iy/(iy+1)
let tdm = (ac1.tv*ti-1)/(ac1.tv+ti+2)
alter ibp acmag=0
alter ibn acmag=0

* positive CM loop through the array and the tail, by Tian's method at the output break with the CMFB closed
alter vbp acmag=0.5
alter vbn acmag=0.5
ac dec 20 1 10g
let tv = -(v(oap)+v(oan))/(v(outp)+v(outn))
alter vbp acmag=0
alter vbn acmag=0
alter ibp acmag=0.5
alter ibn acmag=0.5
ac dec 20 1 10g
let iy = i(vbp)+i(vbn)
let ti = -iy/(iy+1)
let tpos = -(ac3.tv*ti-1)/(ac3.tv+ti+2)
alter ibp acmag=0
alter ibn acmag=0

* The CMFB return ratio comes from Blackman's relation at the CMFB gate: the gate voltage with the output
* CM held at AC ground over the live one, less one. With the top plates free it is the CMFB gain over one
* less the positive loop, so the gain of the whole CM loop is rebuilt from it and the Tian run. A second
* pair of runs holds the top plates and leaves the positive loop out, for comparison.
alter ict acmag=1
ac dec 20 1 10g
alter chp c=1
alter chn c=1
ac dec 20 1 10g
let tfree = ac6.v(xota.ctl)/ac5.v(xota.ctl)-1
let lpos = ac4.tpos*(1+tfree)/(1+ac4.tpos*tfree)
let tcm = (1+tfree)*(1-lpos)-1
alter chp c=1e-18
alter chn c=1e-18
alter chip c=1
alter chin c=1
ac dec 20 1 10g
alter chp c=1
alter chn c=1
ac dec 20 1 10g
let tcm = ac8.v(xota.ctl)/ac7.v(xota.ctl)-1

* gain with the outputs at 0.3 and 0.9 V, from a fresh operating point with its own hints
alterparam swing=0.6
reset
op
let swing_v = v(oap)-v(oan)
echo "swing_v = $&swing_v"
if abs(swing_v-0.6) lt 0.01
  alter vbp acmag=0.5
  alter vbn acmag=-0.5
  ac dec 20 1 10
  let swing_gain_db = db((v(oap)-v(oan))/(v(inp)-v(inn)))
  let dc_gain_swing_db = swing_gain_db[0]
  echo "dc_gain_swing_db = $&dc_gain_swing_db"
  alter vbp acmag=0
  alter vbn acmag=0
else
  echo "no dc_gain_swing_db: the outputs did not reach 0.3 and 0.9 V"
end

* crossover and phase of each loop
setplot ac2
let dm_db = db(tdm)
let dm_ph = 180/pi*cph(tdm)
let cm_db = db(ac6.tcm)
let cm_ph = 180/pi*cph(ac6.tcm)
let held_db = db(ac8.tcm)
let held_ph = 180/pi*cph(ac8.tcm)
let pos_db = db(ac6.lpos)
let pos_dc_db = pos_db[40]
let cm_dc_db = cm_db[40]
let gain_db = db(ac1.gain)
let dc_gain_db = gain_db[0]*op1.op_valid
let n = length(frequency)
let k = 1
while k < n
  if dm_db[k-1] >= 0
    if dm_db[k] < 0
      let x = dm_db[k-1]/(dm_db[k-1]-dm_db[k])
      let ugf_mhz = 1e-6*exp(ln(frequency[k-1])+x*(ln(frequency[k])-ln(frequency[k-1])))
      let pm_deg = 180+dm_ph[k-1]+x*(dm_ph[k]-dm_ph[k-1])
    end
  end
  if cm_db[k-1] >= 0
    if cm_db[k] < 0
      let x = cm_db[k-1]/(cm_db[k-1]-cm_db[k])
      let cm_pm_deg = 180+cm_ph[k-1]+x*(cm_ph[k]-cm_ph[k-1])
      let cm_ugf_mhz = 1e-6*exp(ln(frequency[k-1])+x*(ln(frequency[k])-ln(frequency[k-1])))
    end
  end
  if held_db[k-1] >= 0
    if held_db[k] < 0
      let x = held_db[k-1]/(held_db[k-1]-held_db[k])
      let cm_pm_held_deg = 180+held_ph[k-1]+x*(held_ph[k]-held_ph[k-1])
    end
  end
  let k = k+1
end
let pm_deg = (pm_deg-360*floor((pm_deg+180)/360))*op1.op_valid
let cm_pm_deg = (cm_pm_deg-360*floor((cm_pm_deg+180)/360))*op1.op_valid
let cm_pm_held_deg = cm_pm_held_deg-360*floor((cm_pm_held_deg+180)/360)
let ugf_mhz = ugf_mhz*op1.op_valid
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_pm_held_deg = $&cm_pm_held_deg"
echo "cm_gain_db = $&cm_dc_db"
echo "pos_gain_db = $&pos_dc_db"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
