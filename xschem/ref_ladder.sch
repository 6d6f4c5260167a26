v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference ladder} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -300 -150 0 0 {name=p1 lab=lrefp}
C {iopin.sym} -300 -130 0 0 {name=p2 lab=lrefn}
C {iopin.sym} -300 -110 0 0 {name=p3 lab=vss}
C {opin.sym} -300 -90 0 0 {name=p4 lab=r3}
C {opin.sym} -300 -70 0 0 {name=p5 lab=r5}
C {opin.sym} -300 -50 0 0 {name=p6 lab=r7}
C {opin.sym} -300 -30 0 0 {name=p7 lab=r9}
C {opin.sym} -300 -10 0 0 {name=p8 lab=r11}
C {opin.sym} -300 10 0 0 {name=p9 lab=r13}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=r1}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=lrefn}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=R2 w=2e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -30 0 1 {name=l3 lab=r2}
C {lab_pin.sym} 100 30 0 1 {name=l4 lab=r1}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R3 w=2e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l5 lab=r3}
C {lab_pin.sym} 200 30 0 1 {name=l6 lab=r2}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R4 w=2e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l7 lab=r4}
C {lab_pin.sym} 300 30 0 1 {name=l8 lab=r3}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R5 w=2e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l9 lab=r5}
C {lab_pin.sym} 400 30 0 1 {name=l10 lab=r4}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R6 w=2e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 1 {name=l11 lab=r6}
C {lab_pin.sym} 500 30 0 1 {name=l12 lab=r5}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R7 w=2e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l13 lab=r7}
C {lab_pin.sym} 600 30 0 1 {name=l14 lab=r6}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=R8 w=2e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 1 {name=l15 lab=r8}
C {lab_pin.sym} 700 30 0 1 {name=l16 lab=r7}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R9 w=2e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l17 lab=r9}
C {lab_pin.sym} 800 30 0 1 {name=l18 lab=r8}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R10 w=2e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 1 {name=l19 lab=r10}
C {lab_pin.sym} 900 30 0 1 {name=l20 lab=r9}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R11 w=2e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l21 lab=r11}
C {lab_pin.sym} 1000 30 0 1 {name=l22 lab=r10}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=R12 w=2e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -30 0 1 {name=l23 lab=r12}
C {lab_pin.sym} 1100 30 0 1 {name=l24 lab=r11}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R13 w=2e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l25 lab=r13}
C {lab_pin.sym} 1200 30 0 1 {name=l26 lab=r12}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=R14 w=2e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l27 lab=r14}
C {lab_pin.sym} 1300 30 0 1 {name=l28 lab=r13}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R15 w=2e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l29 lab=r15}
C {lab_pin.sym} 1400 30 0 1 {name=l30 lab=r14}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R16 w=2e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l31 lab=lrefp}
C {lab_pin.sym} 1500 30 0 1 {name=l32 lab=r15}
T {2/2.4 um rppd: 312 ohm a segment, 5 kohm in all, so 100 uA from a 0.5 V span and 0.3 mV of} 0 80 0 0 0.2 0.2 {}
T {tap settling into two comparator inputs of about 20 fF each in well under 1 ns; 2 um wide for matching} 0 100 0 0 0.2 0.2 {}
