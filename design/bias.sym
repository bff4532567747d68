v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -230 100 -230 {}
L 4 100 -230 100 230 {}
L 4 100 230 -100 230 {}
L 4 -100 230 -100 -230 {}
L 4 100 -200 120 -200 {}
T {IREF} 95 -206 0 1 0.2 0.2 {}
B 5 117.5 -202.5 122.5 -197.5 {name=IREF dir=inout}
L 4 -120 -200 -100 -200 {}
T {PWRDN} -95 -206 0 0 0.2 0.2 {}
B 5 -122.5 -202.5 -117.5 -197.5 {name=PWRDN dir=in}
L 4 100 -160 120 -160 {}
T {VBN} 95 -166 0 1 0.2 0.2 {}
B 5 117.5 -162.5 122.5 -157.5 {name=VBN dir=out}
L 4 100 -120 120 -120 {}
T {VBP} 95 -126 0 1 0.2 0.2 {}
B 5 117.5 -122.5 122.5 -117.5 {name=VBP dir=out}
L 4 100 -80 120 -80 {}
T {VCASN} 95 -86 0 1 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=VCASN dir=out}
L 4 100 -40 120 -40 {}
T {VCASP} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=VCASP dir=out}
L 4 100 0 120 0 {}
T {VBN_DL} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=VBN_DL dir=out}
L 4 100 40 120 40 {}
T {VBP_DL} 95 34 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=VBP_DL dir=out}
L 4 100 80 120 80 {}
T {VB_DRV} 95 74 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=VB_DRV dir=out}
L 4 100 120 120 120 {}
T {VDDA} 95 114 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=VDDA dir=inout}
L 4 100 160 120 160 {}
T {VDDD} 95 154 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=VDDD dir=inout}
L 4 100 200 120 200 {}
T {VSS} 95 194 0 1 0.2 0.2 {}
B 5 117.5 197.5 122.5 202.5 {name=VSS dir=inout}
T {@symname} -60 -255 0 0 0.25 0.25 {}
T {@name} -60 235 0 0 0.2 0.2 {}
