v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -40 100 -40 {}
L 4 100 -40 100 40 {}
L 4 100 40 -100 40 {}
L 4 -100 40 -100 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 -60 0 -40 {}
T {vdd} -10 -36 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 40 0 60 {}
T {vss} -10 22 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=o1 dir=inout}
L 4 100 0 120 0 {}
T {o1} 95 -6 0 1 0.2 0.2 {}
T {@symname} -100 65 0 0 0.3 0.3 {}
T {@name} -100 -75 0 0 0.2 0.2 {}
