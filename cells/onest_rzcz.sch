v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rz-Cz compensation} -180 -360 0 0 0.4 0.4 {}
C {devices/iopin.sym} -180 -280 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -180 -20 0 1 {name=p3 lab=vss}
C {devices/iopin.sym} -180 -200 0 1 {name=p2 lab=o1}
N -180 -280 120 -280 {lab=vdd}
N -180 -20 120 -20 {lab=vss}
N -180 -200 0 -200 {lab=o1}
N -20 -170 -100 -170 {lab=vdd}
N -100 -170 -100 -280 {lab=vdd}
N 0 -140 0 -110 {lab=rz}
C {devices/lab_pin.sym} 0 -125 0 1 {name=l1 sig_type=std_logic lab=rz}
N 0 -50 0 -20 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -170 0 0 {name=RZ
W=0.35
L=2.66
model=res_high_po
spiceprefix=X
mult=1}
T {3.6 kOhm keeps the inner Cm loop
stable at 20 pF and 1.4 V. Body on vdd,
the n-well it is drawn in} 140 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -80 0 0 {name=CZ model=cap_mim_m3_1 W=26.5 L=26.5 MF=1 spiceprefix=X}
T {1.4 pF to vss, the rail of M11's source, so
supply ripple does not reach the second stage.
Zero of Rz Cz near 31 MHz, above the o2 and gn poles} 140 -100 0 0 0.2 0.2 {}
