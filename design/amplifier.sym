v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -130 100 -130 {}
L 4 100 -130 100 130 {}
L 4 100 130 -100 130 {}
L 4 -100 130 -100 -130 {}
L 4 100 -100 120 -100 {}
T {INT} 95 -106 0 1 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=INT dir=inout}
L 4 100 -60 120 -60 {}
T {OUT} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=OUT dir=out}
L 4 100 -20 120 -20 {}
T {VCM} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=VCM dir=inout}
L 4 100 20 120 20 {}
T {VREF} 95 14 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=VREF dir=inout}
L 4 -120 -100 -100 -100 {}
T {AZ} -95 -106 0 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=AZ dir=in}
L 4 -120 -60 -100 -60 {}
T {PWRDN} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=PWRDN dir=in}
L 4 -120 -20 -100 -20 {}
T {VBN} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VBN dir=in}
L 4 -120 20 -100 20 {}
T {VBP} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VBP dir=in}
L 4 -120 60 -100 60 {}
T {VCASN} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VCASN dir=in}
L 4 -120 100 -100 100 {}
T {VCASP} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=VCASP dir=in}
L 4 100 60 120 60 {}
T {VDDA} 95 54 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=VDDA dir=inout}
L 4 100 100 120 100 {}
T {VSS} 95 94 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=VSS dir=inout}
T {@symname} -60 -155 0 0 0.25 0.25 {}
T {@name} -60 135 0 0 0.2 0.2 {}
