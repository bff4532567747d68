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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MPI l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l1 lab=X[0]}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -530 0 1 {name=l3 lab=VDDL}
C {lab_pin.sym} 20 -500 0 1 {name=l4 lab=VDDL}
T {as MRP, so that stage 0 sees the edge of every other stage} 60 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MNI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l5 lab=X[0]}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 -370 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -400 0 1 {name=l8 lab=VSS}
T {as MRN} 60 -410 0 0 0.2 0.2 {}
T {starved inverter: X rising lets MNS discharge B, X falling lets MPS charge it} -300 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPS[31:0] l=0.35u w=18u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l9 lab=P[31:0]}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=VBP_DL}
C {lab_pin.sym} 20 -230 0 1 {name=l11 lab=VDDL}
C {lab_pin.sym} 20 -200 0 1 {name=l12 lab=VDDL}
T {18 fingers of the 1u/0.35u VBP_DL diode; unit fingers keep the ratio at every corner} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPW[31:0] l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l13 lab=B[31:0]}
C {lab_pin.sym} -20 -100 0 0 {name=l14 lab=X[31:0]}
C {lab_pin.sym} 20 -130 0 1 {name=l15 lab=P[31:0]}
C {lab_pin.sym} 20 -100 0 1 {name=l16 lab=VDDL}
T {twice MNW} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNW[31:0] l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=B[31:0]}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=X[31:0]}
C {lab_pin.sym} 20 30 0 1 {name=l19 lab=N[31:0]}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=VSS}
T {switch: passes 180 uA with little drop once X is up, even at slow_cold} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNS[31:0] l=0.35u w=9u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l21 lab=N[31:0]}
C {lab_pin.sym} -20 100 0 0 {name=l22 lab=VBN_DL}
C {lab_pin.sym} 20 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l24 lab=VSS}
T {18 fingers of the 0.5u/0.35u VBN_DL diode, 180 uA: sets the step with the MRP and MRN gate load} 60 90 0 0 0.2 0.2 {}
T {restoring inverter, whose gates are the stage load} -300 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MRP[31:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 280 0 1 {name=l25 lab=X[32:1]}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=B[31:0]}
C {lab_pin.sym} 20 220 0 1 {name=l27 lab=VDDL}
C {lab_pin.sym} 20 250 0 1 {name=l28 lab=VDDL}
T {strong pull-up: the release edge leaves the stage on this rise, so the next switches turn on fast} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=MRN[31:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=l29 lab=X[32:1]}
C {lab_pin.sym} -20 350 0 0 {name=l30 lab=B[31:0]}
C {lab_pin.sym} 20 380 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 350 0 1 {name=l32 lab=VSS}
T {weak pull-down: only the end of the gate takes this edge} 60 340 0 0 0.2 0.2 {}
T {tap buffer} -300 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MTP[31:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l33 lab=TAP[31:0]}
C {lab_pin.sym} -20 500 0 0 {name=l34 lab=X[32:1]}
C {lab_pin.sym} 20 470 0 1 {name=l35 lab=VDDL}
C {lab_pin.sym} 20 500 0 1 {name=l36 lab=VDDL}
T {light load on the chain; its delay is common to every code} 60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MTN[31:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l37 lab=TAP[31:0]}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=X[32:1]}
C {lab_pin.sym} 20 630 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l40 lab=VSS}
T {half MTP} 60 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 720 0 0 {name=C1[31:0] model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 690 0 1 {name=l41 lab=TAP[31:0]}
C {lab_pin.sym} 0 750 0 1 {name=l42 lab=VSS}
T {tap wire to the mux, about 20 um} 60 710 0 0 0.2 0.2 {}
T {dummy stage: X[32] drives the same switches as every other X} -300 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPS32 l=0.35u w=18u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l43 lab=PD}
C {lab_pin.sym} -20 900 0 0 {name=l44 lab=VBP_DL}
C {lab_pin.sym} 20 870 0 1 {name=l45 lab=VDDL}
C {lab_pin.sym} 20 900 0 1 {name=l46 lab=VDDL}
T {as MPS} 60 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPW32 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l47 lab=BD}
C {lab_pin.sym} -20 1000 0 0 {name=l48 lab=X[32]}
C {lab_pin.sym} 20 970 0 1 {name=l49 lab=PD}
C {lab_pin.sym} 20 1000 0 1 {name=l50 lab=VDDL}
T {as MPW} 60 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MNW32 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l51 lab=BD}
C {lab_pin.sym} -20 1100 0 0 {name=l52 lab=X[32]}
C {lab_pin.sym} 20 1130 0 1 {name=l53 lab=ND}
C {lab_pin.sym} 20 1100 0 1 {name=l54 lab=VSS}
T {as MNW} 60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNS32 l=0.35u w=9u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l55 lab=ND}
C {lab_pin.sym} -20 1200 0 0 {name=l56 lab=VBN_DL}
C {lab_pin.sym} 20 1230 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l58 lab=VSS}
T {as MNS} 60 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MRP32 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l59 lab=XD}
C {lab_pin.sym} -20 1300 0 0 {name=l60 lab=BD}
C {lab_pin.sym} 20 1270 0 1 {name=l61 lab=VDDL}
C {lab_pin.sym} 20 1300 0 1 {name=l62 lab=VDDL}
T {as MRP: BD swings like every B, so its coupling into X[32] matches} 60 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MRN32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l63 lab=XD}
C {lab_pin.sym} -20 1400 0 0 {name=l64 lab=BD}
C {lab_pin.sym} 20 1430 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l66 lab=VSS}
T {as MRN} 60 1390 0 0 0.2 0.2 {}
