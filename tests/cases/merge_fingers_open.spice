* three fingers of one device, drawn with alternating orientation, and a lone device
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.3u
X1 b g a vss sg13_lv_nmos ad=3p pd=8u as=4p ps=10u w=5u
+ l=0.3u
X2 a g b vss sg13_lv_nmos ad=5p pd=12u as=6p ps=14u w=2u l=0.3u
X3 a b g vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.3u
X4 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.5u
C0 a vss 1f
