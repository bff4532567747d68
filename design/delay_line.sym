v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 -120 -80 -100 -80 {}
L 4 120 -80 100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=IN dir=in}
B 5 117.5 -82.5 122.5 -77.5 {name=TAP[31:0] dir=out}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VBN_DL dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=VBP_DL dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=VDDL dir=inout}
B 5 -122.5 77.5 -117.5 82.5 {name=VSS dir=inout}
T {IN} -95 -86 0 0 0.2 0.2 {}
T {TAP[31:0]} 95 -86 0 1 0.2 0.2 {}
T {VBN_DL} -95 -46 0 0 0.2 0.2 {}
T {VBP_DL} -95 -6 0 0 0.2 0.2 {}
T {VDDL} -95 34 0 0 0.2 0.2 {}
T {VSS} -95 74 0 0 0.2 0.2 {}
T {@symname} -60 -140 0 0 0.25 0.25 {}
T {@name} -60 125 0 0 0.2 0.2 {}
