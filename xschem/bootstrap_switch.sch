v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped input switch} 0 -400 0 0 0.4 0.4 {}
T {Thick-oxide devices carry the boosted nodes, as in Section 2 of "A 12-bit 200-MS/s pipelined A/D converter with sampling skew reduction technique".} 0 -350 0 0 0.2 0.2 {}
T {The upper of the two stacked capacitors is charged to a clamped level, so the gate stays under 3.0 V at 1.32 V.} 0 -330 0 0 0.2 0.2 {}
T {ph1b is not used inside. Mhold drives the turn-off gates from ph1, because 0.8 pF of hv gate from the two switches delayed the shared ph1b line by 0.2 ns.} 0 -310 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=ph1}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=ph1b}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=in}
C {opin.sym} -400 -200 0 0 {name=p6 lab=out1}
C {opin.sym} -400 -180 0 0 {name=p7 lab=out2}
C {opin.sym} -400 -160 0 0 {name=p8 lab=out3}
C {opin.sym} -400 -140 0 0 {name=p9 lab=out4}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rfeed w=1e-6 l=28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vclamp}
T {7.3 kohm feed: carries the upper capacitor's refresh, about 30 uA, with 0.2 V drop at 1.08 V; lower wastes current in the diode at tt} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 0 {name=Mclamp l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l3 lab=vclamp}
C {lab_pin.sym} -20 140 0 0 {name=l4 lab=vclamp}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 20 140 0 1 {name=l6 lab=vss}
T {W/L 5/1 diode: holds vclamp near 1.0 V at 1.32 V and -40 C, where its threshold is highest} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 280 0 0 {name=Creserve model=cap_cmim w=28e-6 l=28e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 0 250 0 1 {name=l7 lab=vclamp}
C {lab_pin.sym} 0 310 0 1 {name=l8 lab=vss}
T {9.4 pF reservoir: keeps vclamp within 0.1 V while the upper capacitor refills} 60 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 420 0 0 {name=Cvdd model=cap_cmim w=45e-6 l=45e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 0 390 0 1 {name=l9 lab=t1}
C {lab_pin.sym} 0 450 0 1 {name=l10 lab=b1}
T {12.2 pF lower boot capacitor, charged to VDD: 6.1 pF in series with the upper one, nine times the 0.7 pF gate load} 60 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 560 0 0 {name=Cclamp model=cap_cmim w=45e-6 l=45e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 0 530 0 1 {name=l11 lab=t2}
C {lab_pin.sym} 0 590 0 1 {name=l12 lab=b2}
T {12.2 pF upper boot capacitor, charged to vclamp} 60 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=Mb1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l13 lab=b1}
C {lab_pin.sym} -20 700 0 0 {name=l14 lab=rel2}
C {lab_pin.sym} 20 730 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l16 lab=vss}
T {W/L 10/0.13: grounds the lower plate, which never exceeds the input, so lv} 60 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=Mt1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l17 lab=t1}
C {lab_pin.sym} -20 840 0 0 {name=l18 lab=b2}
C {lab_pin.sym} 20 810 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 840 0 1 {name=l20 lab=t1}
T {W/L 20/0.13: recharges the lower capacitor to VDD; its gate follows b2, so every pair stays within the input swing} 60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 980 0 0 {name=Mb2 l=0.6u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=l21 lab=b2}
C {lab_pin.sym} -20 980 0 0 {name=l22 lab=rel1}
C {lab_pin.sym} 20 1010 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 980 0 1 {name=l24 lab=vss}
T {W/L 40/0.6 hv: grounds b2, which reaches Vin + VDD} 60 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1120 0 0 {name=Mt2 l=0.6u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 1 {name=l25 lab=t2}
C {lab_pin.sym} -20 1120 0 0 {name=l26 lab=gate}
C {lab_pin.sym} 20 1090 0 1 {name=l27 lab=vclamp}
C {lab_pin.sym} 20 1120 0 1 {name=l28 lab=t2}
T {W/L 40/0.6 hv: refills the upper capacitor from vclamp with only Vsg = vclamp, so wide} 60 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1260 0 0 {name=Mdis l=0.6u w=68u ng=17 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l29 lab=gate}
C {lab_pin.sym} -20 1260 0 0 {name=l30 lab=hold}
C {lab_pin.sym} 20 1290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 1260 0 1 {name=l32 lab=vss}
T {W/L 68/0.6 hv: takes the gate below threshold before ph2 rises} 60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=Min l=0.6u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l33 lab=in}
C {lab_pin.sym} 880 0 0 0 {name=l34 lab=gate}
C {lab_pin.sym} 920 30 0 1 {name=l35 lab=b1}
C {lab_pin.sym} 920 0 0 1 {name=l36 lab=vss}
T {W/L 20/0.6 hv: lifts the stack onto the input, slow enough that Mt2 stays off} 960 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 140 0 0 {name=Mseries l=0.6u w=12u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l37 lab=b2}
C {lab_pin.sym} 880 140 0 0 {name=l38 lab=hold}
C {lab_pin.sym} 920 110 0 1 {name=l39 lab=t1}
C {lab_pin.sym} 920 140 0 1 {name=l40 lab=t1}
T {W/L 12/0.6 hv: stacks the capacitors with Vsg of at least VDD} 960 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 280 0 0 {name=Mgate l=0.6u w=12u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 310 0 1 {name=l41 lab=gate}
C {lab_pin.sym} 880 280 0 0 {name=l42 lab=hold}
C {lab_pin.sym} 920 250 0 1 {name=l43 lab=t2}
C {lab_pin.sym} 920 280 0 1 {name=l44 lab=t2}
T {W/L 12/0.6 hv: connects the stack to the gate; wider adds turn-off kick and hold-driver power} 960 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 420 0 0 {name=Msample1 l=0.6u w=44u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 390 0 1 {name=l45 lab=in}
C {lab_pin.sym} 880 420 0 0 {name=l46 lab=gate}
C {lab_pin.sym} 920 450 0 1 {name=l47 lab=out1}
C {lab_pin.sym} 920 420 0 1 {name=l48 lab=vss}
T {W/L 44/0.6 hv, one a unit: 80 to 90 ohm at tt, 9 ps with 100 fF; sized by the 0.25 mW budget, SFDR leaves room} 960 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 560 0 0 {name=Msample2 l=0.6u w=44u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 530 0 1 {name=l49 lab=in}
C {lab_pin.sym} 880 560 0 0 {name=l50 lab=gate}
C {lab_pin.sym} 920 590 0 1 {name=l51 lab=out2}
C {lab_pin.sym} 920 560 0 1 {name=l52 lab=vss}
T {W/L 44/0.6 hv, one a unit: 80 to 90 ohm at tt, 9 ps with 100 fF; sized by the 0.25 mW budget, SFDR leaves room} 960 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 700 0 0 {name=Msample3 l=0.6u w=44u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l53 lab=in}
C {lab_pin.sym} 880 700 0 0 {name=l54 lab=gate}
C {lab_pin.sym} 920 730 0 1 {name=l55 lab=out3}
C {lab_pin.sym} 920 700 0 1 {name=l56 lab=vss}
T {W/L 44/0.6 hv, one a unit: 80 to 90 ohm at tt, 9 ps with 100 fF; sized by the 0.25 mW budget, SFDR leaves room} 960 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 840 0 0 {name=Msample4 l=0.6u w=44u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 810 0 1 {name=l57 lab=in}
C {lab_pin.sym} 880 840 0 0 {name=l58 lab=gate}
C {lab_pin.sym} 920 870 0 1 {name=l59 lab=out4}
C {lab_pin.sym} 920 840 0 1 {name=l60 lab=vss}
T {W/L 44/0.6 hv, one a unit: 80 to 90 ohm at tt, 9 ps with 100 fF; sized by the 0.25 mW budget, SFDR leaves room} 960 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1120 0 0 {name=Mhold_p l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1150 0 1 {name=l134 lab=hold}
C {lab_pin.sym} 880 1120 0 0 {name=l135 lab=ph1}
C {lab_pin.sym} 920 1090 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 920 1120 0 1 {name=l137 lab=vdd}
T {W/L 16/0.13: drives the 0.3 pF of turn-off gates from ph1} 960 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1260 0 0 {name=Mhold_n l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1230 0 1 {name=l138 lab=hold}
C {lab_pin.sym} 880 1260 0 0 {name=l139 lab=ph1}
C {lab_pin.sym} 920 1290 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 920 1260 0 1 {name=l141 lab=vss}
T {W/L 8/0.13: turn-on edge, not critical} 960 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=Mnor1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l61 lab=nor_mid}
C {lab_pin.sym} 1780 0 0 0 {name=l62 lab=ph1}
C {lab_pin.sym} 1820 -30 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l64 lab=vdd}
T {hv NOR of ph1 and the gate: the gate input reaches 3 V} 1860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 140 0 0 {name=Mnor2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l65 lab=rel1_n}
C {lab_pin.sym} 1780 140 0 0 {name=l66 lab=gate}
C {lab_pin.sym} 1820 110 0 1 {name=l67 lab=nor_mid}
C {lab_pin.sym} 1820 140 0 1 {name=l68 lab=vdd}
T {series pair sized for a 1 ns edge at 1.08 V} 1860 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 280 0 0 {name=Mnor3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 250 0 1 {name=l69 lab=rel1_n}
C {lab_pin.sym} 1780 280 0 0 {name=l70 lab=ph1}
C {lab_pin.sym} 1820 310 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1820 280 0 1 {name=l72 lab=vss}
T {pull-down on ph1} 1860 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 420 0 0 {name=Mnor4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 390 0 1 {name=l73 lab=rel1_n}
C {lab_pin.sym} 1780 420 0 0 {name=l74 lab=gate}
C {lab_pin.sym} 1820 450 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1820 420 0 1 {name=l76 lab=vss}
T {pull-down on the gate} 1860 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 560 0 0 {name=Mbuf1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 590 0 1 {name=l77 lab=rel1_b}
C {lab_pin.sym} 1780 560 0 0 {name=l78 lab=rel1_n}
C {lab_pin.sym} 1820 530 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1820 560 0 1 {name=l80 lab=vdd}
T {first buffer stage} 1860 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=Mbuf1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l81 lab=rel1_b}
C {lab_pin.sym} 1780 700 0 0 {name=l82 lab=rel1_n}
C {lab_pin.sym} 1820 730 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1820 700 0 1 {name=l84 lab=vss}
T {first buffer stage} 1860 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 840 0 0 {name=Mbuf2p l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 1 {name=l85 lab=rel1}
C {lab_pin.sym} 1780 840 0 0 {name=l86 lab=rel1_b}
C {lab_pin.sym} 1820 810 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1820 840 0 1 {name=l88 lab=vdd}
T {drives the 40 um Mb2 gate} 1860 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 980 0 0 {name=Mbuf2n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 950 0 1 {name=l89 lab=rel1}
C {lab_pin.sym} 1780 980 0 0 {name=l90 lab=rel1_b}
C {lab_pin.sym} 1820 1010 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1820 980 0 1 {name=l92 lab=vss}
T {drives the 40 um Mb2 gate} 1860 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1120 0 0 {name=Minvp l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1150 0 1 {name=l93 lab=gate_low}
C {lab_pin.sym} 1780 1120 0 0 {name=l94 lab=gate}
C {lab_pin.sym} 1820 1090 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1820 1120 0 1 {name=l96 lab=vdd}
T {hv inverter on the gate: b1 is held until the gate rises, so the stack boosts before it lifts} 1860 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1260 0 0 {name=Minvn l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 1 {name=l97 lab=gate_low}
C {lab_pin.sym} 1780 1260 0 0 {name=l98 lab=gate}
C {lab_pin.sym} 1820 1290 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1820 1260 0 1 {name=l100 lab=vss}
T {hv inverter pull-down} 1860 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=Mbuf3p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1430 0 1 {name=l101 lab=rel2_b}
C {lab_pin.sym} 1780 1400 0 0 {name=l102 lab=gate_low}
C {lab_pin.sym} 1820 1370 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1820 1400 0 1 {name=l104 lab=vdd}
T {first buffer stage} 1860 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1540 0 0 {name=Mbuf3n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1510 0 1 {name=l105 lab=rel2_b}
C {lab_pin.sym} 1780 1540 0 0 {name=l106 lab=gate_low}
C {lab_pin.sym} 1820 1570 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1820 1540 0 1 {name=l108 lab=vss}
T {first buffer stage} 1860 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1680 0 0 {name=Mbuf4p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1710 0 1 {name=l109 lab=rel2}
C {lab_pin.sym} 1780 1680 0 0 {name=l110 lab=rel2_b}
C {lab_pin.sym} 1820 1650 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1820 1680 0 1 {name=l112 lab=vdd}
T {drives the Mb1 gate} 1860 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1820 0 0 {name=Mbuf4n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1790 0 1 {name=l113 lab=rel2}
C {lab_pin.sym} 1780 1820 0 0 {name=l114 lab=rel2_b}
C {lab_pin.sym} 1820 1850 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1820 1820 0 1 {name=l116 lab=vss}
T {drives the Mb1 gate} 1860 1810 0 0 0.2 0.2 {}
C {capa.sym} 0 1540 0 0 {name=Cw_gate m=1 value=15f}
C {lab_pin.sym} 0 1510 0 1 {name=l117 lab=gate}
C {lab_pin.sym} 0 1570 0 1 {name=l118 lab=vss}
C {capa.sym} 100 1540 0 0 {name=Cw_t1 m=1 value=5f}
C {lab_pin.sym} 100 1510 0 1 {name=l119 lab=t1}
C {lab_pin.sym} 100 1570 0 1 {name=l120 lab=vss}
C {capa.sym} 200 1540 0 0 {name=Cw_b1 m=1 value=5f}
C {lab_pin.sym} 200 1510 0 1 {name=l121 lab=b1}
C {lab_pin.sym} 200 1570 0 1 {name=l122 lab=vss}
C {capa.sym} 300 1540 0 0 {name=Cw_t2 m=1 value=5f}
C {lab_pin.sym} 300 1510 0 1 {name=l123 lab=t2}
C {lab_pin.sym} 300 1570 0 1 {name=l124 lab=vss}
C {capa.sym} 400 1540 0 0 {name=Cw_b2 m=1 value=5f}
C {lab_pin.sym} 400 1510 0 1 {name=l125 lab=b2}
C {lab_pin.sym} 400 1570 0 1 {name=l126 lab=vss}
C {capa.sym} 500 1540 0 0 {name=Cw_vclamp m=1 value=5f}
C {lab_pin.sym} 500 1510 0 1 {name=l127 lab=vclamp}
C {lab_pin.sym} 500 1570 0 1 {name=l128 lab=vss}
C {capa.sym} 600 1540 0 0 {name=Cw_rel1 m=1 value=3f}
C {lab_pin.sym} 600 1510 0 1 {name=l129 lab=rel1}
C {lab_pin.sym} 600 1570 0 1 {name=l130 lab=vss}
C {capa.sym} 700 1540 0 0 {name=Cw_rel2 m=1 value=3f}
C {lab_pin.sym} 700 1510 0 1 {name=l131 lab=rel2}
C {lab_pin.sym} 700 1570 0 1 {name=l132 lab=vss}
T {wire load estimate: 15 fF on the gate route to the four sampling devices, 5 fF on each capacitor plate and on vclamp,} 0 1600 0 0 0.2 0.2 {}
T {3 fF on each release net} 0 1620 0 0 0.2 0.2 {}
