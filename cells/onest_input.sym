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
B 5 -122.5 -102.5 -117.5 -97.5 {name=inp dir=in}
L 4 -120 -100 -100 -100 {}
T {inp} -95 -106 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inn dir=in}
L 4 -120 -60 -100 -60 {}
T {inn} -95 -66 0 0 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=cb dir=inout}
L 4 100 -100 120 -100 {}
T {cb} 95 -106 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=o1 dir=out}
L 4 100 -60 120 -60 {}
T {o1} 95 -66 0 1 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vbn dir=in}
L 4 -120 -20 -100 -20 {}
T {vbn} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vcn dir=in}
L 4 -120 20 -100 20 {}
T {vcn} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vbp dir=in}
L 4 -120 60 -100 60 {}
T {vbp} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=vcp dir=in}
L 4 -120 100 -100 100 {}
T {vcp} -95 94 0 0 0.2 0.2 {}
T {@symname} -100 165 0 0 0.3 0.3 {}
T {@name} -100 -175 0 0 0.2 0.2 {}
