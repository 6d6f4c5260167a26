v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Non-overlapping phase generator} 0 -300 0 0 0.5 0.5 {}
C {iopin.sym} -400 -250 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -230 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -210 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -190 0 0 {name=p4 lab=ph1}
C {opin.sym} -400 -170 0 0 {name=p5 lab=ph1b}
C {opin.sym} -400 -150 0 0 {name=p6 lab=ph1e}
C {opin.sym} -400 -130 0 0 {name=p7 lab=ph1eb}
C {opin.sym} -400 -110 0 0 {name=p8 lab=ph2}
C {opin.sym} -400 -90 0 0 {name=p9 lab=ph2b}
C {opin.sym} -400 -70 0 0 {name=p10 lab=strobe}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 40 0 0 1 {name=l2 lab=clkb}
T {clock input, one small gate on the bench line} 60 -50 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 320 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 280 0 0 0 {name=l3 lab=clkb}
C {lab_pin.sym} 360 0 0 1 {name=l4 lab=clkd}
T {true clock matched to clkb} 380 -50 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 640 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 580 -20 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} 580 20 0 0 {name=l6 lab=hold2}
C {lab_pin.sym} 700 0 0 1 {name=l7 lab=p1raw}
T {ph1 waits for ph2b to rise, the later edge of the pair} 700 -50 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 960 0 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 900 -20 0 0 {name=l8 lab=clkd}
C {lab_pin.sym} 900 20 0 0 {name=l9 lab=hold1}
C {lab_pin.sym} 1020 0 0 1 {name=l10 lab=p2raw}
T {ph2 waits for ph1b to rise} 1020 -50 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1280 0 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1240 0 0 0 {name=l11 lab=p1raw}
C {lab_pin.sym} 1320 0 0 1 {name=l12 lab=ph1e_n}
T {early branch, taper 1:4:8} 1340 -50 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1600 0 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 0 0 0 {name=l13 lab=ph1e_n}
C {lab_pin.sym} 1640 0 0 1 {name=l14 lab=ph1e}
T {drives the top-plate switches} 1660 -50 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 0 220 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 220 0 0 {name=l15 lab=ph1e}
C {lab_pin.sym} 40 220 0 1 {name=l16 lab=ph1eb}
T {complement for the top-plate PMOS} 60 170 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 320 220 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 280 220 0 0 {name=l17 lab=ph1e}
C {lab_pin.sym} 360 220 0 1 {name=l18 lab=strobe}
T {strobe of six latches, own driver} 380 170 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 640 220 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 600 220 0 0 {name=l19 lab=p1raw}
C {lab_pin.sym} 680 220 0 1 {name=l20 lab=p1late}
T {sets the fall of ph1 after ph1e} 700 170 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 960 220 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 900 200 0 0 {name=l21 lab=p1late}
C {lab_pin.sym} 900 240 0 0 {name=l51 lab=p1raw}
C {lab_pin.sym} 1020 220 0 1 {name=l22 lab=ph1_n}
T {ph1 rises with ph1e and falls after it} 1020 170 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1280 220 0 0 {name=x11 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1240 220 0 0 {name=l23 lab=ph1_n}
C {lab_pin.sym} 1320 220 0 1 {name=l24 lab=ph1}
T {drives bootstrap, CMFB and comparator inputs} 1340 170 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1600 220 0 0 {name=x12 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 220 0 0 {name=l25 lab=ph1}
C {lab_pin.sym} 1640 220 0 1 {name=l26 lab=ph1b}
T {complement of ph1} 1660 170 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 440 0 0 {name=x13 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 440 0 0 {name=l27 lab=ph1b}
C {lab_pin.sym} 40 440 0 1 {name=l28 lab=hold1}
T {non-overlap after ph1: sd3 for its long-channel stages, whose delay spreads least over the corners} 60 390 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 880 0 0 {name=x15 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 880 0 0 {name=l49 lab=ph2b}
C {lab_pin.sym} 40 880 0 1 {name=l50 lab=hold2}
T {non-overlap after ph2} 60 830 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 320 440 0 0 {name=x14 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 280 440 0 0 {name=l29 lab=p2raw}
C {lab_pin.sym} 360 440 0 1 {name=l30 lab=ph2_n}
T {ph2 taper} 380 390 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 640 440 0 0 {name=x16 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 600 440 0 0 {name=l31 lab=ph2_n}
C {lab_pin.sym} 680 440 0 1 {name=l32 lab=ph2}
T {drives DAC gating and comparator resets} 700 390 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 960 440 0 0 {name=x17 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 920 440 0 0 {name=l33 lab=ph2}
C {lab_pin.sym} 1000 440 0 1 {name=l34 lab=ph2b}
T {complement of ph2} 1020 390 0 0 0.15 0.15 {}
C {capa.sym} 1280 440 0 0 {name=Cw_ph1 m=1 value=40f}
C {lab_pin.sym} 1280 410 0 1 {name=l35 lab=ph1}
C {lab_pin.sym} 1280 470 0 1 {name=l36 lab=vss}
C {capa.sym} 1600 440 0 0 {name=Cw_ph1b m=1 value=40f}
C {lab_pin.sym} 1600 410 0 1 {name=l37 lab=ph1b}
C {lab_pin.sym} 1600 470 0 1 {name=l38 lab=vss}
C {capa.sym} 0 660 0 0 {name=Cw_ph1e m=1 value=30f}
C {lab_pin.sym} 0 630 0 1 {name=l39 lab=ph1e}
C {lab_pin.sym} 0 690 0 1 {name=l40 lab=vss}
C {capa.sym} 320 660 0 0 {name=Cw_ph1eb m=1 value=30f}
C {lab_pin.sym} 320 630 0 1 {name=l41 lab=ph1eb}
C {lab_pin.sym} 320 690 0 1 {name=l42 lab=vss}
C {capa.sym} 640 660 0 0 {name=Cw_ph2 m=1 value=40f}
C {lab_pin.sym} 640 630 0 1 {name=l43 lab=ph2}
C {lab_pin.sym} 640 690 0 1 {name=l44 lab=vss}
C {capa.sym} 960 660 0 0 {name=Cw_ph2b m=1 value=40f}
C {lab_pin.sym} 960 630 0 1 {name=l45 lab=ph2b}
C {lab_pin.sym} 960 690 0 1 {name=l46 lab=vss}
C {capa.sym} 1280 660 0 0 {name=Cw_strobe m=1 value=30f}
C {lab_pin.sym} 1280 630 0 1 {name=l47 lab=strobe}
C {lab_pin.sym} 1280 690 0 1 {name=l48 lab=vss}
T {wire load estimate: each phase line is routed to every block of the stage, 150 to 250 um of Metal2 and Metal3} 0 1300 0 0 0.2 0.2 {}
