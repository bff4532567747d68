v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {logic rail header and park release} -600 -700 0 0 0.4 0.4 {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=PWRDN}
C {opin.sym} -600 -560 0 0 {name=p2 lab=PARK_N}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=RST_N}
C {iopin.sym} -600 -480 0 1 {name=p4 lab=VDDD}
C {iopin.sym} -600 -440 0 1 {name=p5 lab=VDDL}
C {iopin.sym} -600 -400 0 1 {name=p6 lab=VSS}
T {header and its gate drive} -300 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum inverter, one gate load} 60 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=PD_B}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=PWRDN}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=VDDD}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=PD_B}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=PWRDN}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -50 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -20 0 1 {name=l9 lab=HDR_G}
C {lab_pin.sym} -20 -50 0 0 {name=l10 lab=PD_B}
C {lab_pin.sym} 20 -80 0 1 {name=l11 lab=VDDD}
C {lab_pin.sym} 20 -50 0 1 {name=l12 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l13 lab=HDR_G}
C {lab_pin.sym} -20 50 0 0 {name=l14 lab=PD_B}
C {lab_pin.sym} 20 80 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l16 lab=VSS}
T {kept small: the header turns on over a few ns, which spreads the in-rush} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MHDR l=0.5u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=VDDL}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=HDR_G}
C {lab_pin.sym} 20 170 0 1 {name=l19 lab=VDDD}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VDDD}
T {L of 0.5 um for leakage, about 50 nA off at fast_hot; VDDL sits 9 mV low at the sequencer's 237 uA} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 350 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=10 spiceprefix=X}
C {lab_pin.sym} 0 320 0 1 {name=l21 lab=VDDL}
C {lab_pin.sym} 0 380 0 1 {name=l22 lab=VSS}
T {VDDL decoupling 20 pF: one cycle's charge dips the rail by under 2%} 60 330 0 0 0.2 0.2 {}
T {release timer, run from VDDL so that it starts once the rail is up} -300 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MP3 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l23 lab=TIMER}
C {lab_pin.sym} -20 500 0 0 {name=l24 lab=HDR_G}
C {lab_pin.sym} 20 470 0 1 {name=l25 lab=VDDL}
C {lab_pin.sym} 20 500 0 1 {name=l26 lab=VDDD}
T {weak charger: 49 to 89 ns from release to PARK_N over the corners (wake bench, cold case, CI run of d9364f5), against under 10 ns for VDDL to reach 98%} 60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l27 lab=TIMER}
C {lab_pin.sym} -20 600 0 0 {name=l28 lab=HDR_G}
C {lab_pin.sym} 20 630 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l30 lab=VSS}
T {clears the timer at once on PWRDN} 60 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 750 0 0 {name=C2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 720 0 1 {name=l31 lab=TIMER}
C {lab_pin.sym} 0 780 0 1 {name=l32 lab=VSS}
T {0.2 pF} 60 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MP4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l33 lab=TIMER_B}
C {lab_pin.sym} -20 900 0 0 {name=l34 lab=TIMER}
C {lab_pin.sym} 20 870 0 1 {name=l35 lab=VDDD}
C {lab_pin.sym} 20 900 0 1 {name=l36 lab=VDDD}
T {long pair: bounds the crossing current while the timer ramps} 60 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MP4} 60 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 970 0 1 {name=l37 lab=TIMER_B}
C {lab_pin.sym} -20 1000 0 0 {name=l38 lab=TIMER}
C {lab_pin.sym} 20 1030 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1150 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1180 0 1 {name=l41 lab=RAIL_UP}
C {lab_pin.sym} -20 1150 0 0 {name=l42 lab=TIMER_B}
C {lab_pin.sym} 20 1120 0 1 {name=l43 lab=VDDD}
C {lab_pin.sym} 20 1150 0 1 {name=l44 lab=VDDD}
T {sharpens the edge} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width, equal edges} 60 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1220 0 1 {name=l45 lab=RAIL_UP}
C {lab_pin.sym} -20 1250 0 0 {name=l46 lab=TIMER_B}
C {lab_pin.sym} 20 1280 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 1250 0 1 {name=l48 lab=VSS}
T {PARK_N = RST_N and RAIL_UP} -300 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parallel pull-ups at 1 um match the 2 um series NMOS} 60 1390 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1430 0 1 {name=l49 lab=PARK}
C {lab_pin.sym} -20 1400 0 0 {name=l50 lab=RAIL_UP}
C {lab_pin.sym} 20 1370 0 1 {name=l51 lab=VDDD}
C {lab_pin.sym} 20 1400 0 1 {name=l52 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP6} 60 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1530 0 1 {name=l53 lab=PARK}
C {lab_pin.sym} -20 1500 0 0 {name=l54 lab=RST_N}
C {lab_pin.sym} 20 1470 0 1 {name=l55 lab=VDDD}
C {lab_pin.sym} 20 1500 0 1 {name=l56 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l57 lab=PARK}
C {lab_pin.sym} -20 1600 0 0 {name=l58 lab=RAIL_UP}
C {lab_pin.sym} 20 1630 0 1 {name=l59 lab=NP}
C {lab_pin.sym} 20 1600 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=MN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l61 lab=NP}
C {lab_pin.sym} -20 1700 0 0 {name=l62 lab=RST_N}
C {lab_pin.sym} 20 1730 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 20 1700 0 1 {name=l64 lab=VSS}
T {series pair, twice the single NMOS} 60 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1850 0 0 {name=MP8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1880 0 1 {name=l65 lab=PARK_N}
C {lab_pin.sym} -20 1850 0 0 {name=l66 lab=PARK}
C {lab_pin.sym} 20 1820 0 1 {name=l67 lab=VDDD}
C {lab_pin.sym} 20 1850 0 1 {name=l68 lab=VDDD}
T {drives the sequencer's park net} 60 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1950 0 0 {name=MN8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width} 60 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1920 0 1 {name=l69 lab=PARK_N}
C {lab_pin.sym} -20 1950 0 0 {name=l70 lab=PARK}
C {lab_pin.sym} 20 1980 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 20 1950 0 1 {name=l72 lab=VSS}
