* OTA loops of the drawn core in amplify
* Included by ingaro.loop after the corner header, the cell netlist and its copy of the extracted core,
* mdac_core_loop, whose input-pair and CMFB gates are on ports of their own (gate_p, gate_n, gate_cm)
* beside the nets that drive them (top_p, top_n, ctl) and the refresh level (vref).

.param swing=0
.include next_stage.sp

* supplies and references through 10 ohm
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vrefp vrefp_src 0 0.85
Rrefp vrefp_src vrefp 10
Vrefn vrefn_src 0 0.35
Rrefn vrefn_src vrefn 10
Vcm vcm_src 0 0.6
Rcm vcm_src vcm 10
Vidle idle 0 {idle*vdd}

* Phases and control words held in amplify. They are DC levels here, because the AC sweep sees only the
* gate capacitance of the switches, which the stage's own drivers hold as firmly.
Vph1 ph1 0 0
Vph1b ph1b 0 {vdd}
Vph1e ph1e 0 0
Vph1eb ph1eb 0 {vdd}
Vph2 ph2 0 {vdd}
Vph2b ph2b 0 0

* configuration 0 at D = 0: unit 0 in feedback, units 1 to 3 merged
Vfb0 fb0 0 {vdd}
Vfb1 fb1 0 0
Vfb2 fb2 0 0
Vfb3 fb3 0 0
Vmz0 mz0 0 0
Vmz1 mz1 0 {vdd}
Vmz2 mz2 0 {vdd}
Vmz3 mz3 0 {vdd}
Vup up 0 0
Vdn dn 0 0

* bias from bias_gen on its own supply, the comparator outputs held at it
Xbias vddb 0 idle ib ibc0 ibc1 ibc2 ibc3 ibc4 ibc5 bias_gen
Vbc0 ibc0 vddb 0
Vbc1 ibc1 vddb 0
Vbc2 ibc2 vddb 0
Vbc3 ibc3 vddb 0
Vbc4 ibc4 vddb 0
Vbc5 ibc5 vddb 0

* sampling switches open, inputs at vcm through 50 ohm
Vin in_src 0 0.6
Rinp in_src inp 50
Rinn in_src inn 50
Xboot_p vddb 0 ph1 ph1b inp bot_p0 bot_p1 bot_p2 bot_p3 bootstrap_switch
Xboot_n vddb 0 ph1 ph1b inn bot_n0 bot_n1 bot_n2 bot_n3 bootstrap_switch

Xcore vdd 0 bot_p0 bot_p1 bot_p2 bot_p3 bot_n0 bot_n1 bot_n2 bot_n3 outp outn
+ vrefp vrefn vcm ib ph1 ph1b ph1e ph1eb ph2 ph2b
+ fb0 fb1 fb2 fb3 up up up up dn dn dn dn mz0 mz1 mz2 mz3
+ ctl top_p top_n vref gate_p gate_n gate_cm mdac_core_loop

* next stage sampling: its clock low, so its top plates are held at its common mode
Vclk clk 0 0
Vnext_cm next_cm_src 0 0.35
Rnext_cm next_cm_src next_cm 10
Xnext vddb 0 clk ph2 outp outn next_cm next_p next_n next_stage

* loop breaks at the gates of the input pair and of the CMFB device
Vbp top_p gate_p dc 0 ac 0
Vbn top_n gate_n dc 0 ac 0
Ibp 0 gate_p dc 0 ac 0
Ibn 0 gate_n dc 0 ac 0
Vbc ctl gate_cm dc 0 ac 0
Ibc 0 gate_cm dc 0 ac 0

* The top plates and the CMFB gate float in ph2, so the operating point takes the charge state of a
* settled converter through DC-only ties (1e12 H, open in the AC sweep): the top plates at vcm plus half
* the differential output less the swing asked for, and ctl at the output CM less vcm plus the refresh
* level. The ties are not clamped, because a clamp opens the loops in the gmin steps.
Bip tie_p 0 v=v(vcm)+0.5*(v(outp)-v(outn)-v(swing))
Bin tie_n 0 v=v(vcm)-0.5*(v(outp)-v(outn)-v(swing))
Bctl tie_ctl 0 v=0.5*(v(outp)+v(outn))-v(vcm)+v(vref)
Vswing swing 0 {swing}
Lip tie_p top_p 1e12
Lin tie_n top_n 1e12
Lctl tie_ctl ctl 1e12

* Hint the first stage near its working point: without the hints the operating point at ss_cold can
* settle with the first stage collapsed and both outputs at a rail.
.nodeset v(top_p)=0.6 v(top_n)=0.6 v(outp)={0.6+swing/2} v(outn)={0.6-swing/2} v(ctl)=0.45
.nodeset v(xcore.xota_o1p)=0.55 v(xcore.xota_o1n)=0.55 v(xcore.xota_tail)=0.2 v(xcore.xota_dp)=0.3
.nodeset v(xcore.xota_dn)=0.3 v(xcore.xota_sn)=0.83 v(xcore.xota_sp)=0.83 v(xcore.xota_vpl)=0.63
.nodeset v(xcore.xota_vplx)=0.83 v(xcore.xota_vpc)=0.36 v(xcore.xota_vnc)=0.69 v(xcore.xota_vbn)=0.35
.nodeset v(xcore.xota_vbt)=0.29

* Shunt every node with 100 Gohm and start from the gmin or source steps, skipping the plain Newton
* start, which wanders into the collapsed state at ss_cold.
.option rshunt=1e11 noopiter

.control
set num_threads=1
op
let power_mw = -1e3*v(vdd)*i(vdd)
echo "power_mw = $&power_mw"
let cm_offset_mv = 1e3*(0.5*(v(outp)+v(outn))-v(vcm))
echo "cm_offset_mv = $&cm_offset_mv"
let op_valid = abs(cm_offset_mv) lt 200

* differential voltage and current injection at the input-pair gates
alter vbp acmag=0.5
alter vbn acmag=-0.5
ac dec 20 1 10g
let tv = -(v(top_p)-v(top_n))/(v(gate_p)-v(gate_n))
let gain = (v(outp)-v(outn))/(v(gate_p)-v(gate_n))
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

* voltage and current injection at the CMFB gate, every other loop closed
alter vbc acmag=1
ac dec 20 1 10g
let tv = -v(ctl)/v(gate_cm)
alter vbc acmag=0
alter ibc acmag=1
ac dec 20 1 10g
let iy = i(vbc)
let ti = -iy/(iy+1)
let tcm = (ac3.tv*ti-1)/(ac3.tv+ti+2)
alter ibc acmag=0

* gain with the outputs at 0.3 and 0.9 V, from a fresh operating point
alterparam swing=0.6
reset
op
let swing_v = v(outp)-v(outn)
echo "swing_v = $&swing_v"
if abs(swing_v-0.6) lt 0.01
  alter vbp acmag=0.5
  alter vbn acmag=-0.5
  ac dec 20 1 10
  let swing_gain_db = db((v(outp)-v(outn))/(v(gate_p)-v(gate_n)))
  let dc_gain_swing_db = swing_gain_db[0]
  echo "dc_gain_swing_db = $&dc_gain_swing_db"
else
  echo "no dc_gain_swing_db: the outputs did not reach 0.3 and 0.9 V"
end

* crossover and phase of each loop
setplot ac2
let dm_db = db(tdm)
let dm_ph = 180/pi*cph(tdm)
let cm_db = db(ac4.tcm)
let cm_ph = 180/pi*cph(ac4.tcm)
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
  let k = k+1
end
let pm_deg = (pm_deg-360*floor((pm_deg+180)/360))*op1.op_valid
let cm_pm_deg = (cm_pm_deg-360*floor((cm_pm_deg+180)/360))*op1.op_valid
let ugf_mhz = ugf_mhz*op1.op_valid
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_gain_db = $&cm_dc_db"
echo "dc_gain_db = $&dc_gain_db"
.endc
