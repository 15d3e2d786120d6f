v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {GmL: 48 units, 40 uA, gm 0.62 mS.
48 times the replica MB9.
Short L keeps Cp2 small} 630 -218 0 0 0.2 0.2 {}
T {Gmf: 12 units of M11 on o1,
40 uA, gm 0.67 mS} 630 182 0 0 0.2 0.2 {}
T {One MP unit on o2. Its copy of MP/48
against ML decides the clamp} 130 -88 0 0 0.2 0.2 {}
T {L=20 at vbn: 0.22 uA, the trip point.
MD acts when MP falls near 10 uA} 130 92 0 0 0.2 0.2 {}
T {Clamp: pulls o2 down so MP keeps
about 10 uA at the sinking end.
Off at quiescent} 390 -8 0 0 0.2 0.2 {}
N -300 -400 620 -400 {lab=vdd}
N -300 300 620 300 {lab=vss}
N 620 -250 680 -250 {lab=vdd}
N -300 -250 580 -250 {lab=o2}
N 620 -400 620 -280 {lab=vdd}
N 620 150 680 150 {lab=vss}
N -300 150 580 150 {lab=o1}
N 620 180 620 300 {lab=vss}
N 620 -220 620 120 {lab=out}
N 620 -50 1000 -50 {lab=out}
N 120 -120 180 -120 {lab=vdd}
N 60 -120 80 -120 {lab=o2}
N 60 -250 60 -120 {lab=o2}
N 120 -170 120 -150 {lab=vdd}
N 120 60 180 60 {lab=vss}
N 60 60 80 60 {lab=vbn}
N 120 -90 120 30 {lab=sen}
N 120 90 120 110 {lab=vss}
N 380 -40 440 -40 {lab=vdd}
N 120 -40 340 -40 {lab=sen}
N 380 -250 380 -70 {lab=o2}
N 380 -10 380 0 {lab=vss}
C {devices/iopin.sym} -300 -400 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 300 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -250 0 0 {name=p3 lab=o2}
C {devices/ipin.sym} -300 150 0 0 {name=p4 lab=o1}
C {devices/ipin.sym} -300 20 0 0 {name=p5 lab=vbn}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=MP
L=0.18
W=2
nf=1
mult=48
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -250 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MN
L=0.15
W=1
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 150 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/opin.sym} 1000 -50 0 0 {name=p6 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 100 -120 0 0 {name=MS
L=0.18
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -120 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=ML
L=20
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
C {devices/lab_pin.sym} 180 60 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 60 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 120 110 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -40 0 0 {name=MD
L=0.5
W=1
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
C {devices/lab_pin.sym} 440 -40 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -40 0 1 {name=l9 sig_type=std_logic lab=sen}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=vss}
