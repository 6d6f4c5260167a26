OTA offset referred to the stage input

.param idle=0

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

* break at the amplifier outputs for the feedback factor
Vbp oap outp dc 0 ac 0
Vbn oan outn dc 0 ac 0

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

* The top plates and the CMFB gate take the charge state of a settled converter at zero input through
* DC-only ties (1e12 H) and hints near the working point at ss_cold. With unity differential feedback the input
* difference at the operating point is the amplifier's own offset.
Bip tie_p 0 v=v(vcm)+0.5*(v(oap)-v(oan))
Bin tie_n 0 v=v(vcm)-0.5*(v(oap)-v(oan))
Bctl tie_ctl 0 v=max(0, min(v(vdd), 0.5*(v(oap)+v(oan))-v(vcm)+v(xota.vref)))
Lip tie_p inp 1e12
Lin tie_n inn 1e12
Lctl tie_ctl xota.ctl 1e12
.nodeset v(inp)=0.6 v(inn)=0.6 v(oap)=0.6 v(oan)=0.6 v(xota.o1p)=0.55 v(xota.o1n)=0.55 v(xota.ctl)=0.45

.control
set num_threads=1

* offset at the operating point
op
let ota_offset_mv = 1e3*(v(inp)-v(inn))
echo "ota_offset_mv = $&ota_offset_mv"
let op_valid = abs(0.5*(v(oap)+v(oan))-v(vcm)) lt 0.2

* Take the feedback factor of the array with the amplifier's input capacitance from a 1 MHz point,
* then refer the offset to the stage input through the closed-loop gain over the stage gain of 4. An
* operating point with the output common mode 200 mV off is a collapsed state, and fails the figure.
alter vbp acmag=0.5
alter vbn acmag=-0.5
ac lin 1 1meg 1meg
let beta = real((v(inp)-v(inn))/(v(outp)-v(outn)))
let feedback_factor = beta
echo "feedback_factor = $&feedback_factor"
let offset_mv = op1.ota_offset_mv/(4*feedback_factor)+1e3*(1-op1.op_valid)
echo "offset_mv = $&offset_mv"
.endc
.end
