v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {fine-skew delay line} -600 -700 0 0 0.4 0.4 {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=IN}
C {opin.sym} -600 -560 0 0 {name=p2 lab=TAP[31:0]}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=VBN_DL}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=VBP_DL}
C {iopin.sym} -600 -440 0 1 {name=p5 lab=VDDL}
C {iopin.sym} -600 -400 0 1 {name=p6 lab=VSS}
T {input inverter} -300 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MPI l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l1 lab=X[0]}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -530 0 1 {name=l3 lab=VDDL}
C {lab_pin.sym} 20 -500 0 1 {name=l4 lab=VDDL}
T {as MRP, so that stage 0 sees the edge of every other stage} 60 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MNI l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l5 lab=X[0]}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 -370 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -400 0 1 {name=l8 lab=VSS}
T {as MRN} 60 -410 0 0 0.2 0.2 {}
T {starved inverter: X rising lets MNS discharge B and CB, X falling lets MPS charge them} -300 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPS[31:0] l=0.5u w=35u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l9 lab=P[31:0]}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=VBP_DL}
C {lab_pin.sym} 20 -230 0 1 {name=l11 lab=VDDL}
C {lab_pin.sym} 20 -200 0 1 {name=l12 lab=VDDL}
T {25 fingers of the 1.4u/0.5u VBP_DL diode, for the gate-end edge} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPW[31:0] l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l13 lab=B[31:0]}
C {lab_pin.sym} -20 -100 0 0 {name=l14 lab=X[31:0]}
C {lab_pin.sym} 20 -130 0 1 {name=l15 lab=P[31:0]}
C {lab_pin.sym} 20 -100 0 1 {name=l16 lab=VDDL}
T {switch for the gate-end edge, near MNW in strength} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNW[31:0] l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=B[31:0]}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=X[31:0]}
C {lab_pin.sym} 20 30 0 1 {name=l19 lab=N[31:0]}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=VSS}
T {switch: a 2 um to 4 um switch held N near 0.15 V at slow_cold and set the current itself} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNS[31:0] l=0.5u w=39.2u ng=56 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l21 lab=N[31:0]}
C {lab_pin.sym} -20 100 0 0 {name=l22 lab=VBN_DL}
C {lab_pin.sym} 20 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l24 lab=VSS}
T {56 fingers of 0.7u/0.5u at about 3.5 uA each, so that the device stays saturated while N sits a few hundred mV up} 60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CB[31:0] model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l25 lab=B[31:0]}
C {lab_pin.sym} 0 230 0 1 {name=l26 lab=VSS}
T {2.35 fF, near the smallest MIM device; the rest of the node is the gates and drains on B} 60 190 0 0 0.2 0.2 {}
T {restoring inverter, trip near half VDDL at every corner} -300 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 350 0 0 {name=MRP[31:0] l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 380 0 1 {name=l27 lab=X[32:1]}
C {lab_pin.sym} -20 350 0 0 {name=l28 lab=B[31:0]}
C {lab_pin.sym} 20 320 0 1 {name=l29 lab=VDDL}
C {lab_pin.sym} 20 350 0 1 {name=l30 lab=VDDL}
T {wide against its load, the next switches and the tap buffer, so that the edge that turns them on is short} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MRN[31:0] l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l31 lab=X[32:1]}
C {lab_pin.sym} -20 450 0 0 {name=l32 lab=B[31:0]}
C {lab_pin.sym} 20 480 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 20 450 0 1 {name=l34 lab=VSS}
T {half MRP: trip at 0.51 to 0.52 of VDDL over the corners} 60 440 0 0 0.2 0.2 {}
T {tap buffer} -300 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MTP[31:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l35 lab=TAP[31:0]}
C {lab_pin.sym} -20 600 0 0 {name=l36 lab=X[32:1]}
C {lab_pin.sym} 20 570 0 1 {name=l37 lab=VDDL}
C {lab_pin.sym} 20 600 0 1 {name=l38 lab=VDDL}
T {light load on the chain; its delay is common to every code} 60 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MTN[31:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l39 lab=TAP[31:0]}
C {lab_pin.sym} -20 700 0 0 {name=l40 lab=X[32:1]}
C {lab_pin.sym} 20 730 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 20 700 0 1 {name=l42 lab=VSS}
T {half MTP} 60 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 820 0 0 {name=C1[31:0] model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 790 0 1 {name=l43 lab=TAP[31:0]}
C {lab_pin.sym} 0 850 0 1 {name=l44 lab=VSS}
T {tap wire to the mux, about 20 um} 60 810 0 0 0.2 0.2 {}
T {dummy stage: X[32] drives the same switches as every other X} -300 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPS32 l=0.5u w=35u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l45 lab=PD}
C {lab_pin.sym} -20 1000 0 0 {name=l46 lab=VBP_DL}
C {lab_pin.sym} 20 970 0 1 {name=l47 lab=VDDL}
C {lab_pin.sym} 20 1000 0 1 {name=l48 lab=VDDL}
T {as MPS} 60 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MPW32 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l49 lab=BD}
C {lab_pin.sym} -20 1100 0 0 {name=l50 lab=X[32]}
C {lab_pin.sym} 20 1070 0 1 {name=l51 lab=PD}
C {lab_pin.sym} 20 1100 0 1 {name=l52 lab=VDDL}
T {as MPW} 60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNW32 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l53 lab=BD}
C {lab_pin.sym} -20 1200 0 0 {name=l54 lab=X[32]}
C {lab_pin.sym} 20 1230 0 1 {name=l55 lab=ND}
C {lab_pin.sym} 20 1200 0 1 {name=l56 lab=VSS}
T {as MNW} 60 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MNS32 l=0.5u w=39.2u ng=56 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l57 lab=ND}
C {lab_pin.sym} -20 1300 0 0 {name=l58 lab=VBN_DL}
C {lab_pin.sym} 20 1330 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 20 1300 0 1 {name=l60 lab=VSS}
T {as MNS} 60 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=CB32 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 1 {name=l61 lab=BD}
C {lab_pin.sym} 0 1430 0 1 {name=l62 lab=VSS}
T {as CB} 60 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MRP32 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l63 lab=XD}
C {lab_pin.sym} -20 1500 0 0 {name=l64 lab=BD}
C {lab_pin.sym} 20 1470 0 1 {name=l65 lab=VDDL}
C {lab_pin.sym} 20 1500 0 1 {name=l66 lab=VDDL}
T {as MRP: BD swings like every B, so its coupling into X[32] matches} 60 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MRN32 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l67 lab=XD}
C {lab_pin.sym} -20 1600 0 0 {name=l68 lab=BD}
C {lab_pin.sym} 20 1630 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l70 lab=VSS}
T {as MRN} 60 1590 0 0 0.2 0.2 {}
