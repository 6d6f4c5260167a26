v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sub-ADC comparator} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -600 -250 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -230 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -210 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -190 0 0 {name=p4 lab=inn}
C {ipin.sym} -600 -170 0 0 {name=p5 lab=tap_p}
C {ipin.sym} -600 -150 0 0 {name=p6 lab=tap_n}
C {iopin.sym} -600 -130 0 0 {name=p7 lab=ib}
C {ipin.sym} -600 -110 0 0 {name=p8 lab=idle}
C {ipin.sym} -600 -90 0 0 {name=p9 lab=ph1}
C {ipin.sym} -600 -70 0 0 {name=p10 lab=ph1b}
C {ipin.sym} -600 -50 0 0 {name=p11 lab=ph2}
C {ipin.sym} -600 -30 0 0 {name=p12 lab=ph2b}
C {ipin.sym} -600 -10 0 0 {name=p13 lab=strobe}
C {opin.sym} -600 10 0 0 {name=p14 lab=q}
C {opin.sym} -600 30 0 0 {name=p15 lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {W/L 2/1: diode at ib, 5 uA from bias_gen} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=nbias}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {W/L 2/1: 1:1 copy of ib} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {W/L 2/1: diode for the tail mirror} 860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN2 l=1u w=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {W/L 2/1 m=16: tail of 80 uA, a quarter in idle} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R3 w=0.5e-6 l=69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 0 330 0 1 {name=l18 lab=xp}
T {three times R1: idle load, shorted by MP3 at full bias} 40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=R4 w=0.5e-6 l=69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 400 330 0 1 {name=l20 lab=xn}
T {as R3} 440 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l21 lab=xp}
C {lab_pin.sym} 780 300 0 0 {name=l22 lab=idle}
C {lab_pin.sym} 820 270 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 820 300 0 1 {name=l24 lab=vdd}
T {W/L 4/0.13: shorts R3 unless idle, Ron far below R1} 860 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MP4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l25 lab=xn}
C {lab_pin.sym} 1180 300 0 0 {name=l26 lab=idle}
C {lab_pin.sym} 1220 270 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1220 300 0 1 {name=l28 lab=vdd}
T {as MP3} 1260 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R1 w=0.5e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 1 {name=l29 lab=xp}
C {lab_pin.sym} 0 530 0 1 {name=l30 lab=dp}
T {12 kohm: 0.48 V drop at 40 uA, gain 3.5 at ss_hot} 40 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 500 0 0 {name=R2 w=0.5e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 470 0 1 {name=l31 lab=xn}
C {lab_pin.sym} 400 530 0 1 {name=l32 lab=dn}
T {as R1} 440 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MN3 l=0.25u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l33 lab=dp}
C {lab_pin.sym} -20 700 0 0 {name=l34 lab=gp}
C {lab_pin.sym} 20 730 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 20 700 0 1 {name=l36 lab=vss}
T {W/L 6/0.25: small gate load, its offset is stored on C1} 60 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MN4 l=0.25u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l37 lab=dn}
C {lab_pin.sym} 380 700 0 0 {name=l38 lab=gn}
C {lab_pin.sym} 420 730 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 420 700 0 1 {name=l40 lab=vss}
T {as MN3} 460 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=MP5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 730 0 1 {name=l41 lab=gp}
C {lab_pin.sym} 780 700 0 0 {name=l42 lab=ph2b}
C {lab_pin.sym} 820 670 0 1 {name=l43 lab=dp}
C {lab_pin.sym} 820 700 0 1 {name=l44 lab=vdd}
T {W/L 0.5/0.13: ties the gate to its drain in ph2, so C1 stores the pair offset; small for low injection} 860 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 700 0 0 {name=MP6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 730 0 1 {name=l45 lab=gn}
C {lab_pin.sym} 1180 700 0 0 {name=l46 lab=ph2b}
C {lab_pin.sym} 1220 670 0 1 {name=l47 lab=dn}
C {lab_pin.sym} 1220 700 0 1 {name=l48 lab=vdd}
T {as MP5} 1260 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 700 0 0 {name=C3 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 670 0 1 {name=l49 lab=gp}
C {lab_pin.sym} 1600 730 0 1 {name=l50 lab=dn}
T {3.4 fF, the gate-drain overlap of MN3: cancels its Miller capacitance} 1640 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 700 0 0 {name=C4 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 670 0 1 {name=l51 lab=gn}
C {lab_pin.sym} 2000 730 0 1 {name=l52 lab=dp}
T {as C3} 2040 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C1 model=cap_cmim w=7.3e-6 l=7.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l53 lab=gp}
C {lab_pin.sym} 0 930 0 1 {name=l54 lab=op}
T {80 fF, about six times the gate load of MN3} 40 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 900 0 0 {name=C2 model=cap_cmim w=7.3e-6 l=7.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 870 0 1 {name=l55 lab=gn}
C {lab_pin.sym} 400 930 0 1 {name=l56 lab=on}
T {as C1} 440 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MN5 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l57 lab=op}
C {lab_pin.sym} -20 1100 0 0 {name=l58 lab=ph1}
C {lab_pin.sym} 20 1130 0 1 {name=l59 lab=inp}
C {lab_pin.sym} 20 1100 0 1 {name=l60 lab=vss}
T {L 0.3, where the threshold is lower than at 0.13: about 9 kohm with MP7 at mid-rail at ss_cold} 60 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1100 0 0 {name=MP7 l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1130 0 1 {name=l61 lab=op}
C {lab_pin.sym} 380 1100 0 0 {name=l62 lab=ph1b}
C {lab_pin.sym} 420 1070 0 1 {name=l63 lab=inp}
C {lab_pin.sym} 420 1100 0 1 {name=l64 lab=vdd}
T {L 0.2, where the PMOS conducts best at mid-rail} 460 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=MN6 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l65 lab=on}
C {lab_pin.sym} 780 1100 0 0 {name=l66 lab=ph1}
C {lab_pin.sym} 820 1130 0 1 {name=l67 lab=inn}
C {lab_pin.sym} 820 1100 0 1 {name=l68 lab=vss}
T {as MN5} 860 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1100 0 0 {name=MP8 l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1130 0 1 {name=l69 lab=on}
C {lab_pin.sym} 1180 1100 0 0 {name=l70 lab=ph1b}
C {lab_pin.sym} 1220 1070 0 1 {name=l71 lab=inn}
C {lab_pin.sym} 1220 1100 0 1 {name=l72 lab=vdd}
T {as MP7} 1260 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l73 lab=op}
C {lab_pin.sym} -20 1300 0 0 {name=l74 lab=ph2}
C {lab_pin.sym} 20 1330 0 1 {name=l75 lab=tap_p}
C {lab_pin.sym} 20 1300 0 1 {name=l76 lab=vss}
T {W 0.5 and 1: the tap settles well within ph2} 60 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1300 0 0 {name=MP9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1330 0 1 {name=l77 lab=op}
C {lab_pin.sym} 380 1300 0 0 {name=l78 lab=ph2b}
C {lab_pin.sym} 420 1270 0 1 {name=l79 lab=tap_p}
C {lab_pin.sym} 420 1300 0 1 {name=l80 lab=vdd}
T {as MN7} 460 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=MN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l81 lab=on}
C {lab_pin.sym} 780 1300 0 0 {name=l82 lab=ph2}
C {lab_pin.sym} 820 1330 0 1 {name=l83 lab=tap_n}
C {lab_pin.sym} 820 1300 0 1 {name=l84 lab=vss}
T {as MN7} 860 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=MP10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1330 0 1 {name=l85 lab=on}
C {lab_pin.sym} 1180 1300 0 0 {name=l86 lab=ph2b}
C {lab_pin.sym} 1220 1270 0 1 {name=l87 lab=tap_n}
C {lab_pin.sym} 1220 1300 0 1 {name=l88 lab=vdd}
T {as MN7} 1260 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MP11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l89 lab=la}
C {lab_pin.sym} -20 1500 0 0 {name=l90 lab=lb}
C {lab_pin.sym} 20 1470 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 20 1500 0 1 {name=l92 lab=vdd}
T {cross-coupled pull-up} 60 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MP12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l93 lab=lb}
C {lab_pin.sym} 380 1500 0 0 {name=l94 lab=la}
C {lab_pin.sym} 420 1470 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 420 1500 0 1 {name=l96 lab=vdd}
T {as MP11} 460 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=MP13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=l97 lab=la}
C {lab_pin.sym} 780 1500 0 0 {name=l98 lab=strobe}
C {lab_pin.sym} 820 1470 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 820 1500 0 1 {name=l100 lab=vdd}
T {reset while strobe is low} 860 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MP14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l101 lab=lb}
C {lab_pin.sym} 1180 1500 0 0 {name=l102 lab=strobe}
C {lab_pin.sym} 1220 1470 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1220 1500 0 1 {name=l104 lab=vdd}
T {as MP13} 1260 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1500 0 0 {name=MP15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 1 {name=l105 lab=xa}
C {lab_pin.sym} 1580 1500 0 0 {name=l106 lab=strobe}
C {lab_pin.sym} 1620 1470 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1620 1500 0 1 {name=l108 lab=vdd}
T {as MP13} 1660 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=MP16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1530 0 1 {name=l109 lab=xb}
C {lab_pin.sym} 1980 1500 0 0 {name=l110 lab=strobe}
C {lab_pin.sym} 2020 1470 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 2020 1500 0 1 {name=l112 lab=vdd}
T {as MP13} 2060 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=MN9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l113 lab=la}
C {lab_pin.sym} -20 1700 0 0 {name=l114 lab=lb}
C {lab_pin.sym} 20 1730 0 1 {name=l115 lab=xa}
C {lab_pin.sym} 20 1700 0 1 {name=l116 lab=vss}
T {cross-coupled, regeneration} 60 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1700 0 0 {name=MN10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1670 0 1 {name=l117 lab=lb}
C {lab_pin.sym} 380 1700 0 0 {name=l118 lab=la}
C {lab_pin.sym} 420 1730 0 1 {name=l119 lab=xb}
C {lab_pin.sym} 420 1700 0 1 {name=l120 lab=vss}
T {as MN9} 460 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=MN11 l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 1 {name=l121 lab=xa}
C {lab_pin.sym} -20 1900 0 0 {name=l122 lab=dn}
C {lab_pin.sym} 20 1930 0 1 {name=l123 lab=st}
C {lab_pin.sym} 20 1900 0 1 {name=l124 lab=vss}
T {W*L 0.5 um2: latch offset about 8 mV, divided by the preamp gain} 60 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1900 0 0 {name=MN12 l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1870 0 1 {name=l125 lab=xb}
C {lab_pin.sym} 380 1900 0 0 {name=l126 lab=dp}
C {lab_pin.sym} 420 1930 0 1 {name=l127 lab=st}
C {lab_pin.sym} 420 1900 0 1 {name=l128 lab=vss}
T {as MN11} 460 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1900 0 0 {name=MN13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1870 0 1 {name=l129 lab=st}
C {lab_pin.sym} 780 1900 0 0 {name=l130 lab=strobe}
C {lab_pin.sym} 820 1930 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 820 1900 0 1 {name=l132 lab=vss}
T {latch tail, on while strobe is high} 860 1880 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 2150 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 60 2150 0 0 {name=l133 lab=la}
C {lab_pin.sym} 140 2150 0 1 {name=l134 lab=sa}
T {same state on both sides at every strobe, so the hold latch adds no hysteresis} 60 2200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 2150 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 2150 0 0 {name=l135 lab=lb}
C {lab_pin.sym} 540 2150 0 1 {name=l136 lab=sb}
T {as x1} 460 2200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 2150 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 840 2130 0 0 {name=l137 lab=sb}
C {lab_pin.sym} 840 2170 0 0 {name=l138 lab=qb}
C {lab_pin.sym} 960 2150 0 1 {name=l139 lab=q}
T {holds q through the next ph1} 840 2200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1300 2150 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1240 2130 0 0 {name=l140 lab=sa}
C {lab_pin.sym} 1240 2170 0 0 {name=l141 lab=q}
C {lab_pin.sym} 1360 2150 0 1 {name=l142 lab=qb}
T {as x3} 1240 2200 0 0 0.2 0.2 {}
T {wire load estimate} 0 2320 0 0 0.2 0.2 {}
C {capa.sym} 0 2400 0 0 {name=Cw1 m=1 value=0.5f}
C {lab_pin.sym} 0 2370 0 1 {name=l143 lab=gp}
C {lab_pin.sym} 0 2430 0 1 {name=l144 lab=vss}
C {capa.sym} 100 2400 0 0 {name=Cw2 m=1 value=0.5f}
C {lab_pin.sym} 100 2370 0 1 {name=l145 lab=gn}
C {lab_pin.sym} 100 2430 0 1 {name=l146 lab=vss}
C {capa.sym} 200 2400 0 0 {name=Cw3 m=1 value=1f}
C {lab_pin.sym} 200 2370 0 1 {name=l147 lab=dp}
C {lab_pin.sym} 200 2430 0 1 {name=l148 lab=vss}
C {capa.sym} 300 2400 0 0 {name=Cw4 m=1 value=1f}
C {lab_pin.sym} 300 2370 0 1 {name=l149 lab=dn}
C {lab_pin.sym} 300 2430 0 1 {name=l150 lab=vss}
C {capa.sym} 400 2400 0 0 {name=Cw5 m=1 value=2f}
C {lab_pin.sym} 400 2370 0 1 {name=l151 lab=op}
C {lab_pin.sym} 400 2430 0 1 {name=l152 lab=vss}
C {capa.sym} 500 2400 0 0 {name=Cw6 m=1 value=2f}
C {lab_pin.sym} 500 2370 0 1 {name=l153 lab=on}
C {lab_pin.sym} 500 2430 0 1 {name=l154 lab=vss}
C {capa.sym} 600 2400 0 0 {name=Cw7 m=1 value=0.5f}
C {lab_pin.sym} 600 2370 0 1 {name=l155 lab=la}
C {lab_pin.sym} 600 2430 0 1 {name=l156 lab=vss}
C {capa.sym} 700 2400 0 0 {name=Cw8 m=1 value=0.5f}
C {lab_pin.sym} 700 2370 0 1 {name=l157 lab=lb}
C {lab_pin.sym} 700 2430 0 1 {name=l158 lab=vss}
C {capa.sym} 800 2400 0 0 {name=Cw9 m=1 value=0.5f}
C {lab_pin.sym} 800 2370 0 1 {name=l159 lab=sa}
C {lab_pin.sym} 800 2430 0 1 {name=l160 lab=vss}
C {capa.sym} 900 2400 0 0 {name=Cw10 m=1 value=0.5f}
C {lab_pin.sym} 900 2370 0 1 {name=l161 lab=sb}
C {lab_pin.sym} 900 2430 0 1 {name=l162 lab=vss}
C {capa.sym} 1000 2400 0 0 {name=Cw11 m=1 value=0.5f}
C {lab_pin.sym} 1000 2370 0 1 {name=l163 lab=tail}
C {lab_pin.sym} 1000 2430 0 1 {name=l164 lab=vss}
