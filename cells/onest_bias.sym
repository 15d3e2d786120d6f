v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
L 4 0 -160 0 -140 {}
T {vdd} -10 -136 0 0 0.2 0.2 {}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
L 4 0 160 0 140 {}
T {vss} -10 122 0 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=ibias dir=in}
L 4 -120 -100 -100 -100 {}
T {ibias} -95 -106 0 0 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=vbn dir=out}
L 4 100 -100 120 -100 {}
T {vbn} 95 -106 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=vcn dir=out}
L 4 100 -60 120 -60 {}
T {vcn} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=vbp dir=out}
L 4 100 -20 120 -20 {}
T {vbp} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vcp dir=out}
L 4 100 20 120 20 {}
T {vcp} 95 14 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=vab dir=out}
L 4 100 60 120 60 {}
T {vab} 95 54 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=van dir=out}
L 4 100 100 120 100 {}
T {van} 95 94 0 1 0.2 0.2 {}
T {@symname} -100 165 0 0 0.3 0.3 {}
T {@name} -100 -175 0 0 0.2 0.2 {}
