v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference-branch switch, gate at vdd.
L=0.15 keeps its drop near 3 mV.
Place of the later power-down switch.} 30 -28 0 0 0.2 0.2 {}
T {L=4: 1 uA reference diode, long for
output resistance and matching} 30 172 0 0 0.2 0.2 {}
T {W=16 diode at 3 uA sets vbp. M3, M4 (W=24)
then carry 4.5 uA and MB6 (W=8) 1.5 uA.
L=8 like the PMOS sources it copies} 410 -188 0 0 0.2 0.2 {}
T {x3 of MB1: 3 uA into MB3} 410 172 0 0 0.2 0.2 {}
T {L=8, W=0.42: weak diode, Vgs near 1.28 V
puts vcp at 0.52 V, so M3, M4 keep
0.5 V across them (Vdsat 0.23 V)} 790 -188 0 0 0.2 0.2 {}
T {1 uA sink for the vcp diode} 790 172 0 0 0.2 0.2 {}
T {x1 of vbp: 1.5 uA into the vcn diode} 1170 -188 0 0 0.2 0.2 {}
T {L=8, W=0.42: weak diode puts vcn
near 1.09 V, so M9, M10 keep 0.36 V
across them (Vdsat 0.18 V)} 1170 172 0 0 0.2 0.2 {}
T {One MP unit (L=0.18, W=2) as a diode
at 1 uA. vab is the o2 level that gives
the output its quiescent current by ratio} 1550 -188 0 0 0.2 0.2 {}
T {1 uA sink for the class-AB replica} 1550 172 0 0 0.2 0.2 {}
N -240 -340 1540 -340 {lab=vdd}
N -240 260 1540 260 {lab=vss}
N 20 -60 80 -60 {lab=vss}
N -40 -60 -20 -60 {lab=vdd}
N -240 -160 20 -160 {lab=ibias}
N 20 -160 20 -90 {lab=ibias}
N 20 140 80 140 {lab=vss}
N 20 -30 20 110 {lab=vbn}
N -60 70 20 70 {lab=vbn}
N -60 70 -60 140 {lab=vbn}
N -60 140 -20 140 {lab=vbn}
N 20 170 20 260 {lab=vss}
N 400 -220 460 -220 {lab=vdd}
N 400 -340 400 -250 {lab=vdd}
N 400 140 460 140 {lab=vss}
N 340 140 360 140 {lab=vbn}
N 400 -190 400 110 {lab=vbp}
N 320 -150 400 -150 {lab=vbp}
N 320 -220 320 -150 {lab=vbp}
N 320 -220 360 -220 {lab=vbp}
N 400 170 400 260 {lab=vss}
N 780 -220 840 -220 {lab=vdd}
N 780 -340 780 -250 {lab=vdd}
N 780 140 840 140 {lab=vss}
N 720 140 740 140 {lab=vbn}
N 780 -190 780 110 {lab=vcp}
N 700 -150 780 -150 {lab=vcp}
N 700 -220 700 -150 {lab=vcp}
N 700 -220 740 -220 {lab=vcp}
N 780 170 780 260 {lab=vss}
N 1160 -220 1220 -220 {lab=vdd}
N 1100 -220 1120 -220 {lab=vbp}
N 1160 -340 1160 -250 {lab=vdd}
N 1160 140 1220 140 {lab=vss}
N 1160 -190 1160 110 {lab=vcn}
N 1080 70 1160 70 {lab=vcn}
N 1080 70 1080 140 {lab=vcn}
N 1080 140 1120 140 {lab=vcn}
N 1160 170 1160 260 {lab=vss}
N 1540 -220 1600 -220 {lab=vdd}
N 1540 -340 1540 -250 {lab=vdd}
N 1540 140 1600 140 {lab=vss}
N 1480 140 1500 140 {lab=vbn}
N 1540 -190 1540 110 {lab=vab}
N 1460 -150 1540 -150 {lab=vab}
N 1460 -220 1460 -150 {lab=vab}
N 1460 -220 1500 -220 {lab=vab}
N 1540 170 1540 260 {lab=vss}
C {devices/iopin.sym} -240 -340 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -240 260 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -240 -160 0 0 {name=p3 lab=ibias}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MB0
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
C {devices/lab_pin.sym} 80 -60 0 1 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 -60 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MB1
L=4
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
C {devices/lab_pin.sym} 80 140 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 70 0 0 {name=l4 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -220 0 0 {name=MB3
L=8
W=16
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
C {devices/lab_pin.sym} 460 -220 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 380 140 0 0 {name=MB2
L=4
W=1
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 140 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 140 0 0 {name=l7 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l8 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -220 0 0 {name=MB5
L=8
W=0.42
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
C {devices/lab_pin.sym} 840 -220 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 760 140 0 0 {name=MB4
L=4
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
C {devices/lab_pin.sym} 840 140 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 140 0 0 {name=l11 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 700 -150 0 0 {name=l12 sig_type=std_logic lab=vcp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -220 0 0 {name=MB6
L=8
W=8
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
C {devices/lab_pin.sym} 1220 -220 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 -220 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 1140 140 0 0 {name=MB7
L=8
W=0.42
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
C {devices/lab_pin.sym} 1220 140 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 70 0 0 {name=l16 sig_type=std_logic lab=vcn}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -220 0 0 {name=MB9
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
C {devices/lab_pin.sym} 1600 -220 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1520 140 0 0 {name=MB8
L=4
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
C {devices/lab_pin.sym} 1600 140 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 140 0 0 {name=l19 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1460 -150 0 0 {name=l20 sig_type=std_logic lab=vab}
C {devices/opin.sym} 1920 -120 0 0 {name=p4 lab=vbn}
C {devices/opin.sym} 1920 -80 0 0 {name=p5 lab=vcn}
C {devices/opin.sym} 1920 -40 0 0 {name=p6 lab=vbp}
C {devices/opin.sym} 1920 0 0 0 {name=p7 lab=vcp}
C {devices/opin.sym} 1920 40 0 0 {name=p8 lab=vab}
