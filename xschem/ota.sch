v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage OTA with switched-capacitor CMFB} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -220 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -200 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=vcm}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=ib}
C {ipin.sym} -400 -140 0 0 {name=p9 lab=ph1}
C {ipin.sym} -400 -120 0 0 {name=p10 lab=ph1b}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=ph2}
C {ipin.sym} -400 -80 0 0 {name=p12 lab=ph2b}
T {bias} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB0 l=1u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l0 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
T {W/L 4/1: reference diode for the 10 uA from bias_gen, long L for the mirrors} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MB1 l=1u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l4 lab=vbn}
C {lab_pin.sym} 480 0 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 520 -30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 520 0 0 1 {name=l7 lab=vdd}
T {W/L 4/1: 1:1 copy of the reference into MB2} 560 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MB2 l=2u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l8 lab=vbn}
C {lab_pin.sym} 980 0 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 1020 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l11 lab=vss}
T {W/L 3/2: reference of the output sinks at 1/20 of M13, L as M13} 1060 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MB9 l=1u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l12 lab=vbt}
C {lab_pin.sym} 1480 0 0 0 {name=l13 lab=ib}
C {lab_pin.sym} 1520 -30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l15 lab=vdd}
T {W/L 4/1: 1:1 copy of the reference into MB10} 1560 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MB10 l=2u w=17.14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l16 lab=vbt}
C {lab_pin.sym} 1980 0 0 0 {name=l17 lab=vbt}
C {lab_pin.sym} 2020 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l19 lab=vss}
T {W/L 17.14/2: tail reference at 1/7 of MT, on its own net so the sinks' Cgd does not couple the output CM into the tail} 2060 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=MB3 l=1u w=1.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 30 0 1 {name=l20 lab=vnc}
C {lab_pin.sym} 2480 0 0 0 {name=l21 lab=ib}
C {lab_pin.sym} 2520 -30 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 2520 0 0 1 {name=l23 lab=vdd}
T {W/L 1.7/1: 4 uA into MB4} 2560 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MB4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l24 lab=vnc}
C {lab_pin.sym} -20 260 0 0 {name=l25 lab=vnc}
C {lab_pin.sym} 20 290 0 1 {name=l26 lab=tail}
C {lab_pin.sym} 20 260 0 1 {name=l27 lab=vss}
T {W/L 0.3/1: L as M3 at 5 times its current density, so vnc sits 0.56 V over the tail at tt and M1 stays saturated at 20 MS/s at every corner} 60 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 260 0 0 {name=MB5 l=2u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 230 0 1 {name=l28 lab=vpc}
C {lab_pin.sym} 480 260 0 0 {name=l29 lab=vbn}
C {lab_pin.sym} 520 290 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 520 260 0 1 {name=l31 lab=vss}
T {W/L 0.9/2: 3 uA into MB6 from the sink bias} 560 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 260 0 0 {name=MB6 l=0.4u w=3.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 290 0 1 {name=l32 lab=vpc}
C {lab_pin.sym} 980 260 0 0 {name=l33 lab=vpc}
C {lab_pin.sym} 1020 230 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1020 260 0 1 {name=l35 lab=vdd}
T {hv W/L 3/0.4: vpc 0.71 V under vdd at tt, which shares the top 0.43 V between M9 (0.25 V) and M5 (0.19 V)} 1060 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 260 0 0 {name=MB7 l=1u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 1 {name=l36 lab=vref}
C {lab_pin.sym} 1480 260 0 0 {name=l37 lab=ib}
C {lab_pin.sym} 1520 230 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1520 260 0 1 {name=l39 lab=vdd}
T {W/L 2/1: 5 uA into the CMFB replica} 1560 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 260 0 0 {name=MB8 l=2u w=1.95u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l40 lab=vref}
C {lab_pin.sym} 1980 260 0 0 {name=l41 lab=vref}
C {lab_pin.sym} 2020 290 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 2020 260 0 1 {name=l43 lab=vss}
T {W/L 1.95/2: replica of M15 at 1/6.15 of its width sets the refresh level. The ratio allows for the 4 uA that MB4 takes from the tail, and it is 3.5% narrower than the current balance asks, which moves the static CM offset a few mV lower, to center it against the charge that the switches leave on ctl at ff_hot} 2060 210 0 0 0.2 0.2 {}
T {first stage} 0 580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M1 l=0.5u w=12.0u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l44 lab=dp}
C {lab_pin.sym} -20 700 0 0 {name=l45 lab=inp}
C {lab_pin.sym} 20 730 0 1 {name=l46 lab=tail}
C {lab_pin.sym} 20 700 0 1 {name=l47 lab=vss}
T {W/L 12/0.5: gm 0.50 mS at 32 uA at tt, moderate inversion for a small vdsat over the tail, L at least 0.5} 60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 700 0 0 {name=M2 l=0.5u w=12.0u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l48 lab=dn}
C {lab_pin.sym} 480 700 0 0 {name=l49 lab=inn}
C {lab_pin.sym} 520 730 0 1 {name=l50 lab=tail}
C {lab_pin.sym} 520 700 0 1 {name=l51 lab=vss}
T {W/L 12/0.5: matched to M1} 560 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=MT l=2u w=120.0u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l52 lab=tail}
C {lab_pin.sym} 980 700 0 0 {name=l53 lab=vbt}
C {lab_pin.sym} 1020 730 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1020 700 0 1 {name=l55 lab=vss}
T {W/L 120/2: 67 uA tail at tt, 7 x MB10, wide so it saturates in 0.16 V at ss_cold, L 2 so the ratio holds over the corners} 1060 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 700 0 0 {name=M3 l=1u w=12.0u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=l56 lab=o1n}
C {lab_pin.sym} 1480 700 0 0 {name=l57 lab=vnc}
C {lab_pin.sym} 1520 730 0 1 {name=l58 lab=dp}
C {lab_pin.sym} 1520 700 0 1 {name=l59 lab=vss}
T {W/L 12/1: NMOS cascode, L 1 for its intrinsic gain} 1560 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 700 0 0 {name=M4 l=1u w=12.0u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 670 0 1 {name=l60 lab=o1p}
C {lab_pin.sym} 1980 700 0 0 {name=l61 lab=vnc}
C {lab_pin.sym} 2020 730 0 1 {name=l62 lab=dn}
C {lab_pin.sym} 2020 700 0 1 {name=l63 lab=vss}
T {W/L 12/1: NMOS cascode} 2060 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 700 0 0 {name=M5 l=0.5u w=60.0u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 730 0 1 {name=l64 lab=o1n}
C {lab_pin.sym} 2480 700 0 0 {name=l65 lab=vpc}
C {lab_pin.sym} 2520 670 0 1 {name=l66 lab=sn}
C {lab_pin.sym} 2520 700 0 1 {name=l67 lab=vdd}
T {W/L 60/0.5: PMOS cascode, wide for a small vdsat; at ff_hot the first-stage output sits 0.36 V under vdd and M5 is 0.03 V short of saturation} 2560 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=M6 l=0.5u w=60.0u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l68 lab=o1p}
C {lab_pin.sym} -20 960 0 0 {name=l69 lab=vpc}
C {lab_pin.sym} 20 930 0 1 {name=l70 lab=sp}
C {lab_pin.sym} 20 960 0 1 {name=l71 lab=vdd}
T {W/L 60/0.5: PMOS cascode} 60 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 960 0 0 {name=M9 l=0.3u w=36.0u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 990 0 1 {name=l72 lab=sn}
C {lab_pin.sym} 480 960 0 0 {name=l73 lab=vpl}
C {lab_pin.sym} 520 930 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 520 960 0 1 {name=l75 lab=vdd}
T {W/L 36/0.3: the whole first-stage load, mirrored from M16, so the CMFB can take it to zero when the pair starves; L 0.3 keeps the gate capacitance on vpl, and so the mirror pole of the CM loop, small} 560 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 960 0 0 {name=M10 l=0.3u w=36.0u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 990 0 1 {name=l76 lab=sp}
C {lab_pin.sym} 980 960 0 0 {name=l77 lab=vpl}
C {lab_pin.sym} 1020 930 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1020 960 0 1 {name=l79 lab=vdd}
T {W/L 36/0.3: load as M9} 1060 910 0 0 0.2 0.2 {}
T {second stage} 0 1280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=M11 l=0.3u w=160.0u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l80 lab=outp}
C {lab_pin.sym} -20 1400 0 0 {name=l81 lab=o1p}
C {lab_pin.sym} 20 1370 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 20 1400 0 1 {name=l83 lab=vdd}
T {W/L 160/0.3: gm 3.1 mS at 200 uA at tt; wide for a small vdsat, so it stays saturated with the output at 0.9 V at 1.08 V; L 0.3 keeps the gate capacitance on the first-stage output small} 60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1400 0 0 {name=M12 l=0.3u w=160.0u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1430 0 1 {name=l84 lab=outn}
C {lab_pin.sym} 480 1400 0 0 {name=l85 lab=o1n}
C {lab_pin.sym} 520 1370 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 520 1400 0 1 {name=l87 lab=vdd}
T {W/L 160/0.3: matched to M11} 560 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=M13 l=2u w=60.0u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 1 {name=l88 lab=outp}
C {lab_pin.sym} 980 1400 0 0 {name=l89 lab=vbn}
C {lab_pin.sym} 1020 1430 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1020 1400 0 1 {name=l91 lab=vss}
T {W/L 60/2: 200 uA sink at tt, 20 x MB2, so the second pole stays clear of the crossover under the drawn core's wiring; long L for gain} 1060 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1400 0 0 {name=M14 l=2u w=60.0u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=l92 lab=outn}
C {lab_pin.sym} 1480 1400 0 0 {name=l93 lab=vbn}
C {lab_pin.sym} 1520 1430 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1520 1400 0 1 {name=l95 lab=vss}
T {W/L 60/2: 200 uA sink} 1560 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1400 0 0 {name=CC1 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1370 0 1 {name=l96 lab=outp}
C {lab_pin.sym} 2000 1430 0 1 {name=l97 lab=zp}
T {84 fF: differential crossover of 72 MHz at ss_hot to 106 MHz at ff_hot on the drawn core, with the array's feedback factor of 0.22} 2060 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 1400 0 0 {name=CC2 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 1370 0 1 {name=l98 lab=outn}
C {lab_pin.sym} 2500 1430 0 1 {name=l99 lab=zn}
T {84 fF Miller} 2560 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1660 0 0 {name=RZ1 w=0.5e-6 l=18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1630 0 1 {name=l100 lab=zp}
C {lab_pin.sym} 0 1690 0 1 {name=l101 lab=o1p}
T {0.5/18 um, 36 squares, about 9.3 kOhm: a left-half-plane zero near 200 MHz, which lifts the phase of both loops at their crossovers on the drawn core} 60 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 1660 0 0 {name=RZ2 w=0.5e-6 l=18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1630 0 1 {name=l102 lab=zn}
C {lab_pin.sym} 500 1690 0 1 {name=l103 lab=o1n}
T {nulling resistor as RZ1} 560 1610 0 0 0.2 0.2 {}
T {common-mode feedback} 0 1980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=M15 l=2u w=12.0u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l104 lab=vpl}
C {lab_pin.sym} -20 2100 0 0 {name=l105 lab=ctl}
C {lab_pin.sym} 20 2130 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 20 2100 0 1 {name=l107 lab=vss}
T {W/L 12/2: CMFB control at the pair current, moderate inversion (gm 0.32 mS at 32 uA at tt), so a 10% current error moves the output CM by about 10 mV; its gate also sets the CM loop gain against the sense capacitors} 60 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2100 0 0 {name=M16 l=0.3u w=36.0u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2130 0 1 {name=l108 lab=vplx}
C {lab_pin.sym} 480 2100 0 0 {name=l109 lab=vpl}
C {lab_pin.sym} 520 2070 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 520 2100 0 1 {name=l111 lab=vdd}
T {W/L 36/0.3: CMFB mirror diode, sized as M9} 560 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2100 0 0 {name=M16C l=0.5u w=60.0u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2130 0 1 {name=l112 lab=vpl}
C {lab_pin.sym} 980 2100 0 0 {name=l113 lab=vpc}
C {lab_pin.sym} 1020 2070 0 1 {name=l114 lab=vplx}
C {lab_pin.sym} 1020 2100 0 1 {name=l115 lab=vdd}
T {W/L 60/0.5: replica of the cascode M5 on vpc, so M16 sees the drain voltage of M9 and the 1:1 mirror holds where the loads have 0.2 V} 1060 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 2360 0 0 {name=CX model=cap_cmim w=17.5e-6 l=17.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 2330 0 1 {name=l124 lab=ctl}
C {lab_pin.sym} 500 2390 0 1 {name=l125 lab=vss}
T {460 fF from ctl to vss: with the gate of M15 it keeps the sense divider, and so the CM loop gain, of the 5 fF design. A larger capacitor would slow the refresh that lifts ctl from 0 V after power-up. ctl is the top plate, so the vss plate screens it from the routing below} 560 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 2360 0 0 {name=CS1 model=cap_cmim w=3.64e-6 l=3.64e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2330 0 1 {name=l116 lab=outp}
C {lab_pin.sym} 1000 2390 0 1 {name=l117 lab=ctl}
T {20 fF sense: four times the wiring and switch capacitance of its plates and of ctl, whose charge would otherwise move the output common mode} 1060 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2360 0 0 {name=CS2 model=cap_cmim w=3.64e-6 l=3.64e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 2330 0 1 {name=l118 lab=outn}
C {lab_pin.sym} 1500 2390 0 1 {name=l119 lab=ctl}
T {20 fF sense} 1560 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 2360 0 0 {name=CR1 model=cap_cmim w=4.46e-6 l=4.46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 2330 0 1 {name=l120 lab=rpa}
C {lab_pin.sym} 2000 2390 0 1 {name=l121 lab=rpb}
T {30 fF refresh: 1.5 times the sense capacitor, so each ph2 moves the sense charge 60% of the way to vcm - vref} 2060 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 2360 0 0 {name=CR2 model=cap_cmim w=4.46e-6 l=4.46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 2330 0 1 {name=l122 lab=rna}
C {lab_pin.sym} 2500 2390 0 1 {name=l123 lab=rnb}
T {30 fF refresh} 2560 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2620 0 0 {name=MS1N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2590 0 1 {name=l124 lab=rpa}
C {lab_pin.sym} -20 2620 0 0 {name=l125 lab=ph1}
C {lab_pin.sym} 20 2650 0 1 {name=l126 lab=vcm}
C {lab_pin.sym} 20 2620 0 1 {name=l127 lab=vss}
T {1/0.3 (N) and 2/0.2 um (P), the lengths that conduct best at mid-rail: about 17 kOhm at ss_cold, so the 30 fF pole stays over 300 MHz} 60 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2620 0 0 {name=MS1P l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2650 0 1 {name=l128 lab=rpa}
C {lab_pin.sym} 480 2620 0 0 {name=l129 lab=ph1b}
C {lab_pin.sym} 520 2590 0 1 {name=l130 lab=vcm}
C {lab_pin.sym} 520 2620 0 1 {name=l131 lab=vdd}
T {1/0.3 (N) and 2/0.2 um (P), the lengths that conduct best at mid-rail: about 17 kOhm at ss_cold, so the 30 fF pole stays over 300 MHz} 560 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2620 0 0 {name=MS2N l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2590 0 1 {name=l132 lab=rpb}
C {lab_pin.sym} 980 2620 0 0 {name=l133 lab=ph1}
C {lab_pin.sym} 1020 2650 0 1 {name=l134 lab=vref}
C {lab_pin.sym} 1020 2620 0 1 {name=l135 lab=vss}
T {0.5/0.3 (N) and 0.5/0.2 um (P) on the vref and ctl side, where the NMOS conducts alone, about 13 kOhm at the 0.45 V of ctl at ss_cold (PMOS off there): a small channel keeps the charge that each edge leaves on ctl to about 0.6 fC} 1060 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2620 0 0 {name=MS2P l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2650 0 1 {name=l136 lab=rpb}
C {lab_pin.sym} 1480 2620 0 0 {name=l137 lab=ph1b}
C {lab_pin.sym} 1520 2590 0 1 {name=l138 lab=vref}
C {lab_pin.sym} 1520 2620 0 1 {name=l139 lab=vdd}
T {0.5/0.3 (N) and 0.5/0.2 um (P) on the vref and ctl side, where the NMOS conducts alone, about 13 kOhm at the 0.45 V of ctl at ss_cold (PMOS off there): a small channel keeps the charge that each edge leaves on ctl to about 0.6 fC} 1560 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2620 0 0 {name=MS3N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2590 0 1 {name=l140 lab=rpa}
C {lab_pin.sym} 1980 2620 0 0 {name=l141 lab=ph2}
C {lab_pin.sym} 2020 2650 0 1 {name=l142 lab=outp}
C {lab_pin.sym} 2020 2620 0 1 {name=l143 lab=vss}
T {1/0.3 (N) and 2/0.2 um (P), the lengths that conduct best at mid-rail: about 17 kOhm at ss_cold, so the 30 fF pole stays over 300 MHz} 2060 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 2620 0 0 {name=MS3P l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 2650 0 1 {name=l144 lab=rpa}
C {lab_pin.sym} 2480 2620 0 0 {name=l145 lab=ph2b}
C {lab_pin.sym} 2520 2590 0 1 {name=l146 lab=outp}
C {lab_pin.sym} 2520 2620 0 1 {name=l147 lab=vdd}
T {1/0.3 (N) and 2/0.2 um (P), the lengths that conduct best at mid-rail: about 17 kOhm at ss_cold, so the 30 fF pole stays over 300 MHz} 2560 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2880 0 0 {name=MS4N l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2850 0 1 {name=l148 lab=rpb}
C {lab_pin.sym} -20 2880 0 0 {name=l149 lab=ph2}
C {lab_pin.sym} 20 2910 0 1 {name=l150 lab=ctl}
C {lab_pin.sym} 20 2880 0 1 {name=l151 lab=vss}
T {0.5/0.3 (N) and 0.5/0.2 um (P) on the vref and ctl side, where the NMOS conducts alone, about 13 kOhm at the 0.45 V of ctl at ss_cold (PMOS off there): a small channel keeps the charge that each edge leaves on ctl to about 0.6 fC} 60 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2880 0 0 {name=MS4P l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2910 0 1 {name=l152 lab=rpb}
C {lab_pin.sym} 480 2880 0 0 {name=l153 lab=ph2b}
C {lab_pin.sym} 520 2850 0 1 {name=l154 lab=ctl}
C {lab_pin.sym} 520 2880 0 1 {name=l155 lab=vdd}
T {0.5/0.3 (N) and 0.5/0.2 um (P) on the vref and ctl side, where the NMOS conducts alone, about 13 kOhm at the 0.45 V of ctl at ss_cold (PMOS off there): a small channel keeps the charge that each edge leaves on ctl to about 0.6 fC} 560 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2880 0 0 {name=MS5N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2850 0 1 {name=l156 lab=rna}
C {lab_pin.sym} 980 2880 0 0 {name=l157 lab=ph1}
C {lab_pin.sym} 1020 2910 0 1 {name=l158 lab=vcm}
C {lab_pin.sym} 1020 2880 0 1 {name=l159 lab=vss}
T {1/0.3 (N) and 2/0.2 um (P), the lengths that conduct best at mid-rail: about 17 kOhm at ss_cold, so the 30 fF pole stays over 300 MHz} 1060 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2880 0 0 {name=MS5P l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2910 0 1 {name=l160 lab=rna}
C {lab_pin.sym} 1480 2880 0 0 {name=l161 lab=ph1b}
C {lab_pin.sym} 1520 2850 0 1 {name=l162 lab=vcm}
C {lab_pin.sym} 1520 2880 0 1 {name=l163 lab=vdd}
T {1/0.3 (N) and 2/0.2 um (P), the lengths that conduct best at mid-rail: about 17 kOhm at ss_cold, so the 30 fF pole stays over 300 MHz} 1560 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2880 0 0 {name=MS6N l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2850 0 1 {name=l164 lab=rnb}
C {lab_pin.sym} 1980 2880 0 0 {name=l165 lab=ph1}
C {lab_pin.sym} 2020 2910 0 1 {name=l166 lab=vref}
C {lab_pin.sym} 2020 2880 0 1 {name=l167 lab=vss}
T {0.5/0.3 (N) and 0.5/0.2 um (P) on the vref and ctl side, where the NMOS conducts alone, about 13 kOhm at the 0.45 V of ctl at ss_cold (PMOS off there): a small channel keeps the charge that each edge leaves on ctl to about 0.6 fC} 2060 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 2880 0 0 {name=MS6P l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 2910 0 1 {name=l168 lab=rnb}
C {lab_pin.sym} 2480 2880 0 0 {name=l169 lab=ph1b}
C {lab_pin.sym} 2520 2850 0 1 {name=l170 lab=vref}
C {lab_pin.sym} 2520 2880 0 1 {name=l171 lab=vdd}
T {0.5/0.3 (N) and 0.5/0.2 um (P) on the vref and ctl side, where the NMOS conducts alone, about 13 kOhm at the 0.45 V of ctl at ss_cold (PMOS off there): a small channel keeps the charge that each edge leaves on ctl to about 0.6 fC} 2560 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3140 0 0 {name=MS7N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3110 0 1 {name=l172 lab=rna}
C {lab_pin.sym} -20 3140 0 0 {name=l173 lab=ph2}
C {lab_pin.sym} 20 3170 0 1 {name=l174 lab=outn}
C {lab_pin.sym} 20 3140 0 1 {name=l175 lab=vss}
T {1/0.3 (N) and 2/0.2 um (P), the lengths that conduct best at mid-rail: about 17 kOhm at ss_cold, so the 30 fF pole stays over 300 MHz} 60 3090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3140 0 0 {name=MS7P l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 3170 0 1 {name=l176 lab=rna}
C {lab_pin.sym} 480 3140 0 0 {name=l177 lab=ph2b}
C {lab_pin.sym} 520 3110 0 1 {name=l178 lab=outn}
C {lab_pin.sym} 520 3140 0 1 {name=l179 lab=vdd}
T {1/0.3 (N) and 2/0.2 um (P), the lengths that conduct best at mid-rail: about 17 kOhm at ss_cold, so the 30 fF pole stays over 300 MHz} 560 3090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3140 0 0 {name=MS8N l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3110 0 1 {name=l180 lab=rnb}
C {lab_pin.sym} 980 3140 0 0 {name=l181 lab=ph2}
C {lab_pin.sym} 1020 3170 0 1 {name=l182 lab=ctl}
C {lab_pin.sym} 1020 3140 0 1 {name=l183 lab=vss}
T {0.5/0.3 (N) and 0.5/0.2 um (P) on the vref and ctl side, where the NMOS conducts alone, about 13 kOhm at the 0.45 V of ctl at ss_cold (PMOS off there): a small channel keeps the charge that each edge leaves on ctl to about 0.6 fC} 1060 3090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3140 0 0 {name=MS8P l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3170 0 1 {name=l184 lab=rnb}
C {lab_pin.sym} 1480 3140 0 0 {name=l185 lab=ph2b}
C {lab_pin.sym} 1520 3110 0 1 {name=l186 lab=ctl}
C {lab_pin.sym} 1520 3140 0 1 {name=l187 lab=vdd}
T {0.5/0.3 (N) and 0.5/0.2 um (P) on the vref and ctl side, where the NMOS conducts alone, about 13 kOhm at the 0.45 V of ctl at ss_cold (PMOS off there): a small channel keeps the charge that each edge leaves on ctl to about 0.6 fC} 1560 3090 0 0 0.2 0.2 {}
T {first-stage reset} 0 3560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3700 0 0 {name=MRN l=0.3u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3670 0 1 {name=l400 lab=o1p}
C {lab_pin.sym} -20 3700 0 0 {name=l401 lab=ph1}
C {lab_pin.sym} 20 3730 0 1 {name=l402 lab=o1n}
C {lab_pin.sym} 20 3700 0 1 {name=l403 lab=vss}
T {Shorts the first-stage outputs in ph1, so the Miller capacitors drop the last residue and every amplify starts from a balanced output. At 0.58 V and -40 C a 0.13 um NMOS is nearly off, and L = 0.3 um conducts 17 uS per um of width, so 5/0.3 um with the PMOS gives about 6.5 kOhm at ss_cold, the widest that fits the row.} 60 3620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3700 0 0 {name=MRP l=0.2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 3730 0 1 {name=l404 lab=o1p}
C {lab_pin.sym} 480 3700 0 0 {name=l405 lab=ph1b}
C {lab_pin.sym} 520 3670 0 1 {name=l406 lab=o1n}
C {lab_pin.sym} 520 3700 0 1 {name=l407 lab=vdd}
T {5/0.2 um, the length where the PMOS conducts best at mid-rail (14 uS per um at ss_cold)} 560 3620 0 0 0.2 0.2 {}
