v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rz-Cz compensation} -180 -320 0 0 0.4 0.4 {}
C {devices/iopin.sym} -180 -240 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -180 0 0 1 {name=p2 lab=o1}
N -180 -240 120 -240 {lab=vdd}
N 0 -240 0 -210 {lab=vdd}
N 0 -150 0 -110 {lab=rz}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l1 sig_type=std_logic lab=rz}
N -20 -80 -100 -80 {lab=vdd}
N -100 -80 -100 -240 {lab=vdd}
N 0 -50 0 0 {lab=o1}
N -180 0 0 0 {lab=o1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -180 2 1 {name=CZ model=cap_mim_m3_1 W=26.5 L=26.5 MF=1 spiceprefix=X}
T {1.4 pF to vdd: zero of Rz Cz near
24 MHz, above the o2 and gn poles} 140 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -80 2 1 {name=RZ
W=0.35
L=3.8
model=res_high_po
spiceprefix=X
mult=1}
T {4.2 kOhm keeps the inner Cm loop
stable at 20 pF and 1.4 V} 140 -100 0 0 0.2 0.2 {}
