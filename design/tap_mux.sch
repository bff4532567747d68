v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {32:1 tap mux} -600 -700 0 0 0.4 0.4 {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=TAP[31:0]}
C {ipin.sym} -600 -560 0 0 {name=p2 lab=SEL[4:0]}
C {opin.sym} -600 -520 0 0 {name=p3 lab=OUT}
C {iopin.sym} -600 -480 0 1 {name=p4 lab=VDDL}
C {iopin.sym} -600 -440 0 1 {name=p5 lab=VSS}
T {every path: input inverter, then five levels of transmission-gate 2:1 and inverter} -300 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1[31:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=Y[31:0]}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=TAP[31:0]}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=VDDL}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDDL}
T {input inverter: the same gate load on every tap, whatever SEL is} 60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MN1[31:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=Y[31:0]}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=TAP[31:0]}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=VSS}
T {half MP1} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -50 0 0 {name=MP2[4:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -20 0 1 {name=l9 lab=SB[4:0]}
C {lab_pin.sym} -20 -50 0 0 {name=l10 lab=SEL[4:0]}
C {lab_pin.sym} 20 -80 0 1 {name=l11 lab=VDDL}
C {lab_pin.sym} 20 -50 0 1 {name=l12 lab=VDDL}
T {select complements; SEL is static while edges pass} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MN2[4:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l13 lab=SB[4:0]}
C {lab_pin.sym} -20 50 0 0 {name=l14 lab=SEL[4:0]}
C {lab_pin.sym} 20 80 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l16 lab=VSS}
T {half MP2} 60 40 0 0 0.2 0.2 {}
T {level 0: SEL[0] picks the odd input} -300 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN10[15:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=X0[15:0]}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=SB[0]}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=Y[30],Y[28],Y[26],Y[24],Y[22],Y[20],Y[18],Y[16],Y[14],Y[12],Y[10],Y[8],Y[6],Y[4],Y[2],Y[0]}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
T {transmission gates near minimum: they drive one inverter} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP10[15:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l21 lab=X0[15:0]}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=SEL[0]}
C {lab_pin.sym} 20 270 0 1 {name=l23 lab=Y[30],Y[28],Y[26],Y[24],Y[22],Y[20],Y[18],Y[16],Y[14],Y[12],Y[10],Y[8],Y[6],Y[4],Y[2],Y[0]}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=VDDL}
T {PMOS half of the gate, twice the NMOS} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN11[15:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l25 lab=X0[15:0]}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=SEL[0]}
C {lab_pin.sym} 20 430 0 1 {name=l27 lab=Y[31],Y[29],Y[27],Y[25],Y[23],Y[21],Y[19],Y[17],Y[15],Y[13],Y[11],Y[9],Y[7],Y[5],Y[3],Y[1]}
C {lab_pin.sym} 20 400 0 1 {name=l28 lab=VSS}
T {odd input, as the even one} 60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MP11[15:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l29 lab=X0[15:0]}
C {lab_pin.sym} -20 500 0 0 {name=l30 lab=SB[0]}
C {lab_pin.sym} 20 470 0 1 {name=l31 lab=Y[31],Y[29],Y[27],Y[25],Y[23],Y[21],Y[19],Y[17],Y[15],Y[13],Y[11],Y[9],Y[7],Y[5],Y[3],Y[1]}
C {lab_pin.sym} 20 500 0 1 {name=l32 lab=VDDL}
T {odd input, as the even one} 60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP12[15:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l33 lab=Z0[15:0]}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=X0[15:0]}
C {lab_pin.sym} 20 570 0 1 {name=l35 lab=VDDL}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=VDDL}
T {restoring inverter between levels} 60 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MN12[15:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l37 lab=Z0[15:0]}
C {lab_pin.sym} -20 700 0 0 {name=l38 lab=X0[15:0]}
C {lab_pin.sym} 20 730 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 20 700 0 1 {name=l40 lab=VSS}
T {half the PMOS} 60 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 820 0 0 {name=C1[15:0] model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 790 0 1 {name=l41 lab=Z0[15:0]}
C {lab_pin.sym} 0 850 0 1 {name=l42 lab=VSS}
T {wire to level 1, about 5 um} 60 810 0 0 0.2 0.2 {}
T {level 1: SEL[1] picks the odd input} -300 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN14[7:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l43 lab=X1[7:0]}
C {lab_pin.sym} -20 1000 0 0 {name=l44 lab=SB[1]}
C {lab_pin.sym} 20 1030 0 1 {name=l45 lab=Z0[14],Z0[12],Z0[10],Z0[8],Z0[6],Z0[4],Z0[2],Z0[0]}
C {lab_pin.sym} 20 1000 0 1 {name=l46 lab=VSS}
T {transmission gates near minimum: they drive one inverter} 60 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MP14[7:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l47 lab=X1[7:0]}
C {lab_pin.sym} -20 1100 0 0 {name=l48 lab=SEL[1]}
C {lab_pin.sym} 20 1070 0 1 {name=l49 lab=Z0[14],Z0[12],Z0[10],Z0[8],Z0[6],Z0[4],Z0[2],Z0[0]}
C {lab_pin.sym} 20 1100 0 1 {name=l50 lab=VDDL}
T {PMOS half of the gate, twice the NMOS} 60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN15[7:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l51 lab=X1[7:0]}
C {lab_pin.sym} -20 1200 0 0 {name=l52 lab=SEL[1]}
C {lab_pin.sym} 20 1230 0 1 {name=l53 lab=Z0[15],Z0[13],Z0[11],Z0[9],Z0[7],Z0[5],Z0[3],Z0[1]}
C {lab_pin.sym} 20 1200 0 1 {name=l54 lab=VSS}
T {odd input, as the even one} 60 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MP15[7:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l55 lab=X1[7:0]}
C {lab_pin.sym} -20 1300 0 0 {name=l56 lab=SB[1]}
C {lab_pin.sym} 20 1270 0 1 {name=l57 lab=Z0[15],Z0[13],Z0[11],Z0[9],Z0[7],Z0[5],Z0[3],Z0[1]}
C {lab_pin.sym} 20 1300 0 1 {name=l58 lab=VDDL}
T {odd input, as the even one} 60 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MP16[7:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l59 lab=Z1[7:0]}
C {lab_pin.sym} -20 1400 0 0 {name=l60 lab=X1[7:0]}
C {lab_pin.sym} 20 1370 0 1 {name=l61 lab=VDDL}
C {lab_pin.sym} 20 1400 0 1 {name=l62 lab=VDDL}
T {restoring inverter between levels} 60 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MN16[7:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l63 lab=Z1[7:0]}
C {lab_pin.sym} -20 1500 0 0 {name=l64 lab=X1[7:0]}
C {lab_pin.sym} 20 1530 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 20 1500 0 1 {name=l66 lab=VSS}
T {half the PMOS} 60 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1620 0 0 {name=C2[7:0] model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1590 0 1 {name=l67 lab=Z1[7:0]}
C {lab_pin.sym} 0 1650 0 1 {name=l68 lab=VSS}
T {wire to level 2, about 10 um} 60 1610 0 0 0.2 0.2 {}
T {level 2: SEL[2] picks the odd input} -300 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MN18[3:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l69 lab=X2[3:0]}
C {lab_pin.sym} -20 1800 0 0 {name=l70 lab=SB[2]}
C {lab_pin.sym} 20 1830 0 1 {name=l71 lab=Z1[6],Z1[4],Z1[2],Z1[0]}
C {lab_pin.sym} 20 1800 0 1 {name=l72 lab=VSS}
T {transmission gates near minimum: they drive one inverter} 60 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=MP18[3:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1930 0 1 {name=l73 lab=X2[3:0]}
C {lab_pin.sym} -20 1900 0 0 {name=l74 lab=SEL[2]}
C {lab_pin.sym} 20 1870 0 1 {name=l75 lab=Z1[6],Z1[4],Z1[2],Z1[0]}
C {lab_pin.sym} 20 1900 0 1 {name=l76 lab=VDDL}
T {PMOS half of the gate, twice the NMOS} 60 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MN19[3:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l77 lab=X2[3:0]}
C {lab_pin.sym} -20 2000 0 0 {name=l78 lab=SEL[2]}
C {lab_pin.sym} 20 2030 0 1 {name=l79 lab=Z1[7],Z1[5],Z1[3],Z1[1]}
C {lab_pin.sym} 20 2000 0 1 {name=l80 lab=VSS}
T {odd input, as the even one} 60 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MP19[3:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l81 lab=X2[3:0]}
C {lab_pin.sym} -20 2100 0 0 {name=l82 lab=SB[2]}
C {lab_pin.sym} 20 2070 0 1 {name=l83 lab=Z1[7],Z1[5],Z1[3],Z1[1]}
C {lab_pin.sym} 20 2100 0 1 {name=l84 lab=VDDL}
T {odd input, as the even one} 60 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MP20[3:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2230 0 1 {name=l85 lab=Z2[3:0]}
C {lab_pin.sym} -20 2200 0 0 {name=l86 lab=X2[3:0]}
C {lab_pin.sym} 20 2170 0 1 {name=l87 lab=VDDL}
C {lab_pin.sym} 20 2200 0 1 {name=l88 lab=VDDL}
T {restoring inverter between levels} 60 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2300 0 0 {name=MN20[3:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2270 0 1 {name=l89 lab=Z2[3:0]}
C {lab_pin.sym} -20 2300 0 0 {name=l90 lab=X2[3:0]}
C {lab_pin.sym} 20 2330 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 20 2300 0 1 {name=l92 lab=VSS}
T {half the PMOS} 60 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2420 0 0 {name=C3[3:0] model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 2390 0 1 {name=l93 lab=Z2[3:0]}
C {lab_pin.sym} 0 2450 0 1 {name=l94 lab=VSS}
T {wire to level 3, about 20 um} 60 2410 0 0 0.2 0.2 {}
T {level 3: SEL[3] picks the odd input} -300 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MN22[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l95 lab=X3[1:0]}
C {lab_pin.sym} -20 2600 0 0 {name=l96 lab=SB[3]}
C {lab_pin.sym} 20 2630 0 1 {name=l97 lab=Z2[2],Z2[0]}
C {lab_pin.sym} 20 2600 0 1 {name=l98 lab=VSS}
T {transmission gates near minimum: they drive one inverter} 60 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=MP22[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2730 0 1 {name=l99 lab=X3[1:0]}
C {lab_pin.sym} -20 2700 0 0 {name=l100 lab=SEL[3]}
C {lab_pin.sym} 20 2670 0 1 {name=l101 lab=Z2[2],Z2[0]}
C {lab_pin.sym} 20 2700 0 1 {name=l102 lab=VDDL}
T {PMOS half of the gate, twice the NMOS} 60 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MN23[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l103 lab=X3[1:0]}
C {lab_pin.sym} -20 2800 0 0 {name=l104 lab=SEL[3]}
C {lab_pin.sym} 20 2830 0 1 {name=l105 lab=Z2[3],Z2[1]}
C {lab_pin.sym} 20 2800 0 1 {name=l106 lab=VSS}
T {odd input, as the even one} 60 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2900 0 0 {name=MP23[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2930 0 1 {name=l107 lab=X3[1:0]}
C {lab_pin.sym} -20 2900 0 0 {name=l108 lab=SB[3]}
C {lab_pin.sym} 20 2870 0 1 {name=l109 lab=Z2[3],Z2[1]}
C {lab_pin.sym} 20 2900 0 1 {name=l110 lab=VDDL}
T {odd input, as the even one} 60 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MP24[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3030 0 1 {name=l111 lab=Z3[1:0]}
C {lab_pin.sym} -20 3000 0 0 {name=l112 lab=X3[1:0]}
C {lab_pin.sym} 20 2970 0 1 {name=l113 lab=VDDL}
C {lab_pin.sym} 20 3000 0 1 {name=l114 lab=VDDL}
T {restoring inverter between levels} 60 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3100 0 0 {name=MN24[1:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3070 0 1 {name=l115 lab=Z3[1:0]}
C {lab_pin.sym} -20 3100 0 0 {name=l116 lab=X3[1:0]}
C {lab_pin.sym} 20 3130 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 20 3100 0 1 {name=l118 lab=VSS}
T {half the PMOS} 60 3090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3220 0 0 {name=C4[1:0] model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 0 3190 0 1 {name=l119 lab=Z3[1:0]}
C {lab_pin.sym} 0 3250 0 1 {name=l120 lab=VSS}
T {wire to level 4, about 40 um} 60 3210 0 0 0.2 0.2 {}
T {level 4: SEL[4] picks the odd input} -300 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3400 0 0 {name=MN26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3370 0 1 {name=l121 lab=X4}
C {lab_pin.sym} -20 3400 0 0 {name=l122 lab=SB[4]}
C {lab_pin.sym} 20 3430 0 1 {name=l123 lab=Z3[0]}
C {lab_pin.sym} 20 3400 0 1 {name=l124 lab=VSS}
T {transmission gates near minimum: they drive one inverter} 60 3390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3500 0 0 {name=MP26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3530 0 1 {name=l125 lab=X4}
C {lab_pin.sym} -20 3500 0 0 {name=l126 lab=SEL[4]}
C {lab_pin.sym} 20 3470 0 1 {name=l127 lab=Z3[0]}
C {lab_pin.sym} 20 3500 0 1 {name=l128 lab=VDDL}
T {PMOS half of the gate, twice the NMOS} 60 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=MN27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l129 lab=X4}
C {lab_pin.sym} -20 3600 0 0 {name=l130 lab=SEL[4]}
C {lab_pin.sym} 20 3630 0 1 {name=l131 lab=Z3[1]}
C {lab_pin.sym} 20 3600 0 1 {name=l132 lab=VSS}
T {odd input, as the even one} 60 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3700 0 0 {name=MP27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3730 0 1 {name=l133 lab=X4}
C {lab_pin.sym} -20 3700 0 0 {name=l134 lab=SB[4]}
C {lab_pin.sym} 20 3670 0 1 {name=l135 lab=Z3[1]}
C {lab_pin.sym} 20 3700 0 1 {name=l136 lab=VDDL}
T {odd input, as the even one} 60 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3800 0 0 {name=MP30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3830 0 1 {name=l137 lab=OUT}
C {lab_pin.sym} -20 3800 0 0 {name=l138 lab=X4}
C {lab_pin.sym} 20 3770 0 1 {name=l139 lab=VDDL}
C {lab_pin.sym} 20 3800 0 1 {name=l140 lab=VDDL}
T {drives the reset driver input and its wire} 60 3790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3900 0 0 {name=MN30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 1 {name=l141 lab=OUT}
C {lab_pin.sym} -20 3900 0 0 {name=l142 lab=X4}
C {lab_pin.sym} 20 3930 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 20 3900 0 1 {name=l144 lab=VSS}
T {half MP30} 60 3890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 4020 0 0 {name=C5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 3990 0 1 {name=l145 lab=OUT}
C {lab_pin.sym} 0 4050 0 1 {name=l146 lab=VSS}
T {wire to the reset driver, about 20 um} 60 4010 0 0 0.2 0.2 {}
