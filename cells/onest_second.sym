v {xschem version=3.4.7 file_version=1.2}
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
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 4 0 -120 0 -100 {}
T {vdd} -10 -96 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 0 120 0 100 {}
T {vss} -10 82 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=o1 dir=in}
L 4 -120 -60 -100 -60 {}
T {o1} -95 -66 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=o2 dir=out}
L 4 100 -60 120 -60 {}
T {o2} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=gn dir=out}
L 4 100 -20 120 -20 {}
T {gn} 95 -26 0 1 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vbn dir=in}
L 4 -120 -20 -100 -20 {}
T {vbn} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vab dir=in}
L 4 -120 20 -100 20 {}
T {vab} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=van dir=in}
L 4 -120 60 -100 60 {}
T {van} -95 54 0 0 0.2 0.2 {}
T {@symname} -100 125 0 0 0.3 0.3 {}
T {@name} -100 -135 0 0 0.2 0.2 {}
