* Model parameters of the OTA in amplify
* Included by the model's own decks after the corner header and the cell netlist. The loop is the one of
* the loop bench (capacitor 0 in feedback, 1 to 3 on their reference switches, next-stage load), with a
* sense source at each amplifier input for the input capacitance.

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

* input capacitance sense
Vsense_p topp inp 0
Vsense_n topn inn 0

* loop break at the amplifier outputs
Vbp oap outp dc 0 ac 0
Vbn oan outn dc 0 ac 0

* capacitor 0 in feedback, 1 to 3 on the reference switches
Xcap topp topn outp botp1 botp2 botp3 outn botn1 botn2 botn3 cap_array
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

* DC-only ties of the floating top plates and CMFB gate, as in the loop bench, with its hints. The CMFB
* tie is not clamped, because a clamp opens the common-mode loop in the gmin steps, which at ss_cold
* then collapse the operating point.
Bip tie_p 0 v=v(vcm)+0.5*(v(oap)-v(oan)-v(swing))
Bin tie_n 0 v=v(vcm)-0.5*(v(oap)-v(oan)-v(swing))
Bctl tie_ctl 0 v=0.5*(v(oap)+v(oan))-v(vcm)+v(xota.vref)
Vswing swing 0 {swing}
Lip tie_p inp 1e12
Lin tie_n inn 1e12
Lctl tie_ctl xota.ctl 1e12
.nodeset v(inp)=0.6 v(inn)=0.6 v(oap)={0.6+swing/2} v(oan)={0.6-swing/2} v(xota.o1p)=0.55 v(xota.o1n)=0.55 v(xota.ctl)=0.45
.nodeset v(xota.tail)=0.2 v(xota.dp)=0.3 v(xota.dn)=0.3 v(xota.sn)=0.83 v(xota.sp)=0.83 v(xota.vpl)=0.63
.nodeset v(xota.vplx)=0.83 v(xota.vpc)=0.36 v(xota.vnc)=0.69 v(xota.vbn)=0.35 v(xota.vbt)=0.29

* start the operating point from the gmin or source steps with a 100 Gohm shunt, as the loop bench does
.option rshunt=1e11 noopiter

.control
set num_threads=1
op
let cm_offset_mv = 1e3*(0.5*(v(oap)+v(oan))-v(vcm))
echo "cm_offset_mv = $&cm_offset_mv"

* gain and input capacitance from a differential injection at the break
alter vbp acmag=0.5
alter vbn acmag=-0.5
ac dec 1 1 1meg
let gain = (v(oap)-v(oan))/(v(inp)-v(inn))
let gain_db = db(gain)
let dc_gain_db = gain_db[0]
let admittance = i(vsense_p)/v(inp)
let cin_side = imag(admittance)/(2*pi*frequency)
let cin_ff = 1e15*cin_side[6]
echo "dc_gain_db = $&dc_gain_db"
echo "cin_ff = $&cin_ff"

* output noise of the closed amplify loop, integrated over the band
alter vbp acmag=1
alter vbn acmag=0
noise v(oap,oan) vbp dec 10 1k 10g
setplot noise2
let noise_uv = 1e6*onoise_total
echo "amplify_noise_uv = $&noise_uv"
.endc
