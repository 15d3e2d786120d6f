v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mirror diode, 4 uA, L=0.7 to keep its
pole high. The single PMOS
mirror keeps the stage non-inverting} 10 -188 0 1 0.2 0.2 {}
T {x4 of M12: 16 uA into o2. Gm2 = 4 gm(M11) = 0.26 mS} 330 -188 0 0 0.2 0.2 {}
T {Input at 4 uA. Same unit as MN,
so Gmf follows it by ratio} 30 132 0 0 0.2 0.2 {}
T {x16 of MB1: 16 uA sink, for Gm2. L=4 so that
RO sets go2} 330 132 0 0 0.2 0.2 {}
T {About 137 kOhm: sets go2 (7 uS), so the
Rz-Cz doublet tracks Rz. Returned to
vab, the o2 replica, it carries almost
no DC current} 670 -40 0 0 0.2 0.2 {}
N -300 -340 320 -340 {lab=vdd}
N -300 260 320 260 {lab=vss}
N -40 -220 20 -220 {lab=vdd}
N 20 -340 20 -250 {lab=vdd}
N 320 -220 380 -220 {lab=vdd}
N 320 -340 320 -250 {lab=vdd}
N 60 -220 280 -220 {lab=d11}
N 20 -150 120 -150 {lab=d11}
N 120 -220 120 -150 {lab=d11}
N 20 100 80 100 {lab=vss}
N -300 100 -20 100 {lab=o1}
N 20 -190 20 70 {lab=d11}
N 20 130 20 260 {lab=vss}
N 320 100 380 100 {lab=vss}
N 260 100 280 100 {lab=vbn}
N 320 -190 320 70 {lab=o2}
N 320 130 320 260 {lab=vss}
N 320 -60 800 -60 {lab=o2}
N 580 -30 610 -30 {lab=vss}
N 560 0 560 40 {lab=vab}
C {devices/iopin.sym} -300 -340 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 260 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -300 100 0 0 {name=p3 lab=o1}
C {devices/ipin.sym} -300 -120 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -300 -80 0 0 {name=p5 lab=vab}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 -220 0 1 {name=M12
L=0.7
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -40 -220 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -220 0 0 {name=M13
L=0.7
W=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -220 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l3 sig_type=std_logic lab=d11}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M11
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 100 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M14
L=4
W=1
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 100 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 100 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/res_high_po.sym} 560 -30 2 0 {name=RO
W=0.35
L=150
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 610 -30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 40 0 0 {name=l8 sig_type=std_logic lab=vab}
C {devices/opin.sym} 800 -60 0 0 {name=p6 lab=o2}
