v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 100 0 120 0 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=o1 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=o2 dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=out dir=out}
B 5 -122.5 37.5 -117.5 42.5 {name=vbn dir=in}
T {@symname} -100 105 0 0 0.3 0.3 {}
T {@name} -100 -115 0 0 0.2 0.2 {}
T {o1} -95 -46 0 0 0.2 0.2 {}
T {o2} -95 -6 0 0 0.2 0.2 {}
T {vbn} -95 34 0 0 0.2 0.2 {}
T {out} 95 -6 0 1 0.2 0.2 {}
T {vdd} -10 -76 0 0 0.2 0.2 {}
T {vss} -10 62 0 0 0.2 0.2 {}
