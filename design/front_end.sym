v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 80 -60 100 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 0 80 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=PD dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=INT dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VRST dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=RST_G dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=ISO_G dir=in}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {PD} -75 -66 0 0 0.2 0.2 {}
T {INT} 75 -66 0 1 0.2 0.2 {}
T {VRST} -75 -26 0 0 0.2 0.2 {}
T {RST_G} -75 14 0 0 0.2 0.2 {}
T {ISO_G} -75 54 0 0 0.2 0.2 {}
T {VSS} 5 60 0 0 0.2 0.2 {}
T {@symname} -40 -100 0 0 0.25 0.25 {}
T {@name} -40 90 0 0 0.2 0.2 {}
