v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 120 -60 100 -60 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=TAP[31:0] dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=SEL[4:0] dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=OUT dir=out}
B 5 -122.5 17.5 -117.5 22.5 {name=VDDL dir=inout}
B 5 -122.5 57.5 -117.5 62.5 {name=VSS dir=inout}
T {TAP[31:0]} -95 -66 0 0 0.2 0.2 {}
T {SEL[4:0]} -95 -26 0 0 0.2 0.2 {}
T {OUT} 95 -66 0 1 0.2 0.2 {}
T {VDDL} -95 14 0 0 0.2 0.2 {}
T {VSS} -95 54 0 0 0.2 0.2 {}
T {@symname} -60 -120 0 0 0.25 0.25 {}
T {@name} -60 105 0 0 0.2 0.2 {}
