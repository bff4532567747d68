v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 180 {}
L 4 100 180 -100 180 {}
L 4 -100 180 -100 -140 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 120 -100 100 -100 {}
L 4 120 -60 100 -60 {}
L 4 -120 60 -100 60 {}
L 4 -120 100 -100 100 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=IN dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=GATE dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=ISO dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=PWRDN dir=in}
B 5 117.5 -102.5 122.5 -97.5 {name=RST_G dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=ISO_G dir=out}
B 5 -122.5 57.5 -117.5 62.5 {name=VB_DRV dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=VDDD dir=inout}
B 5 -122.5 137.5 -117.5 142.5 {name=VSS dir=inout}
T {IN} -95 -106 0 0 0.2 0.2 {}
T {GATE} -95 -66 0 0 0.2 0.2 {}
T {ISO} -95 -26 0 0 0.2 0.2 {}
T {PWRDN} -95 14 0 0 0.2 0.2 {}
T {RST_G} 95 -106 0 1 0.2 0.2 {}
T {ISO_G} 95 -66 0 1 0.2 0.2 {}
T {VB_DRV} -95 54 0 0 0.2 0.2 {}
T {VDDD} -95 94 0 0 0.2 0.2 {}
T {VSS} -95 134 0 0 0.2 0.2 {}
T {@symname} -60 -160 0 0 0.25 0.25 {}
T {@name} -60 185 0 0 0.2 0.2 {}
