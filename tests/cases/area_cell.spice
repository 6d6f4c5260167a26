** known device area: 2*0.5 + 10*10 + 1*20 + 2*(inverter) um2
.subckt area_cell a b vdd vss
XM1 a b vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XC1 a b cap_cmim w=10e-6 l=10e-6 m=1
XR1 a b vss rppd w=1e-6 l=20e-6 m=1 b=0
x1 a b vdd vss sg13g2_inv_1
+ m=2
Cw_a a vss 5f m=1
.ends
