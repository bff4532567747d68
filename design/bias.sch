v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias distribution} -400 -460 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 1 {name=p1 lab=IREF}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=PWRDN}
C {opin.sym} -400 -320 0 0 {name=p3 lab=VBN}
C {opin.sym} -400 -280 0 0 {name=p4 lab=VBP}
C {opin.sym} -400 -240 0 0 {name=p5 lab=VCASN}
C {opin.sym} -400 -200 0 0 {name=p6 lab=VCASP}
C {opin.sym} -400 -160 0 0 {name=p7 lab=VBN_DL}
C {opin.sym} -400 -120 0 0 {name=p8 lab=VBP_DL}
C {opin.sym} -400 -80 0 0 {name=p9 lab=VB_DRV}
C {iopin.sym} -400 -40 0 1 {name=p10 lab=VDDA}
C {iopin.sym} -400 0 0 1 {name=p11 lab=VDDD}
C {iopin.sym} -400 40 0 1 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSI l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pda_b}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VBN}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {opens the IREF path in power-down; its drop stays outside the VBN diode} 60 -40 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MRN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=VBN}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {VBN reference, 10 uA from IREF} 60 160 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=VBN}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=PWRDN}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
T {park switch, minimum: leakage only} 60 360 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MDN l=5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VSS}
T {line decoupling 0.3 pF} 60 560 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MFP l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=VBP}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VSS}
T {10 uA} 60 760 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MRP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l21 lab=VBP}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 20 970 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=VDDA}
T {VBP reference} 60 960 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l25 lab=VBP}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=pda_b}
C {lab_pin.sym} 20 1170 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=VDDA}
T {park switch, minimum: leakage only} 60 1160 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MDP l=5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} -20 1400 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 20 1370 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 20 1400 0 1 {name=l32 lab=VDDA}
T {line decoupling} 60 1360 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MFCN l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l33 lab=VCASN}
C {lab_pin.sym} -20 1600 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 20 1570 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 20 1600 0 1 {name=l36 lab=VDDA}
T {10 uA} 60 1560 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MRCN l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l37 lab=VCASN}
C {lab_pin.sym} -20 1800 0 0 {name=l38 lab=VCASN}
C {lab_pin.sym} 20 1830 0 1 {name=l39 lab=rn}
C {lab_pin.sym} 20 1800 0 1 {name=l40 lab=VSS}
T {replica of the OTA NMOS cascode at its current} 60 1760 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=RCN w=0.5u l=32u model=rppd body=VSS m=1 b=0 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 1 {name=l41 lab=rn}
C {lab_pin.sym} 0 2030 0 1 {name=l42 lab=VSS}
T {16 kOhm: 0.16 V across the bottom mirror, which runs in moderate inversion} 60 1960 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MPCN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l43 lab=VCASN}
C {lab_pin.sym} -20 2200 0 0 {name=l44 lab=PWRDN}
C {lab_pin.sym} 20 2230 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 20 2200 0 1 {name=l46 lab=VSS}
T {park switch, minimum: leakage only} 60 2160 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MFCP l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l47 lab=VCASP}
C {lab_pin.sym} -20 2400 0 0 {name=l48 lab=VBN}
C {lab_pin.sym} 20 2430 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 20 2400 0 1 {name=l50 lab=VSS}
T {10 uA} 60 2360 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MRCP l=2u w=30u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2630 0 1 {name=l51 lab=VCASP}
C {lab_pin.sym} -20 2600 0 0 {name=l52 lab=VCASP}
C {lab_pin.sym} 20 2570 0 1 {name=l53 lab=rp}
C {lab_pin.sym} 20 2600 0 1 {name=l54 lab=VDDA}
T {replica of the OTA PMOS cascode at its current} 60 2560 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 2800 0 0 {name=RCP w=0.5u l=33u model=rppd body=VSS m=1 b=0 spiceprefix=X}
C {lab_pin.sym} 0 2770 0 1 {name=l55 lab=VDDA}
C {lab_pin.sym} 0 2830 0 1 {name=l56 lab=rp}
T {16.5 kOhm: 0.165 V across the top sources, which run in moderate inversion} 60 2760 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MPCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3030 0 1 {name=l57 lab=VCASP}
C {lab_pin.sym} -20 3000 0 0 {name=l58 lab=pda_b}
C {lab_pin.sym} 20 2970 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 20 3000 0 1 {name=l60 lab=VDDA}
T {park switch, minimum: leakage only} 60 2960 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=MFDN l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3230 0 1 {name=l61 lab=VBN_DL}
C {lab_pin.sym} -20 3200 0 0 {name=l62 lab=VBP}
C {lab_pin.sym} 20 3170 0 1 {name=l63 lab=VDDA}
C {lab_pin.sym} 20 3200 0 1 {name=l64 lab=VDDA}
T {10 uA} 60 3160 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3400 0 0 {name=MRDN l=0.2u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3370 0 1 {name=l65 lab=ddn}
C {lab_pin.sym} -20 3400 0 0 {name=l66 lab=VBN_DL}
C {lab_pin.sym} 20 3430 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 3400 0 1 {name=l68 lab=VSS}
T {VBN_DL diode, four 0.5u/0.2u fingers: in a 12-stage run it held the line's starving current within 2 % over the corners, where one finger of the line's own size gave 14 % less at slow_cold than at typical; it gives 25 % (ff) to 30 % (ss) more at 0 C than at 85 C, which leaves the step at ff, 1.32 V, 0 C at 64.2 ps (open)} 60 3360 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=MSDN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l69 lab=VBN_DL}
C {lab_pin.sym} -20 3600 0 0 {name=l70 lab=pdd_b}
C {lab_pin.sym} 20 3630 0 1 {name=l71 lab=ddn}
C {lab_pin.sym} 20 3600 0 1 {name=l72 lab=VSS}
T {drain switch: the parked gate would otherwise draw current} 60 3560 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3800 0 0 {name=MPDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3770 0 1 {name=l73 lab=VBN_DL}
C {lab_pin.sym} -20 3800 0 0 {name=l74 lab=PWRDN}
C {lab_pin.sym} 20 3830 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 3800 0 1 {name=l76 lab=VSS}
T {park switch to VSS, minimum: parked at VDDD, the line leaked 1.6 uA into the delay line's gates at fast_hot} 60 3760 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4000 0 0 {name=MDDN l=5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3970 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} -20 4000 0 0 {name=l78 lab=VBN_DL}
C {lab_pin.sym} 20 4030 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 20 4000 0 1 {name=l80 lab=VSS}
T {line decoupling} 60 3960 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4200 0 0 {name=MFDP l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4170 0 1 {name=l81 lab=VBP_DL}
C {lab_pin.sym} -20 4200 0 0 {name=l82 lab=VBN}
C {lab_pin.sym} 20 4230 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 20 4200 0 1 {name=l84 lab=VSS}
T {10 uA} 60 4160 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4400 0 0 {name=MRDP l=0.5u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4430 0 1 {name=l85 lab=ddp}
C {lab_pin.sym} -20 4400 0 0 {name=l86 lab=VBP_DL}
C {lab_pin.sym} 20 4370 0 1 {name=l87 lab=VDDD}
C {lab_pin.sym} 20 4400 0 1 {name=l88 lab=VDDD}
T {VBP_DL diode: one finger of the starving PMOS; on VDDD, about 25 mV above the line's VDDL (skew bench), which only the gate-end edge sees} 60 4360 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4600 0 0 {name=MSDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4630 0 1 {name=l89 lab=VBP_DL}
C {lab_pin.sym} -20 4600 0 0 {name=l90 lab=PWRDN}
C {lab_pin.sym} 20 4570 0 1 {name=l91 lab=ddp}
C {lab_pin.sym} 20 4600 0 1 {name=l92 lab=VDDD}
T {drain switch} 60 4560 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4800 0 0 {name=MPDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4770 0 1 {name=l93 lab=VBP_DL}
C {lab_pin.sym} -20 4800 0 0 {name=l94 lab=PWRDN}
C {lab_pin.sym} 20 4830 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 20 4800 0 1 {name=l96 lab=VSS}
T {park switch, minimum: leakage only} 60 4760 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5000 0 0 {name=MDDP l=5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5030 0 1 {name=l97 lab=VDDD}
C {lab_pin.sym} -20 5000 0 0 {name=l98 lab=VBP_DL}
C {lab_pin.sym} 20 4970 0 1 {name=l99 lab=VDDD}
C {lab_pin.sym} 20 5000 0 1 {name=l100 lab=VDDD}
T {line decoupling} 60 4960 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5200 0 0 {name=MFDR l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5230 0 1 {name=l101 lab=VB_DRV}
C {lab_pin.sym} -20 5200 0 0 {name=l102 lab=VBP}
C {lab_pin.sym} 20 5170 0 1 {name=l103 lab=VDDA}
C {lab_pin.sym} 20 5200 0 1 {name=l104 lab=VDDA}
T {10 uA} 60 5160 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5400 0 0 {name=MRDR l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5370 0 1 {name=l105 lab=ddr}
C {lab_pin.sym} -20 5400 0 0 {name=l106 lab=VB_DRV}
C {lab_pin.sym} 20 5430 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 20 5400 0 1 {name=l108 lab=VSS}
T {VB_DRV reference} 60 5360 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5600 0 0 {name=MSDR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5570 0 1 {name=l109 lab=VB_DRV}
C {lab_pin.sym} -20 5600 0 0 {name=l110 lab=pdd_b}
C {lab_pin.sym} 20 5630 0 1 {name=l111 lab=ddr}
C {lab_pin.sym} 20 5600 0 1 {name=l112 lab=VSS}
T {drain switch} 60 5560 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5800 0 0 {name=MPDR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5770 0 1 {name=l113 lab=VB_DRV}
C {lab_pin.sym} -20 5800 0 0 {name=l114 lab=PWRDN}
C {lab_pin.sym} 20 5830 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 20 5800 0 1 {name=l116 lab=VSS}
T {park switch to VSS, as MPDN} 60 5760 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6000 0 0 {name=MDDR l=5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5970 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} -20 6000 0 0 {name=l118 lab=VB_DRV}
C {lab_pin.sym} 20 6030 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 20 6000 0 1 {name=l120 lab=VSS}
T {line decoupling} 60 5960 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6200 0 0 {name=MPPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6230 0 1 {name=l121 lab=pda_b}
C {lab_pin.sym} -20 6200 0 0 {name=l122 lab=PWRDN}
C {lab_pin.sym} 20 6170 0 1 {name=l123 lab=VDDA}
C {lab_pin.sym} 20 6200 0 1 {name=l124 lab=VDDA}
T {power-down on VDDA} 60 6160 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6400 0 0 {name=MNPA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6370 0 1 {name=l125 lab=pda_b}
C {lab_pin.sym} -20 6400 0 0 {name=l126 lab=PWRDN}
C {lab_pin.sym} 20 6430 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 20 6400 0 1 {name=l128 lab=VSS}
T {half the PMOS width, about equal edges} 60 6360 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6600 0 0 {name=MPPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6630 0 1 {name=l129 lab=pdd_b}
C {lab_pin.sym} -20 6600 0 0 {name=l130 lab=PWRDN}
C {lab_pin.sym} 20 6570 0 1 {name=l131 lab=VDDD}
C {lab_pin.sym} 20 6600 0 1 {name=l132 lab=VDDD}
T {power-down on VDDD} 60 6560 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6800 0 0 {name=MNPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6770 0 1 {name=l133 lab=pdd_b}
C {lab_pin.sym} -20 6800 0 0 {name=l134 lab=PWRDN}
C {lab_pin.sym} 20 6830 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 20 6800 0 1 {name=l136 lab=VSS}
T {half the PMOS width, about equal edges} 60 6760 0 0 0 0.15 0.15 {}
T {VBN_DL precharge at release} -300 6940 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 7000 0 0 {name=MDLP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 7030 0 1 {name=l137 lab=pd_dly}
C {lab_pin.sym} -20 7000 0 0 {name=l138 lab=pdd_b}
C {lab_pin.sym} 20 6970 0 1 {name=l139 lab=VDDD}
C {lab_pin.sym} 20 7000 0 1 {name=l140 lab=VDDD}
T {pd_dly follows PWRDN up at once} 60 6960 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 7200 0 0 {name=MDLN l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 7170 0 1 {name=l141 lab=pd_dly}
C {lab_pin.sym} -20 7200 0 0 {name=l142 lab=pdd_b}
C {lab_pin.sym} 20 7230 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 20 7200 0 1 {name=l144 lab=VSS}
T {and down slowly: the pulse lasts 23 to 32 ns over the corners} 60 7160 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 7400 0 0 {name=CDL model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 7370 0 1 {name=l145 lab=pd_dly}
C {lab_pin.sym} 0 7430 0 1 {name=l146 lab=VSS}
T {0.2 pF} 60 7380 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 7600 0 0 {name=MGP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 7630 0 1 {name=l147 lab=pre_b}
C {lab_pin.sym} -20 7600 0 0 {name=l148 lab=pdd_b}
C {lab_pin.sym} 20 7570 0 1 {name=l149 lab=VDDD}
C {lab_pin.sym} 20 7600 0 1 {name=l150 lab=VDDD}
T {pre_b = not (pdd_b and pd_dly), low only in the pulse} 60 7560 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 7800 0 0 {name=MGP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 7830 0 1 {name=l151 lab=pre_b}
C {lab_pin.sym} -20 7800 0 0 {name=l152 lab=pd_dly}
C {lab_pin.sym} 20 7770 0 1 {name=l153 lab=VDDD}
C {lab_pin.sym} 20 7800 0 1 {name=l154 lab=VDDD}
T {minimum gate: drives only the precharge device's gate} 60 7760 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 8000 0 0 {name=MGN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 7970 0 1 {name=l155 lab=pre_b}
C {lab_pin.sym} -20 8000 0 0 {name=l156 lab=pdd_b}
C {lab_pin.sym} 20 8030 0 1 {name=l157 lab=npre}
C {lab_pin.sym} 20 8000 0 1 {name=l158 lab=VSS}
T {series pair at minimum: the gate switches once per wake} 60 7960 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 8200 0 0 {name=MGN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 8170 0 1 {name=l159 lab=npre}
C {lab_pin.sym} -20 8200 0 0 {name=l160 lab=pd_dly}
C {lab_pin.sym} 20 8230 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 20 8200 0 1 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 8400 0 0 {name=MPRE l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 8430 0 1 {name=l163 lab=VBN_DL}
C {lab_pin.sym} -20 8400 0 0 {name=l164 lab=pre_b}
C {lab_pin.sym} 20 8370 0 1 {name=l165 lab=VDDD}
C {lab_pin.sym} 20 8400 0 1 {name=l166 lab=VDDD}
T {lifts VBN_DL to about 0.55 V while VDDL comes up, so the delay line resolves as an inverter chain; the 10 uA mirror alone took 300 ns} 60 8360 0 0 0 0.15 0.15 {}
