v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=o1 dir=inout}
T {@symname} -60 65 0 0 0.3 0.3 {}
T {@name} -60 -75 0 0 0.2 0.2 {}
T {o1} -55 -6 0 0 0.2 0.2 {}
T {vdd} -10 -36 0 0 0.2 0.2 {}
