v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {gated front end} -400 -420 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=PD}
C {iopin.sym} -400 -260 0 1 {name=p2 lab=INT}
C {iopin.sym} -400 -220 0 1 {name=p3 lab=VRST}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=RST_G}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=ISO_G}
C {iopin.sym} -400 -100 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=PD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=RST_G}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=VRST}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VSS}
T {reset switch: 1 mA of laser current leaves PD 0.1 V above VRST at ss, 0 C, 1.08 V} 60 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=PD}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=ISO_G}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=INT}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
T {isolate switch: a fifth of the reset width keeps its charge small, and INT's reset still settles in nine time constants within 25 cycles} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l9 lab=INT}
C {lab_pin.sym} 0 230 0 1 {name=l10 lab=VSS}
T {C_INT 2 pF: with C_pd it sets the kT/C and the 200 mV full scale} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=10 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l11 lab=VRST}
C {lab_pin.sym} 0 430 0 1 {name=l12 lab=VSS}
T {VRST decoupling 20 pF: the rail recovers in 0.1 ns behind 5 ohm} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C3 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l13 lab=PD}
C {lab_pin.sym} 0 630 0 1 {name=l14 lab=VSS}
T {PD wire across the macro} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=C4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l15 lab=INT}
C {lab_pin.sym} 0 830 0 1 {name=l16 lab=VSS}
T {INT wire to the amplifier} 60 780 0 0 0.2 0.2 {}
