v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {auto-zeroed amplifier, gain 2} -400 -460 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 1 {name=p1 lab=INT}
C {opin.sym} -400 -360 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 -320 0 1 {name=p3 lab=VCM}
C {iopin.sym} -400 -280 0 1 {name=p4 lab=VREF}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=AZ}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=PWRDN}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=VBN}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=VBP}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=VCASN}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=VCASP}
C {iopin.sym} -400 0 0 1 {name=p11 lab=VDDA}
C {iopin.sym} -400 40 0 1 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB1 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=pb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {40 uA into the top reference: pb carries 3 pF and must return from VDDA within 0.1 us after power-down} 60 -40 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MB2 l=1u w=20u ng=2 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l5 lab=pb}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VDDA}
T {top unit 1 uA per square, moderate inversion: low gm for noise, and saturated with the 0.16 V that VCASP leaves across a top source} 60 160 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l9 lab=pb}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=pwrdn_b}
C {lab_pin.sym} 20 370 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VDDA}
T {parks pb at VDDA in power-down} 60 360 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MT l=1u w=2u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=tail}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VSS}
T {tail 100 uA, ten VBN units} 60 560 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M1 l=0.5u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=dl}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=VCM}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VSS}
T {input pair in weak inversion, gm/Id 21 to 27: high gm against the fold devices sets the noise} 60 760 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M2 l=0.5u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=dr}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=sum}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=VSS}
T {inverting input} 60 960 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M5 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l25 lab=fl}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=vcasi}
C {lab_pin.sym} 20 1230 0 1 {name=l27 lab=dl}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=VSS}
T {input cascode: the pair drain conductance alone would cap the gain near 60 dB} 60 1160 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M6 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l29 lab=fr}
C {lab_pin.sym} -20 1400 0 0 {name=l30 lab=vcasi}
C {lab_pin.sym} 20 1430 0 1 {name=l31 lab=dr}
C {lab_pin.sym} 20 1400 0 1 {name=l32 lab=VSS}
T {matches M5} 60 1360 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MCI l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l33 lab=vcasi}
C {lab_pin.sym} -20 1600 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 20 1570 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 20 1600 0 1 {name=l36 lab=VDDA}
T {5 uA from VBP} 60 1560 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=RCI w=0.5u l=78u model=rppd body=VSS m=1 b=0 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=l37 lab=vcasi}
C {lab_pin.sym} 0 1830 0 1 {name=l38 lab=VCM}
T {40 kOhm puts the input cascode gates 0.2 V above VCM} 60 1760 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MP1 l=1u w=20u ng=2 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l39 lab=fl}
C {lab_pin.sym} -20 2000 0 0 {name=l40 lab=pb}
C {lab_pin.sym} 20 1970 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 20 2000 0 1 {name=l42 lab=VDDA}
T {top source 60 uA, six units; its gm is the largest noise source after the pair} 60 1960 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MP2 l=1u w=20u ng=2 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2230 0 1 {name=l43 lab=fr}
C {lab_pin.sym} -20 2200 0 0 {name=l44 lab=pb}
C {lab_pin.sym} 20 2170 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 20 2200 0 1 {name=l46 lab=VDDA}
T {matches MP1} 60 2160 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MP3 l=1u w=30u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 1 {name=l47 lab=nl}
C {lab_pin.sym} -20 2400 0 0 {name=l48 lab=VCASP}
C {lab_pin.sym} 20 2370 0 1 {name=l49 lab=fl}
C {lab_pin.sym} 20 2400 0 1 {name=l50 lab=VDDA}
T {output branch 10 uA; wider or longer moves the fold-node pole towards the unity gain} 60 2360 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MP4 l=1u w=30u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2630 0 1 {name=l51 lab=OUT}
C {lab_pin.sym} -20 2600 0 0 {name=l52 lab=VCASP}
C {lab_pin.sym} 20 2570 0 1 {name=l53 lab=fr}
C {lab_pin.sym} 20 2600 0 1 {name=l54 lab=VDDA}
T {matches MP3} 60 2560 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MN3 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l55 lab=nl}
C {lab_pin.sym} -20 2800 0 0 {name=l56 lab=VCASN}
C {lab_pin.sym} 20 2830 0 1 {name=l57 lab=sl}
C {lab_pin.sym} 20 2800 0 1 {name=l58 lab=VSS}
T {same size as the VCASN reference in bias} 60 2760 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MN4 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l59 lab=OUT}
C {lab_pin.sym} -20 3000 0 0 {name=l60 lab=boost}
C {lab_pin.sym} 20 3030 0 1 {name=l61 lab=sr}
C {lab_pin.sym} 20 3000 0 1 {name=l62 lab=VSS}
T {regulated cascode, gate from the booster} 60 2960 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=MN1 l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=l63 lab=sl}
C {lab_pin.sym} -20 3200 0 0 {name=l64 lab=nl}
C {lab_pin.sym} 20 3230 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 20 3200 0 1 {name=l66 lab=VSS}
T {bottom mirror in moderate inversion for low noise, 0.16 V across it} 60 3160 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3400 0 0 {name=MN2 l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3370 0 1 {name=l67 lab=sr}
C {lab_pin.sym} -20 3400 0 0 {name=l68 lab=nl}
C {lab_pin.sym} 20 3430 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 20 3400 0 1 {name=l70 lab=VSS}
T {matches MN1} 60 3360 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MBT l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3630 0 1 {name=l71 lab=bt}
C {lab_pin.sym} -20 3600 0 0 {name=l72 lab=VBP}
C {lab_pin.sym} 20 3570 0 1 {name=l73 lab=VDDA}
C {lab_pin.sym} 20 3600 0 1 {name=l74 lab=VDDA}
T {booster tail 10 uA} 60 3560 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3800 0 0 {name=MBA l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3830 0 1 {name=l75 lab=boost}
C {lab_pin.sym} -20 3800 0 0 {name=l76 lab=sr}
C {lab_pin.sym} 20 3770 0 1 {name=l77 lab=bt}
C {lab_pin.sym} 20 3800 0 1 {name=l78 lab=VDDA}
T {PMOS pair because sr sits near 0.13 V; it copies sl onto sr} 60 3760 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4000 0 0 {name=MBB l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4030 0 1 {name=l79 lab=bd}
C {lab_pin.sym} -20 4000 0 0 {name=l80 lab=sl}
C {lab_pin.sym} 20 3970 0 1 {name=l81 lab=bt}
C {lab_pin.sym} 20 4000 0 1 {name=l82 lab=VDDA}
T {matches MBA} 60 3960 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4200 0 0 {name=MBC l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4170 0 1 {name=l83 lab=boost}
C {lab_pin.sym} -20 4200 0 0 {name=l84 lab=bd}
C {lab_pin.sym} 20 4230 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 20 4200 0 1 {name=l86 lab=VSS}
T {boost load, long for gain} 60 4160 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4400 0 0 {name=MBD l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4370 0 1 {name=l87 lab=bd}
C {lab_pin.sym} -20 4400 0 0 {name=l88 lab=bd}
C {lab_pin.sym} 20 4430 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 20 4400 0 1 {name=l90 lab=VSS}
T {diode side of the boost load} 60 4360 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4600 0 0 {name=MBE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4570 0 1 {name=l91 lab=boost}
C {lab_pin.sym} -20 4600 0 0 {name=l92 lab=PWRDN}
C {lab_pin.sym} 20 4630 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 20 4600 0 1 {name=l94 lab=VSS}
T {holds MN4 off in power-down} 60 4560 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 4800 0 0 {name=CS[7:0] model=cap_cmim w=25.75u l=25.75u m=1 spiceprefix=X}
C {lab_pin.sym} 0 4770 0 1 {name=l95 lab=sum}
C {lab_pin.sym} 0 4830 0 1 {name=l96 lab=INT}
T {Cs 8 pF as 8 units of 1 pF, common centroid with Cf} 60 4760 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 5000 0 0 {name=CF[3:0] model=cap_cmim w=25.75u l=25.75u m=1 spiceprefix=X}
C {lab_pin.sym} 0 4970 0 1 {name=l97 lab=sum}
C {lab_pin.sym} 0 5030 0 1 {name=l98 lab=plate}
T {Cf 4 pF as 4 units, gain 2} 60 4960 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5200 0 0 {name=MSFN l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5170 0 1 {name=l99 lab=OUT}
C {lab_pin.sym} -20 5200 0 0 {name=l100 lab=fbn}
C {lab_pin.sym} 20 5230 0 1 {name=l101 lab=sum}
C {lab_pin.sym} 20 5200 0 1 {name=l102 lab=VSS}
T {auto-zero feedback switch, opens first; its resistance with the summing node sets a pole in the auto-zero loop, so it is wide for phase margin at slow_cold} 60 5160 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5400 0 0 {name=MSFP l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5430 0 1 {name=l103 lab=OUT}
C {lab_pin.sym} -20 5400 0 0 {name=l104 lab=fbp}
C {lab_pin.sym} 20 5370 0 1 {name=l105 lab=sum}
C {lab_pin.sym} 20 5400 0 1 {name=l106 lab=VDDA}
T {PMOS half for 0.6 V at 1.08 V} 60 5360 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5600 0 0 {name=MSR l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5570 0 1 {name=l107 lab=plate}
C {lab_pin.sym} -20 5600 0 0 {name=l108 lab=refn}
C {lab_pin.sym} 20 5630 0 1 {name=l109 lab=VREF}
C {lab_pin.sym} 20 5600 0 1 {name=l110 lab=VSS}
T {holds the Cf plate at VREF, opens second} 60 5560 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5800 0 0 {name=MSCN l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5770 0 1 {name=l111 lab=OUT}
C {lab_pin.sym} -20 5800 0 0 {name=l112 lab=cfn}
C {lab_pin.sym} 20 5830 0 1 {name=l113 lab=plate}
C {lab_pin.sym} 20 5800 0 1 {name=l114 lab=VSS}
T {Cf to OUT; wide, since its resistance sits in the amplify loop} 60 5760 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6000 0 0 {name=MSCP l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6030 0 1 {name=l115 lab=OUT}
C {lab_pin.sym} -20 6000 0 0 {name=l116 lab=cfp}
C {lab_pin.sym} 20 5970 0 1 {name=l117 lab=plate}
C {lab_pin.sym} 20 6000 0 1 {name=l118 lab=VDDA}
T {twice MSCN, equal conductance} 60 5960 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 6200 0 0 {name=CC[2:0] model=cap_cmim w=25.75u l=25.75u m=1 spiceprefix=X}
C {lab_pin.sym} 0 6170 0 1 {name=l119 lab=OUT}
C {lab_pin.sym} 0 6230 0 1 {name=l120 lab=VSS}
T {output load 3 pF as three array units: sets the noise bandwidth, and holds the unity gain below the fold-node pole while HOLD is low} 60 6160 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6400 0 0 {name=MPO l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6370 0 1 {name=l121 lab=OUT}
C {lab_pin.sym} -20 6400 0 0 {name=l122 lab=PWRDN}
C {lab_pin.sym} 20 6430 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 20 6400 0 1 {name=l124 lab=VSS}
T {OUT to VSS in power-down} 60 6360 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6600 0 0 {name=MDR l=10u w=10u ng=1 m=50 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6570 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} -20 6600 0 0 {name=l126 lab=VREF}
C {lab_pin.sym} 20 6630 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 20 6600 0 1 {name=l128 lab=VSS}
T {5000 um2, 40 pF or more at 0.3 V near threshold} 60 6560 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6800 0 0 {name=MDC l=10u w=10u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6770 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} -20 6800 0 0 {name=l130 lab=VCM}
C {lab_pin.sym} 20 6830 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 20 6800 0 1 {name=l132 lab=VSS}
T {4000 um2, 45 pF at 0.6 V} 60 6760 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 7600 0 0 {name=MPAZ l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 7630 0 1 {name=l139 lab=azm}
C {lab_pin.sym} -20 7600 0 0 {name=l140 lab=AZ}
C {lab_pin.sym} 20 7570 0 1 {name=l141 lab=VDDA}
C {lab_pin.sym} 20 7600 0 1 {name=l142 lab=VDDA}
T {non-overlapping phases from AZ or PWRDN: in power-down the switches sit in auto-zero whatever the unpowered sequencer leaves on AZ} 60 7560 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 8000 0 0 {name=MPAZP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 8030 0 1 {name=l251 lab=azb}
C {lab_pin.sym} -20 8000 0 0 {name=l252 lab=PWRDN}
C {lab_pin.sym} 20 7970 0 1 {name=l253 lab=azm}
C {lab_pin.sym} 20 8000 0 1 {name=l254 lab=VDDA}
T {series PMOS of the NOR, twice the inverter width} 60 7960 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 8200 0 0 {name=MNAZP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 8170 0 1 {name=l255 lab=azb}
C {lab_pin.sym} -20 8200 0 0 {name=l256 lab=PWRDN}
C {lab_pin.sym} 20 8230 0 1 {name=l257 lab=VSS}
C {lab_pin.sym} 20 8200 0 1 {name=l258 lab=VSS}
T {as MNAZ} 60 8160 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 5200 0 0 {name=CD[19:0] model=cap_cmim w=25.75u l=25.75u m=1 spiceprefix=X}
C {lab_pin.sym} 600 5170 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 600 5230 0 1 {name=l268 lab=VSS}
T {dummy units around the Cs and Cf array and beside the load, both plates on VSS} 660 5160 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 5400 0 0 {name=MDUM[1:0] l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 5370 0 1 {name=l269 lab=VSS}
C {lab_pin.sym} 580 5400 0 0 {name=l270 lab=VSS}
C {lab_pin.sym} 620 5430 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 620 5400 0 1 {name=l272 lab=VSS}
T {dummy units at both ends of the input pair} 660 5360 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 8400 0 0 {name=MPAZI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 8430 0 1 {name=l259 lab=azp}
C {lab_pin.sym} -20 8400 0 0 {name=l260 lab=azb}
C {lab_pin.sym} 20 8370 0 1 {name=l261 lab=VDDA}
C {lab_pin.sym} 20 8400 0 1 {name=l262 lab=VDDA}
T {gated AZ for the p2 side, so both sides see the same forced state in power-down} 60 8360 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 8600 0 0 {name=MNAZI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 8570 0 1 {name=l263 lab=azp}
C {lab_pin.sym} -20 8600 0 0 {name=l264 lab=azb}
C {lab_pin.sym} 20 8630 0 1 {name=l265 lab=VSS}
C {lab_pin.sym} 20 8600 0 1 {name=l266 lab=VSS}
T {half the PMOS width, about equal edges} 60 8560 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 7800 0 0 {name=MNAZ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 7770 0 1 {name=l143 lab=azb}
C {lab_pin.sym} -20 7800 0 0 {name=l144 lab=AZ}
C {lab_pin.sym} 20 7830 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 20 7800 0 1 {name=l146 lab=VSS}
T {half the PMOS width, about equal edges} 60 7760 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP1A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l147 lab=n_1}
C {lab_pin.sym} 580 0 0 0 {name=l148 lab=azb}
C {lab_pin.sym} 620 -30 0 1 {name=l149 lab=VDDA}
C {lab_pin.sym} 620 0 0 1 {name=l150 lab=VDDA}
T {p1: auto-zero phase} 660 -40 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MP1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l151 lab=p1}
C {lab_pin.sym} 580 200 0 0 {name=l152 lab=p2d}
C {lab_pin.sym} 620 170 0 1 {name=l153 lab=n_1}
C {lab_pin.sym} 620 200 0 1 {name=l154 lab=VDDA}
T {second of the stacked pair} 660 160 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MN1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l155 lab=p1}
C {lab_pin.sym} 580 400 0 0 {name=l156 lab=azb}
C {lab_pin.sym} 620 430 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l158 lab=VSS}
T {minimum, the latch needs no strength} 660 360 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MN1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l159 lab=p1}
C {lab_pin.sym} 580 600 0 0 {name=l160 lab=p2d}
C {lab_pin.sym} 620 630 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=l162 lab=VSS}
T {as its partner} 660 560 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MPF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 1 {name=l163 lab=fbp}
C {lab_pin.sym} 580 800 0 0 {name=l164 lab=p1}
C {lab_pin.sym} 620 770 0 1 {name=l165 lab=VDDA}
C {lab_pin.sym} 620 800 0 1 {name=l166 lab=VDDA}
T {switch driver, minimum size} 660 760 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MNF1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l167 lab=fbp}
C {lab_pin.sym} 580 1000 0 0 {name=l168 lab=p1}
C {lab_pin.sym} 620 1030 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 620 1000 0 1 {name=l170 lab=VSS}
T {half the PMOS width, about equal edges} 660 960 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MPF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1230 0 1 {name=l171 lab=fbn}
C {lab_pin.sym} 580 1200 0 0 {name=l172 lab=fbp}
C {lab_pin.sym} 620 1170 0 1 {name=l173 lab=VDDA}
C {lab_pin.sym} 620 1200 0 1 {name=l174 lab=VDDA}
T {switch driver, minimum size} 660 1160 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MNF2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l175 lab=fbn}
C {lab_pin.sym} 580 1400 0 0 {name=l176 lab=fbp}
C {lab_pin.sym} 620 1430 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 620 1400 0 1 {name=l178 lab=VSS}
T {half the PMOS width, about equal edges} 660 1360 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=MPF3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1630 0 1 {name=l179 lab=q1}
C {lab_pin.sym} 580 1600 0 0 {name=l180 lab=fbn}
C {lab_pin.sym} 620 1570 0 1 {name=l181 lab=VDDA}
C {lab_pin.sym} 620 1600 0 1 {name=l182 lab=VDDA}
T {delay: the plate switch opens after the feedback switch} 660 1560 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MNF3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 1 {name=l183 lab=q1}
C {lab_pin.sym} 580 1800 0 0 {name=l184 lab=fbn}
C {lab_pin.sym} 620 1830 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 620 1800 0 1 {name=l186 lab=VSS}
T {half the PMOS width, about equal edges} 660 1760 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2000 0 0 {name=MPF4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2030 0 1 {name=l187 lab=refn}
C {lab_pin.sym} 580 2000 0 0 {name=l188 lab=q1}
C {lab_pin.sym} 620 1970 0 1 {name=l189 lab=VDDA}
C {lab_pin.sym} 620 2000 0 1 {name=l190 lab=VDDA}
T {second delay stage} 660 1960 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2200 0 0 {name=MNF4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2170 0 1 {name=l191 lab=refn}
C {lab_pin.sym} 580 2200 0 0 {name=l192 lab=q1}
C {lab_pin.sym} 620 2230 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 620 2200 0 1 {name=l194 lab=VSS}
T {half the PMOS width, about equal edges} 660 2160 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2400 0 0 {name=MP2A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2430 0 1 {name=l195 lab=n_2}
C {lab_pin.sym} 580 2400 0 0 {name=l196 lab=azp}
C {lab_pin.sym} 620 2370 0 1 {name=l197 lab=VDDA}
C {lab_pin.sym} 620 2400 0 1 {name=l198 lab=VDDA}
T {p2: amplify phase, waits for the plate switch} 660 2360 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2600 0 0 {name=MP2B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2630 0 1 {name=l199 lab=p2}
C {lab_pin.sym} 580 2600 0 0 {name=l200 lab=refn}
C {lab_pin.sym} 620 2570 0 1 {name=l201 lab=n_2}
C {lab_pin.sym} 620 2600 0 1 {name=l202 lab=VDDA}
T {second of the stacked pair} 660 2560 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2800 0 0 {name=MN2A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2770 0 1 {name=l203 lab=p2}
C {lab_pin.sym} 580 2800 0 0 {name=l204 lab=azp}
C {lab_pin.sym} 620 2830 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 620 2800 0 1 {name=l206 lab=VSS}
T {minimum, the latch needs no strength} 660 2760 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3000 0 0 {name=MN2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2970 0 1 {name=l207 lab=p2}
C {lab_pin.sym} 580 3000 0 0 {name=l208 lab=refn}
C {lab_pin.sym} 620 3030 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 620 3000 0 1 {name=l210 lab=VSS}
T {as its partner} 660 2960 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3200 0 0 {name=MPC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3230 0 1 {name=l211 lab=cfp}
C {lab_pin.sym} 580 3200 0 0 {name=l212 lab=p2}
C {lab_pin.sym} 620 3170 0 1 {name=l213 lab=VDDA}
C {lab_pin.sym} 620 3200 0 1 {name=l214 lab=VDDA}
T {switch driver, minimum size} 660 3160 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3400 0 0 {name=MNC1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3370 0 1 {name=l215 lab=cfp}
C {lab_pin.sym} 580 3400 0 0 {name=l216 lab=p2}
C {lab_pin.sym} 620 3430 0 1 {name=l217 lab=VSS}
C {lab_pin.sym} 620 3400 0 1 {name=l218 lab=VSS}
T {half the PMOS width, about equal edges} 660 3360 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3600 0 0 {name=MPC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3630 0 1 {name=l219 lab=cfn}
C {lab_pin.sym} 580 3600 0 0 {name=l220 lab=cfp}
C {lab_pin.sym} 620 3570 0 1 {name=l221 lab=VDDA}
C {lab_pin.sym} 620 3600 0 1 {name=l222 lab=VDDA}
T {switch driver, minimum size} 660 3560 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3800 0 0 {name=MNC2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3770 0 1 {name=l223 lab=cfn}
C {lab_pin.sym} 580 3800 0 0 {name=l224 lab=cfp}
C {lab_pin.sym} 620 3830 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} 620 3800 0 1 {name=l226 lab=VSS}
T {half the PMOS width, about equal edges} 660 3760 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4000 0 0 {name=MPC3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4030 0 1 {name=l227 lab=q2}
C {lab_pin.sym} 580 4000 0 0 {name=l228 lab=cfn}
C {lab_pin.sym} 620 3970 0 1 {name=l229 lab=VDDA}
C {lab_pin.sym} 620 4000 0 1 {name=l230 lab=VDDA}
T {delay: Cf closes after the VREF switch opens} 660 3960 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4200 0 0 {name=MNC3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 4170 0 1 {name=l231 lab=q2}
C {lab_pin.sym} 580 4200 0 0 {name=l232 lab=cfn}
C {lab_pin.sym} 620 4230 0 1 {name=l233 lab=VSS}
C {lab_pin.sym} 620 4200 0 1 {name=l234 lab=VSS}
T {half the PMOS width, about equal edges} 660 4160 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4400 0 0 {name=MPC4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4430 0 1 {name=l235 lab=p2d}
C {lab_pin.sym} 580 4400 0 0 {name=l236 lab=q2}
C {lab_pin.sym} 620 4370 0 1 {name=l237 lab=VDDA}
C {lab_pin.sym} 620 4400 0 1 {name=l238 lab=VDDA}
T {second delay stage} 660 4360 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4600 0 0 {name=MNC4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 4570 0 1 {name=l239 lab=p2d}
C {lab_pin.sym} 580 4600 0 0 {name=l240 lab=q2}
C {lab_pin.sym} 620 4630 0 1 {name=l241 lab=VSS}
C {lab_pin.sym} 620 4600 0 1 {name=l242 lab=VSS}
T {half the PMOS width, about equal edges} 660 4560 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4800 0 0 {name=MPPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4830 0 1 {name=l243 lab=pwrdn_b}
C {lab_pin.sym} 580 4800 0 0 {name=l244 lab=PWRDN}
C {lab_pin.sym} 620 4770 0 1 {name=l245 lab=VDDA}
C {lab_pin.sym} 620 4800 0 1 {name=l246 lab=VDDA}
T {power-down, minimum size} 660 4760 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 5000 0 0 {name=MNPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 4970 0 1 {name=l247 lab=pwrdn_b}
C {lab_pin.sym} 580 5000 0 0 {name=l248 lab=PWRDN}
C {lab_pin.sym} 620 5030 0 1 {name=l249 lab=VSS}
C {lab_pin.sym} 620 5000 0 1 {name=l250 lab=VSS}
T {half the PMOS width, about equal edges} 660 4960 0 0 0 0.15 0.15 {}
