v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MDAC capacitor array} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=top_p}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=top_n}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=bot_p0}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=bot_p1}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=bot_p2}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=bot_p3}
C {iopin.sym} -300 -80 0 0 {name=p7 lab=bot_n0}
C {iopin.sym} -300 -60 0 0 {name=p8 lab=bot_n1}
C {iopin.sym} -300 -40 0 0 {name=p9 lab=bot_n2}
C {iopin.sym} -300 -20 0 0 {name=p10 lab=bot_n3}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cp0 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l0 lab=top_p}
C {lab_pin.sym} 0 30 0 1 {name=l1 lab=bot_p0}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=Cp1 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l2 lab=top_p}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=bot_p1}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=Cp2 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l4 lab=top_p}
C {lab_pin.sym} 240 30 0 1 {name=l5 lab=bot_p2}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=Cp3 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l6 lab=top_p}
C {lab_pin.sym} 360 30 0 1 {name=l7 lab=bot_p3}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=Cn0 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l8 lab=top_n}
C {lab_pin.sym} 0 230 0 1 {name=l9 lab=bot_n0}
C {sg13g2_pr/cap_cmim.sym} 120 200 0 0 {name=Cn1 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l10 lab=top_n}
C {lab_pin.sym} 120 230 0 1 {name=l11 lab=bot_n1}
C {sg13g2_pr/cap_cmim.sym} 240 200 0 0 {name=Cn2 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 170 0 1 {name=l12 lab=top_n}
C {lab_pin.sym} 240 230 0 1 {name=l13 lab=bot_n2}
C {sg13g2_pr/cap_cmim.sym} 360 200 0 0 {name=Cn3 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 170 0 1 {name=l14 lab=top_n}
C {lab_pin.sym} 360 230 0 1 {name=l15 lab=bot_n3}
T {8.2 um square cap_cmim: 100 fF units, so 0.4 pF sampled a side and 0.14 mV rms of kT/C at the input} 0 -120 0 0 0.2 0.2 {}
T {one instance a unit, so each unit draws its own mismatch} 0 -100 0 0 0.2 0.2 {}
