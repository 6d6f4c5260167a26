* extracted core cut to its array
.subckt other a b
X0 top_p bot_p0 cap_cmim l=1u w=1u
.ends
.subckt mdac_core vdd vss bot_p0 bot_p1 bot_p2 bot_p3 bot_n0 bot_n1 bot_n2 bot_n3
X1 top_p bot_p0 cap_cmim l=8.2u w=8.2u
X2 top_p bot_p1 cap_cmim l=8.2u w=8.2u
X3 top_p bot_p2 cap_cmim l=8.2u w=8.2u
X4 top_p bot_p3 cap_cmim l=7.38u w=8.2u
X5 top_n bot_n0 cap_cmim l=8.2u w=8.2u
X6 top_n bot_n1 cap_cmim l=8.2u w=8.2u
X7 top_n bot_n2 cap_cmim l=8.2u w=8.2u
X8 top_n bot_n3 cap_cmim l=8.2u w=8.2u
X9 vss vss cap_cmim l=8.2u w=8.2u
C0 bot_p1 top_p 0.25f
C1 top_p bot_p1 10a
C2 bot_p1 top_n 5f
C3 bot_n2 vss 7f
C4 top_n bot_n2 0.3f
.ends
