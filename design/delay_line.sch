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
C {iopin.sym} -600 -440 0 1 {name=p5 lab=VDDD}
C {iopin.sym} -600 -400 0 1 {name=p6 lab=VSS}
T {each tap is two starved inverters, both edges of each limited by the VBN_DL and VBP_DL mirrors} -300 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1[31:0] l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=PA[31:0]}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=VBP_DL}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=VDDD}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDDD}
T {10x the 2u/0.5u reference, 100 uA; two fingers halve the drain on PA} 60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP2[31:0] l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l5 lab=A[31:0]}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=B[30:0],IN}
C {lab_pin.sym} 20 -230 0 1 {name=l7 lab=PA[31:0]}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=VDDD}
T {switch at the output keeps the bias gate off the swinging node; wide enough not to limit at ss} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN2[31:0] l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=A[31:0]}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=B[30:0],IN}
C {lab_pin.sym} 20 -70 0 1 {name=l11 lab=NA[31:0]}
C {lab_pin.sym} 20 -100 0 1 {name=l12 lab=VSS}
T {switch, half the PMOS width} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1[31:0] l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l13 lab=NA[31:0]}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=VBN_DL}
C {lab_pin.sym} 20 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l16 lab=VSS}
T {10x the 1u/0.5u reference, 100 uA} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MP3[31:0] l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 180 0 1 {name=l17 lab=PB[31:0]}
C {lab_pin.sym} -20 150 0 0 {name=l18 lab=VBP_DL}
C {lab_pin.sym} 20 120 0 1 {name=l19 lab=VDDD}
C {lab_pin.sym} 20 150 0 1 {name=l20 lab=VDDD}
T {as MP1} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MP4[31:0] l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 280 0 1 {name=l21 lab=B[31:0]}
C {lab_pin.sym} -20 250 0 0 {name=l22 lab=A[31:0]}
C {lab_pin.sym} 20 220 0 1 {name=l23 lab=PB[31:0]}
C {lab_pin.sym} 20 250 0 1 {name=l24 lab=VDDD}
T {as MP2} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=MN4[31:0] l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=l25 lab=B[31:0]}
C {lab_pin.sym} -20 350 0 0 {name=l26 lab=A[31:0]}
C {lab_pin.sym} 20 380 0 1 {name=l27 lab=NB[31:0]}
C {lab_pin.sym} 20 350 0 1 {name=l28 lab=VSS}
T {as MN2} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MN3[31:0] l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l29 lab=NB[31:0]}
C {lab_pin.sym} -20 450 0 0 {name=l30 lab=VBN_DL}
C {lab_pin.sym} 20 480 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 450 0 1 {name=l32 lab=VSS}
T {as MN1} 60 440 0 0 0.2 0.2 {}
T {tap buffer: keeps the tap wire and the mux off the chain nodes} -300 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 650 0 0 {name=MP5[31:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 680 0 1 {name=l33 lab=C[31:0]}
C {lab_pin.sym} -20 650 0 0 {name=l34 lab=B[31:0]}
C {lab_pin.sym} 20 620 0 1 {name=l35 lab=VDDD}
C {lab_pin.sym} 20 650 0 1 {name=l36 lab=VDDD}
T {small input load on the chain node} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MN5[31:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l37 lab=C[31:0]}
C {lab_pin.sym} -20 750 0 0 {name=l38 lab=B[31:0]}
C {lab_pin.sym} 20 780 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 20 750 0 1 {name=l40 lab=VSS}
T {half MP5, light load on the chain} 60 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 850 0 0 {name=MP6[31:0] l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 880 0 1 {name=l41 lab=TAP[31:0]}
C {lab_pin.sym} -20 850 0 0 {name=l42 lab=C[31:0]}
C {lab_pin.sym} 20 820 0 1 {name=l43 lab=VDDD}
C {lab_pin.sym} 20 850 0 1 {name=l44 lab=VDDD}
T {drives the tap wire and one mux input} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 950 0 0 {name=MN6[31:0] l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 920 0 1 {name=l45 lab=TAP[31:0]}
C {lab_pin.sym} -20 950 0 0 {name=l46 lab=C[31:0]}
C {lab_pin.sym} 20 980 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 950 0 1 {name=l48 lab=VSS}
T {half MP6} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1100 0 0 {name=C1[31:0] model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 1070 0 1 {name=l49 lab=TAP[31:0]}
C {lab_pin.sym} 0 1130 0 1 {name=l50 lab=VSS}
T {tap wire to the mux, about 20 um} 60 1090 0 0 0.2 0.2 {}
T {dummy stage: B[31] sees the same load as every other chain node} -300 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MP7 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l51 lab=PD}
C {lab_pin.sym} -20 1300 0 0 {name=l52 lab=VBP_DL}
C {lab_pin.sym} 20 1270 0 1 {name=l53 lab=VDDD}
C {lab_pin.sym} 20 1300 0 1 {name=l54 lab=VDDD}
T {dummy stage: tap 31 sees the same load as the others} 60 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MP8 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l55 lab=AD}
C {lab_pin.sym} -20 1400 0 0 {name=l56 lab=B[31]}
C {lab_pin.sym} 20 1370 0 1 {name=l57 lab=PD}
C {lab_pin.sym} 20 1400 0 1 {name=l58 lab=VDDD}
T {as MP2} 60 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MN8 l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l59 lab=AD}
C {lab_pin.sym} -20 1500 0 0 {name=l60 lab=B[31]}
C {lab_pin.sym} 20 1530 0 1 {name=l61 lab=ND}
C {lab_pin.sym} 20 1500 0 1 {name=l62 lab=VSS}
T {as MN2} 60 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MN7 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l63 lab=ND}
C {lab_pin.sym} -20 1600 0 0 {name=l64 lab=VBN_DL}
C {lab_pin.sym} 20 1630 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l66 lab=VSS}
T {as MN1} 60 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=MP9 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l67 lab=PE}
C {lab_pin.sym} -20 1700 0 0 {name=l68 lab=VBP_DL}
C {lab_pin.sym} 20 1670 0 1 {name=l69 lab=VDDD}
C {lab_pin.sym} 20 1700 0 1 {name=l70 lab=VDDD}
T {as MP3} 60 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MP10 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l71 lab=BD}
C {lab_pin.sym} -20 1800 0 0 {name=l72 lab=AD}
C {lab_pin.sym} 20 1770 0 1 {name=l73 lab=PE}
C {lab_pin.sym} 20 1800 0 1 {name=l74 lab=VDDD}
T {as MP4} 60 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=MN10 l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 1 {name=l75 lab=BD}
C {lab_pin.sym} -20 1900 0 0 {name=l76 lab=AD}
C {lab_pin.sym} 20 1930 0 1 {name=l77 lab=NE}
C {lab_pin.sym} 20 1900 0 1 {name=l78 lab=VSS}
T {as MN4} 60 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MN9 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l79 lab=NE}
C {lab_pin.sym} -20 2000 0 0 {name=l80 lab=VBN_DL}
C {lab_pin.sym} 20 2030 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 20 2000 0 1 {name=l82 lab=VSS}
T {as MN3} 60 1990 0 0 0.2 0.2 {}
