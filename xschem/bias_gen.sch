v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Threshold-referenced bias} 0 -300 0 0 0.5 0.5 {}
C {iopin.sym} -400 -250 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -230 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -210 0 0 {name=p3 lab=idle}
C {iopin.sym} -400 -190 0 0 {name=p4 lab=ib_ota}
C {iopin.sym} -400 -170 0 0 {name=p5 lab=ib_cmp0}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=ib_cmp1}
C {iopin.sym} -400 -130 0 0 {name=p7 lab=ib_cmp2}
C {iopin.sym} -400 -110 0 0 {name=p8 lab=ib_cmp3}
C {iopin.sym} -400 -90 0 0 {name=p9 lab=ib_cmp4}
C {iopin.sym} -400 -70 0 0 {name=p10 lab=ib_cmp5}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=gate2}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {moderate inversion, so Vgs drifts as Vth; L 4 keeps DIBL out of the mirrored currents} 60 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=mirror}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=gate2}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=vref}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
T {wide for a small Vgs: gate2 sits near 0.83 V, so M4 keeps about 0.25 V at 1.08 V} 380 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 640 0 0 0 {name=R1 w=1e-6 l=22e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 1 {name=l9 lab=vref}
C {lab_pin.sym} 640 30 0 1 {name=l10 lab=vss}
T {rhigh 30 kohm: 10 uA from 0.3 V in M2, and its -2300 ppm/K offsets the drift of Vth} 700 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M3 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l11 lab=mirror}
C {lab_pin.sym} 940 0 0 0 {name=l12 lab=mirror}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 980 0 0 1 {name=l14 lab=vdd}
T {diode of the 1:1 mirror, wide for a small saturation voltage, so M4 stays saturated down to 1.08 V} 1020 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=M4 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 1 {name=l15 lab=gate2}
C {lab_pin.sym} 1260 0 0 0 {name=l16 lab=mirror}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1300 0 0 1 {name=l18 lab=vdd}
T {feeds M1, as M3} 1340 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M8 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=nref}
C {lab_pin.sym} 1580 0 0 0 {name=l20 lab=mirror}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l22 lab=vdd}
T {copies the loop current out of the loop} 1660 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M9 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l23 lab=nref}
C {lab_pin.sym} -20 220 0 0 {name=l24 lab=nref}
C {lab_pin.sym} 20 250 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l26 lab=vss}
T {diode for the outputs, sized as M1, so the loop node vref carries only M1's gate} 60 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 220 0 0 {name=M5 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 190 0 1 {name=l27 lab=kick}
C {lab_pin.sym} 300 220 0 0 {name=l28 lab=vref}
C {lab_pin.sym} 340 250 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 340 220 0 1 {name=l30 lab=vss}
T {start-up sense: a quarter of M1, so start-up lets go only near full current} 380 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 220 0 0 {name=M6 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 250 0 1 {name=l31 lab=kick}
C {lab_pin.sym} 620 220 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 660 190 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 660 220 0 1 {name=l34 lab=vdd}
T {start-up load: L of 40 um keeps it far under the sense current at 1.32 V and -40 C, where a 10 um load held the start-up half on and the loop oscillated} 700 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 220 0 0 {name=M7 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 190 0 1 {name=l35 lab=mirror}
C {lab_pin.sym} 940 220 0 0 {name=l36 lab=kick}
C {lab_pin.sym} 980 250 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 980 220 0 1 {name=l38 lab=vss}
T {start-up pull on the mirror, off in operation} 1020 170 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1280 220 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 190 0 1 {name=l39 lab=gate2}
C {lab_pin.sym} 1280 250 0 1 {name=l40 lab=vss}
T {0.5 pF on gate2: the dominant pole of the local M1-M2 loop, which rings without it} 1340 170 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 220 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 220 0 0 {name=l41 lab=idle}
C {lab_pin.sym} 1640 220 0 1 {name=l42 lab=full}
T {high at full bias} 1660 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=Mc_ota l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l43 lab=ib_ota}
C {lab_pin.sym} -20 440 0 0 {name=l44 lab=gate2}
C {lab_pin.sym} 20 470 0 1 {name=l45 lab=cas_ota}
C {lab_pin.sym} 20 440 0 1 {name=l46 lab=vss}
T {cascode on gate2, so the sink ignores its load's voltage} 60 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 440 0 0 {name=Mq_ota l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 410 0 1 {name=l47 lab=cas_ota}
C {lab_pin.sym} 300 440 0 0 {name=l48 lab=nref}
C {lab_pin.sym} 340 470 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 340 440 0 1 {name=l50 lab=vss}
T {the quarter that stays in idle} 380 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 440 0 0 {name=Mr_ota l=4u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 410 0 1 {name=l51 lab=sw_ota}
C {lab_pin.sym} 620 440 0 0 {name=l52 lab=nref}
C {lab_pin.sym} 660 470 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 660 440 0 1 {name=l54 lab=vss}
T {the other three quarters} 700 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 440 0 0 {name=Ms_ota l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 410 0 1 {name=l55 lab=cas_ota}
C {lab_pin.sym} 940 440 0 0 {name=l56 lab=full}
C {lab_pin.sym} 980 470 0 1 {name=l57 lab=sw_ota}
C {lab_pin.sym} 980 440 0 1 {name=l58 lab=vss}
T {idle switch, estimated under 20 mV drop at 7.5 uA} 1020 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 440 0 0 {name=Mc_cmp0 l=0.5u w=4.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 410 0 1 {name=l59 lab=ib_cmp0}
C {lab_pin.sym} 1260 440 0 0 {name=l60 lab=gate2}
C {lab_pin.sym} 1300 470 0 1 {name=l61 lab=cas_cmp0}
C {lab_pin.sym} 1300 440 0 1 {name=l62 lab=vss}
T {cascode on gate2, so the sink ignores its load's voltage} 1340 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 440 0 0 {name=Mq_cmp0 l=4u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 410 0 1 {name=l63 lab=cas_cmp0}
C {lab_pin.sym} 1580 440 0 0 {name=l64 lab=nref}
C {lab_pin.sym} 1620 470 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1620 440 0 1 {name=l66 lab=vss}
T {the quarter that stays in idle} 1660 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=Mr_cmp0 l=4u w=6.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l67 lab=sw_cmp0}
C {lab_pin.sym} -20 660 0 0 {name=l68 lab=nref}
C {lab_pin.sym} 20 690 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l70 lab=vss}
T {the other three quarters} 60 610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 660 0 0 {name=Ms_cmp0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 630 0 1 {name=l71 lab=cas_cmp0}
C {lab_pin.sym} 300 660 0 0 {name=l72 lab=full}
C {lab_pin.sym} 340 690 0 1 {name=l73 lab=sw_cmp0}
C {lab_pin.sym} 340 660 0 1 {name=l74 lab=vss}
T {idle switch, estimated under 20 mV drop at 7.5 uA} 380 610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 660 0 0 {name=Mc_cmp1 l=0.5u w=4.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 630 0 1 {name=l75 lab=ib_cmp1}
C {lab_pin.sym} 620 660 0 0 {name=l76 lab=gate2}
C {lab_pin.sym} 660 690 0 1 {name=l77 lab=cas_cmp1}
C {lab_pin.sym} 660 660 0 1 {name=l78 lab=vss}
T {cascode on gate2, so the sink ignores its load's voltage} 700 610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 660 0 0 {name=Mq_cmp1 l=4u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 630 0 1 {name=l79 lab=cas_cmp1}
C {lab_pin.sym} 940 660 0 0 {name=l80 lab=nref}
C {lab_pin.sym} 980 690 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 980 660 0 1 {name=l82 lab=vss}
T {the quarter that stays in idle} 1020 610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 660 0 0 {name=Mr_cmp1 l=4u w=6.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 630 0 1 {name=l83 lab=sw_cmp1}
C {lab_pin.sym} 1260 660 0 0 {name=l84 lab=nref}
C {lab_pin.sym} 1300 690 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1300 660 0 1 {name=l86 lab=vss}
T {the other three quarters} 1340 610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 660 0 0 {name=Ms_cmp1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l87 lab=cas_cmp1}
C {lab_pin.sym} 1580 660 0 0 {name=l88 lab=full}
C {lab_pin.sym} 1620 690 0 1 {name=l89 lab=sw_cmp1}
C {lab_pin.sym} 1620 660 0 1 {name=l90 lab=vss}
T {idle switch, estimated under 20 mV drop at 7.5 uA} 1660 610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=Mc_cmp2 l=0.5u w=4.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l91 lab=ib_cmp2}
C {lab_pin.sym} -20 880 0 0 {name=l92 lab=gate2}
C {lab_pin.sym} 20 910 0 1 {name=l93 lab=cas_cmp2}
C {lab_pin.sym} 20 880 0 1 {name=l94 lab=vss}
T {cascode on gate2, so the sink ignores its load's voltage} 60 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 880 0 0 {name=Mq_cmp2 l=4u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 850 0 1 {name=l95 lab=cas_cmp2}
C {lab_pin.sym} 300 880 0 0 {name=l96 lab=nref}
C {lab_pin.sym} 340 910 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 340 880 0 1 {name=l98 lab=vss}
T {the quarter that stays in idle} 380 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 880 0 0 {name=Mr_cmp2 l=4u w=6.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 850 0 1 {name=l99 lab=sw_cmp2}
C {lab_pin.sym} 620 880 0 0 {name=l100 lab=nref}
C {lab_pin.sym} 660 910 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 660 880 0 1 {name=l102 lab=vss}
T {the other three quarters} 700 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 880 0 0 {name=Ms_cmp2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 850 0 1 {name=l103 lab=cas_cmp2}
C {lab_pin.sym} 940 880 0 0 {name=l104 lab=full}
C {lab_pin.sym} 980 910 0 1 {name=l105 lab=sw_cmp2}
C {lab_pin.sym} 980 880 0 1 {name=l106 lab=vss}
T {idle switch, estimated under 20 mV drop at 7.5 uA} 1020 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 880 0 0 {name=Mc_cmp3 l=0.5u w=4.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 850 0 1 {name=l107 lab=ib_cmp3}
C {lab_pin.sym} 1260 880 0 0 {name=l108 lab=gate2}
C {lab_pin.sym} 1300 910 0 1 {name=l109 lab=cas_cmp3}
C {lab_pin.sym} 1300 880 0 1 {name=l110 lab=vss}
T {cascode on gate2, so the sink ignores its load's voltage} 1340 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 880 0 0 {name=Mq_cmp3 l=4u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 850 0 1 {name=l111 lab=cas_cmp3}
C {lab_pin.sym} 1580 880 0 0 {name=l112 lab=nref}
C {lab_pin.sym} 1620 910 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1620 880 0 1 {name=l114 lab=vss}
T {the quarter that stays in idle} 1660 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=Mr_cmp3 l=4u w=6.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l115 lab=sw_cmp3}
C {lab_pin.sym} -20 1100 0 0 {name=l116 lab=nref}
C {lab_pin.sym} 20 1130 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l118 lab=vss}
T {the other three quarters} 60 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1100 0 0 {name=Ms_cmp3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1070 0 1 {name=l119 lab=cas_cmp3}
C {lab_pin.sym} 300 1100 0 0 {name=l120 lab=full}
C {lab_pin.sym} 340 1130 0 1 {name=l121 lab=sw_cmp3}
C {lab_pin.sym} 340 1100 0 1 {name=l122 lab=vss}
T {idle switch, estimated under 20 mV drop at 7.5 uA} 380 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1100 0 0 {name=Mc_cmp4 l=0.5u w=4.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1070 0 1 {name=l123 lab=ib_cmp4}
C {lab_pin.sym} 620 1100 0 0 {name=l124 lab=gate2}
C {lab_pin.sym} 660 1130 0 1 {name=l125 lab=cas_cmp4}
C {lab_pin.sym} 660 1100 0 1 {name=l126 lab=vss}
T {cascode on gate2, so the sink ignores its load's voltage} 700 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1100 0 0 {name=Mq_cmp4 l=4u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1070 0 1 {name=l127 lab=cas_cmp4}
C {lab_pin.sym} 940 1100 0 0 {name=l128 lab=nref}
C {lab_pin.sym} 980 1130 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 980 1100 0 1 {name=l130 lab=vss}
T {the quarter that stays in idle} 1020 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1100 0 0 {name=Mr_cmp4 l=4u w=6.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 1 {name=l131 lab=sw_cmp4}
C {lab_pin.sym} 1260 1100 0 0 {name=l132 lab=nref}
C {lab_pin.sym} 1300 1130 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 1300 1100 0 1 {name=l134 lab=vss}
T {the other three quarters} 1340 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=Ms_cmp4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 1 {name=l135 lab=cas_cmp4}
C {lab_pin.sym} 1580 1100 0 0 {name=l136 lab=full}
C {lab_pin.sym} 1620 1130 0 1 {name=l137 lab=sw_cmp4}
C {lab_pin.sym} 1620 1100 0 1 {name=l138 lab=vss}
T {idle switch, estimated under 20 mV drop at 7.5 uA} 1660 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=Mc_cmp5 l=0.5u w=4.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l139 lab=ib_cmp5}
C {lab_pin.sym} -20 1320 0 0 {name=l140 lab=gate2}
C {lab_pin.sym} 20 1350 0 1 {name=l141 lab=cas_cmp5}
C {lab_pin.sym} 20 1320 0 1 {name=l142 lab=vss}
T {cascode on gate2, so the sink ignores its load's voltage} 60 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1320 0 0 {name=Mq_cmp5 l=4u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1290 0 1 {name=l143 lab=cas_cmp5}
C {lab_pin.sym} 300 1320 0 0 {name=l144 lab=nref}
C {lab_pin.sym} 340 1350 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 340 1320 0 1 {name=l146 lab=vss}
T {the quarter that stays in idle} 380 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1320 0 0 {name=Mr_cmp5 l=4u w=6.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1290 0 1 {name=l147 lab=sw_cmp5}
C {lab_pin.sym} 620 1320 0 0 {name=l148 lab=nref}
C {lab_pin.sym} 660 1350 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 660 1320 0 1 {name=l150 lab=vss}
T {the other three quarters} 700 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1320 0 0 {name=Ms_cmp5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1290 0 1 {name=l151 lab=cas_cmp5}
C {lab_pin.sym} 940 1320 0 0 {name=l152 lab=full}
C {lab_pin.sym} 980 1350 0 1 {name=l153 lab=sw_cmp5}
C {lab_pin.sym} 980 1320 0 1 {name=l154 lab=vss}
T {idle switch, estimated under 20 mV drop at 7.5 uA} 1020 1270 0 0 0.15 0.15 {}
C {capa.sym} 1280 1320 0 0 {name=Cw_nref m=1 value=20f}
C {lab_pin.sym} 1280 1290 0 1 {name=l155 lab=nref}
C {lab_pin.sym} 1280 1350 0 1 {name=l156 lab=vss}
T {wire load estimate: nref runs to all seven outputs} 1340 1270 0 0 0.15 0.15 {}
T {Outputs sink 10 uA (ib_ota) and 5 uA (ib_cmp), a quarter of that when idle is high. The output devices run at a lower Vds than M1, so their widths are set from simulation, not from the ratio.} 0 1300 0 0 0.2 0.2 {}
