v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 520 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -200 190 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} 420 340 0 0 {name=p4 lab=vbn}
C {devices/opin.sym} 1000 180 0 0 {name=p5 lab=vcn}
C {devices/opin.sym} 700 270 0 0 {name=p6 lab=vbp}
C {devices/opin.sym} 1750 270 0 0 {name=p7 lab=vcp}
C {devices/opin.sym} 2100 270 0 0 {name=p8 lab=vab}
C {devices/opin.sym} 1400 270 0 0 {name=p9 lab=van}
T {1 uA reference} 120 -90 0 0 0.4 0.4 {}
T {vbp} 560 -90 0 0 0.4 0.4 {}
T {vcn: replica of M7 and MG} 840 -90 0 0 0.4 0.4 {}
T {van} 1260 -90 0 0 0.4 0.4 {}
T {vcp: PMOS cascode bias} 1580 -90 0 0 0.4 0.4 {}
T {vab: one MP unit} 1940 -90 0 0 0.4 0.4 {}
N -200 0 2200 0 {lab=vdd}
N -200 520 2200 520 {lab=vss}
N -200 190 300 190 {lab=ibias}
N 300 190 300 230 {lab=ibias}
N 340 260 360 260 {lab=vdd}
N 360 260 360 0 {lab=vdd}
N 300 260 190 260 {lab=vss}
N 190 260 190 520 {lab=vss}
N 300 290 300 390 {lab=vbn}
N 300 340 420 340 {lab=vbn}
N 340 420 340 360 {lab=vbn}
N 340 360 300 360 {lab=vbn}
N 340 420 560 420 {lab=vbn}
N 300 420 190 420 {lab=vss}
N 300 450 300 520 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 260 0 1 {name=MB0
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
model=nfet_01v8_lvt
spiceprefix=X
}
T {Series switch, always on, leaves room
for a power-down gate. lvt because its
source sits at vbn: a standard device
put ibias at 2.3 V at ss_cold} 170 220 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 420 0 1 {name=MB1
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
T {1 uA reference diode.
L = 4 for matching} 170 400 0 1 0.2 0.2 {}
N 600 0 600 70 {lab=vdd}
N 600 100 490 100 {lab=vdd}
N 490 100 490 0 {lab=vdd}
N 640 100 640 160 {lab=vbp}
N 640 160 600 160 {lab=vbp}
N 640 100 860 100 {lab=vbp}
N 600 130 600 390 {lab=vbp}
N 600 270 700 270 {lab=vbp}
N 600 450 600 520 {lab=vss}
N 600 420 710 420 {lab=vss}
N 710 420 710 520 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 100 0 1 {name=MB3
L=8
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
T {Source diode at 0.5 uA/um,
L = 8: Vsat 0.33 V and
low gm for noise} 590 140 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 420 0 0 {name=MB2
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
T {1 uA into MB3} 610 360 0 0 0.2 0.2 {}
N 900 0 900 70 {lab=vdd}
N 900 100 1010 100 {lab=vdd}
N 1010 100 1010 0 {lab=vdd}
N 900 130 900 230 {lab=vcn}
N 900 180 1000 180 {lab=vcn}
N 860 260 860 210 {lab=vcn}
N 860 210 900 210 {lab=vcn}
N 900 290 900 390 {lab=vcm}
C {devices/lab_pin.sym} 900 320 0 1 {name=l1 sig_type=std_logic lab=vcm}
N 860 420 860 360 {lab=vcm}
N 860 360 900 360 {lab=vcm}
N 900 260 1010 260 {lab=vss}
N 1010 260 1010 520 {lab=vss}
N 900 420 1010 420 {lab=vss}
N 900 450 900 520 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 100 0 0 {name=MB6
L=8
W=2.5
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
T {1.25 uA into the vcn stack} 910 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 260 0 0 {name=MB7
L=0.35
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {Replica of M7 and M8 at
their current density} 1030 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 420 0 0 {name=MB10
L=0.35
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {Replica of MG: vcn is the
g8 level of the boosted buffer} 1030 330 0 0 0.2 0.2 {}
N 1300 0 1300 70 {lab=vdd}
N 1300 100 1410 100 {lab=vdd}
N 1410 100 1410 0 {lab=vdd}
N 1260 100 1220 100 {lab=vbp}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l2 sig_type=std_logic lab=vbp}
N 1300 130 1300 390 {lab=van}
N 1300 270 1400 270 {lab=van}
N 1260 420 1260 360 {lab=van}
N 1260 360 1300 360 {lab=van}
N 1300 450 1300 520 {lab=vss}
N 1300 420 1410 420 {lab=vss}
N 1410 420 1410 520 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 100 0 0 {name=MB11
L=8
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
T {1 uA into MB12} 1310 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 420 0 0 {name=MB12
L=0.15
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
T {Narrow MN unit: van is near the
MN gate level, RN returns here} 1310 310 0 0 0.2 0.2 {}
N 1650 0 1650 70 {lab=vdd}
N 1650 100 1760 100 {lab=vdd}
N 1760 100 1760 0 {lab=vdd}
N 1610 100 1610 160 {lab=vcp}
N 1610 160 1650 160 {lab=vcp}
N 1650 130 1650 390 {lab=vcp}
N 1650 270 1750 270 {lab=vcp}
N 1610 420 1570 420 {lab=vbn}
C {devices/lab_pin.sym} 1570 420 0 0 {name=l3 sig_type=std_logic lab=vbn}
N 1650 450 1650 520 {lab=vss}
N 1650 420 1760 420 {lab=vss}
N 1760 420 1760 520 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1630 100 0 0 {name=MB5
L=8
W=0.55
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
T {Weak diode: vcp about 1.2 V below vdd.
W = 0.55 leaves M5 and M6 0.1 V at
ss_hot and M3 and M4 0.1 V at ff_cold} 1660 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1630 420 0 0 {name=MB4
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
T {1 uA into MB5} 1660 360 0 0 0.2 0.2 {}
N 2000 0 2000 70 {lab=vdd}
N 2000 100 2110 100 {lab=vdd}
N 2110 100 2110 0 {lab=vdd}
N 1960 100 1960 160 {lab=vab}
N 1960 160 2000 160 {lab=vab}
N 2000 130 2000 390 {lab=vab}
N 2000 270 2100 270 {lab=vab}
N 1960 420 1920 420 {lab=vbn}
C {devices/lab_pin.sym} 1920 420 0 0 {name=l4 sig_type=std_logic lab=vbn}
N 2000 450 2000 520 {lab=vss}
N 2000 420 2110 420 {lab=vss}
N 2110 420 2110 520 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1980 100 0 0 {name=MB9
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
T {One MP unit: vab is the MP gate
level for 48 uA, RO returns here} 2010 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 420 0 0 {name=MB8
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
T {1 uA into MB9} 2010 360 0 0 0.2 0.2 {}
