* extracted core cut to the devices of its loops
.subckt other a b
X0 xota_dp top_p xota_tail vss sg13_lv_nmos w=4u l=0.5u
.ends
.subckt mdac_core vdd vss outp outn vrefp
+ vrefn vcm
X1 xota_tail top_p xota_dp vss sg13_lv_nmos ad=2.28e-12 pd=1.314e-05 as=2.28e-12 ps=1.314e-05 w=8e-06 l=0.5u ng=2
X2 xota_dp top_p xota_tail vss sg13_lv_nmos ad=1.14e-12 pd=6.57e-06 as=1.14e-12 ps=6.57e-06
+ w=4e-06 l=0.5u ng=1
X3 xota_tail top_n xota_dn vss sg13_lv_nmos w=1.2e-05 l=0.5u ng=3
X4 xota_tail top_p xota_tail vss sg13_lv_nmos w=4e-06 l=0.5u ng=1
X5 vss xota_ctl xota_vpl vss sg13_lv_nmos w=1.2e-05 l=2u ng=3
X6 xota_vpl xota_ctl vdd vdd sg13_lv_pmos w=1e-06 l=1u ng=1
X7 xota_vref xota_vref vss vss sg13_lv_nmos w=1.95e-06 l=2u ng=1
X8 outp xota_ctl cap_cmim l=3.64u w=3.64u
Cw1 xota_ctl vss 2.4e-14
Cw2 top_p top_n 8e-15
.ends
