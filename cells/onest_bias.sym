v {xschem version=3.4.7 file_version=1.2}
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
L 4 -120 0 -100 0 {}
L 4 100 -80 120 -80 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 100 40 120 40 {}
L 4 100 80 120 80 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=ibias dir=in}
B 5 117.5 -82.5 122.5 -77.5 {name=vbn dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=vcn dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=vbp dir=out}
B 5 117.5 37.5 122.5 42.5 {name=vcp dir=out}
B 5 117.5 77.5 122.5 82.5 {name=vab dir=out}
T {@symname} -100 145 0 0 0.3 0.3 {}
T {@name} -100 -155 0 0 0.2 0.2 {}
T {ibias} -95 -6 0 0 0.2 0.2 {}
T {vbn} 95 -86 0 1 0.2 0.2 {}
T {vcn} 95 -46 0 1 0.2 0.2 {}
T {vbp} 95 -6 0 1 0.2 0.2 {}
T {vcp} 95 34 0 1 0.2 0.2 {}
T {vab} 95 74 0 1 0.2 0.2 {}
T {vdd} -10 -116 0 0 0.2 0.2 {}
T {vss} -10 102 0 0 0.2 0.2 {}
