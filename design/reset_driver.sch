v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {reset driver and isolate gate logic} -600 -700 0 0 0.4 0.4 {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=IN}
C {ipin.sym} -600 -560 0 0 {name=p2 lab=GATE}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=ISO}
C {ipin.sym} -600 -280 0 0 {name=p9 lab=PWRDN}
C {opin.sym} -600 -480 0 0 {name=p4 lab=RST_G}
C {opin.sym} -600 -440 0 0 {name=p5 lab=ISO_G}
C {ipin.sym} -600 -400 0 0 {name=p6 lab=VB_DRV}
C {iopin.sym} -600 -360 0 1 {name=p7 lab=VDDD}
C {iopin.sym} -600 -320 0 1 {name=p8 lab=VSS}
T {predriver INB = not (IN or PWRDN)} -300 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -450 0 0 {name=MP9 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -420 0 1 {name=l65 lab=PB}
C {lab_pin.sym} -20 -450 0 0 {name=l66 lab=PWRDN}
C {lab_pin.sym} 20 -480 0 1 {name=l67 lab=VDDD}
C {lab_pin.sym} 20 -450 0 1 {name=l68 lab=VDDD}
T {wide, so that the stack pulls up like the 3 um single device it replaced} 60 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=INB}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=PB}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDDD}
T {under MP9, so a floating IN draws no current in power-down} 60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=INB}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MN9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l69 lab=INB}
C {lab_pin.sym} 180 -200 0 0 {name=l70 lab=PWRDN}
C {lab_pin.sym} 220 -170 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 220 -200 0 1 {name=l72 lab=VSS}
T {minimum: holds INB low in power-down} 260 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -50 0 0 {name=MP2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -20 0 1 {name=l9 lab=RST_G}
C {lab_pin.sym} -20 -50 0 0 {name=l10 lab=INB}
C {lab_pin.sym} 20 -80 0 1 {name=l11 lab=VDDD}
C {lab_pin.sym} 20 -50 0 1 {name=l12 lab=VDDD}
T {pull-up: RST_G rise closes the reset switch, no slew limit} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MN2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l13 lab=RST_G}
C {lab_pin.sym} -20 50 0 0 {name=l14 lab=INB}
C {lab_pin.sym} 20 80 0 1 {name=l15 lab=NL}
C {lab_pin.sym} 20 50 0 1 {name=l16 lab=VSS}
T {pull-down switch, wide so that MN3 alone sets the fall} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MN3 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l17 lab=NL}
C {lab_pin.sym} -20 150 0 0 {name=l18 lab=VB_DRV}
C {lab_pin.sym} 20 180 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l20 lab=VSS}
T {40x the 1u/0.5u reference, 400 uA: bounds the RST_G fall rate} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l21 lab=RST_G}
C {lab_pin.sym} 0 330 0 1 {name=l22 lab=VSS}
T {wire to the reset switch gate, about 50 um} 60 290 0 0 0.2 0.2 {}
T {ISO_G = ISO or PWRDN or (GATE and RST_G low)} -300 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l23 lab=RL}
C {lab_pin.sym} -20 500 0 0 {name=l24 lab=RST_G}
C {lab_pin.sym} 20 470 0 1 {name=l25 lab=VDDD}
C {lab_pin.sym} 20 500 0 1 {name=l26 lab=VDDD}
T {low trip point: ISO_G waits until RST_G is well below the reset switch threshold} 60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l27 lab=RL}
C {lab_pin.sym} -20 600 0 0 {name=l28 lab=RST_G}
C {lab_pin.sym} 20 630 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l30 lab=VSS}
T {strong pull-down; MP4 is weak, so ISO_G rises only after RST_G is low} 60 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 750 0 0 {name=MP10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 780 0 1 {name=l73 lab=PZ}
C {lab_pin.sym} 180 750 0 0 {name=l74 lab=PWRDN}
C {lab_pin.sym} 220 720 0 1 {name=l75 lab=VDDD}
C {lab_pin.sym} 220 750 0 1 {name=l76 lab=VDDD}
T {at the rail, twice MP5, so that it barely slows the fall of ISO_G} 260 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 780 0 1 {name=l31 lab=PY}
C {lab_pin.sym} -20 750 0 0 {name=l32 lab=ISO}
C {lab_pin.sym} 20 720 0 1 {name=l33 lab=PZ}
C {lab_pin.sym} 20 750 0 1 {name=l34 lab=VDDD}
T {Y = not (GATE and RL or ISO or PWRDN)} 60 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 850 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 880 0 1 {name=l35 lab=Y}
C {lab_pin.sym} -20 850 0 0 {name=l36 lab=GATE}
C {lab_pin.sym} 20 820 0 1 {name=l37 lab=PY}
C {lab_pin.sym} 20 850 0 1 {name=l38 lab=VDDD}
T {stacked under MP5, same width} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 950 0 0 {name=MP7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 980 0 1 {name=l39 lab=Y}
C {lab_pin.sym} -20 950 0 0 {name=l40 lab=RL}
C {lab_pin.sym} 20 920 0 1 {name=l41 lab=PY}
C {lab_pin.sym} 20 950 0 1 {name=l42 lab=VDDD}
T {as MP6} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1050 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1020 0 1 {name=l43 lab=Y}
C {lab_pin.sym} -20 1050 0 0 {name=l44 lab=GATE}
C {lab_pin.sym} 20 1080 0 1 {name=l45 lab=NY}
C {lab_pin.sym} 20 1050 0 1 {name=l46 lab=VSS}
T {series pair, twice the single NMOS} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1150 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1120 0 1 {name=l47 lab=NY}
C {lab_pin.sym} -20 1150 0 0 {name=l48 lab=RL}
C {lab_pin.sym} 20 1180 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 20 1150 0 1 {name=l50 lab=VSS}
T {as MN5} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l51 lab=Y}
C {lab_pin.sym} -20 1250 0 0 {name=l52 lab=ISO}
C {lab_pin.sym} 20 1280 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 20 1250 0 1 {name=l54 lab=VSS}
T {single NMOS, minimum} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1250 0 0 {name=MN10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1220 0 1 {name=l77 lab=Y}
C {lab_pin.sym} 180 1250 0 0 {name=l78 lab=PWRDN}
C {lab_pin.sym} 220 1280 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 220 1250 0 1 {name=l80 lab=VSS}
T {as MN7} 260 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MP8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l55 lab=ISO_G}
C {lab_pin.sym} -20 1400 0 0 {name=l56 lab=Y}
C {lab_pin.sym} 20 1370 0 1 {name=l57 lab=VDDD}
C {lab_pin.sym} 20 1400 0 1 {name=l58 lab=VDDD}
T {drives the isolate switch gate} 60 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MN8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l59 lab=ISO_G}
C {lab_pin.sym} -20 1500 0 0 {name=l60 lab=Y}
C {lab_pin.sym} 20 1530 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 20 1500 0 1 {name=l62 lab=VSS}
T {half MP8} 60 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1650 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1620 0 1 {name=l63 lab=ISO_G}
C {lab_pin.sym} 0 1680 0 1 {name=l64 lab=VSS}
T {wire to the isolate switch gate, about 50 um} 60 1640 0 0 0.2 0.2 {}
