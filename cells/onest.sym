v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* onest: include cells/onest.spice and the leaf netlists"
}
V {}
S {}
E {}
L 4 -100 -120 -100 120 {}
L 4 -100 -120 140 0 {}
L 4 -100 120 140 0 {}
L 4 -80 -40 -64 -40 {}
L 4 -72 -48 -72 -32 {}
L 4 -80 40 -64 40 {}
B 5 -42.5 -162.5 -37.5 -157.5 {name=vdd dir=inout}
L 4 -40 -160 -40 -90 {}
T {vdd} -45 -160 0 1 0.2 0.2 {}
B 5 -42.5 157.5 -37.5 162.5 {name=vss dir=inout}
L 4 -40 90 -40 160 {}
T {vss} -45 145 0 1 0.2 0.2 {}
B 5 17.5 -162.5 22.5 -157.5 {name=vddo dir=inout}
L 4 20 -160 20 -60 {}
T {vddo} 25 -160 0 0 0.2 0.2 {}
B 5 17.5 157.5 22.5 162.5 {name=vsso dir=inout}
L 4 20 60 20 160 {}
T {vsso} 25 145 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=ibias dir=in}
L 4 -140 100 -100 100 {}
T {ibias} -135 102 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=inp dir=in}
L 4 -140 -40 -100 -40 {}
T {inp} -135 -58 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=inn dir=in}
L 4 -140 40 -100 40 {}
T {inn} -135 22 0 0 0.2 0.2 {}
B 5 177.5 -2.5 182.5 2.5 {name=out dir=out}
L 4 140 0 180 0 {}
T {out} 175 -18 0 1 0.2 0.2 {}
B 5 177.5 77.5 182.5 82.5 {name=outc dir=out}
L 4 80 30 80 80 {}
L 4 80 80 180 80 {}
T {outc} 175 62 0 1 0.2 0.2 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 70 -90 0 0 0.2 0.2 {}
