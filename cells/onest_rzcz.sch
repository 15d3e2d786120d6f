v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1.8 pF. Large, so that the inner
Cm loop gain Cm/Cz stays low} 100 -130 0 0 0.2 0.2 {}
T {About 6.4 kOhm: low, so that the inner
Cm loop stays stable at 20 pF and 1.4 V} 100 10 0 0 0.2 0.2 {}
N -160 -200 0 -200 {lab=vdd}
N 0 -200 0 -150 {lab=vdd}
N -50 20 -20 20 {lab=vdd}
N 0 -90 0 -10 {lab=rz}
N 0 50 0 100 {lab=o1}
N -160 100 0 100 {lab=o1}
C {devices/iopin.sym} -160 -200 0 1 {name=p1 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -120 2 0 {name=CZ model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 0 20 0 0 {name=RZ
W=0.35
L=5.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -50 20 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l2 sig_type=std_logic lab=rz}
C {devices/iopin.sym} -160 100 0 1 {name=p2 lab=o1}
