v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -60 0 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -60 560 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 460 460 0 0 {name=p3 lab=o1}
C {devices/opin.sym} 1300 320 0 0 {name=p4 lab=o2}
C {devices/opin.sym} 1880 320 0 0 {name=p5 lab=gn}
C {devices/ipin.sym} -60 460 0 0 {name=p6 lab=vbn}
C {devices/ipin.sym} 1260 480 0 1 {name=p7 lab=vab}
C {devices/ipin.sym} 1840 480 0 1 {name=p8 lab=van}
T {cascode bias} 20 -90 0 0 0.4 0.4 {}
T {Gm2 input} 500 -90 0 0 0.4 0.4 {}
T {x3 into o2, the MP gate} 860 -90 0 0 0.4 0.4 {}
T {x1 into gn, the MN gate} 1440 -90 0 0 0.4 0.4 {}
N -60 0 2000 0 {lab=vdd}
N -60 560 2000 560 {lab=vss}
N 100 0 100 70 {lab=vdd}
N 100 100 210 100 {lab=vdd}
N 100 220 210 220 {lab=vdd}
N 210 220 210 0 {lab=vdd}
N 100 130 100 190 {lab=r11}
N 60 100 60 160 {lab=r11}
N 60 160 100 160 {lab=r11}
C {devices/lab_pin.sym} 100 180 0 1 {name=l1 sig_type=std_logic lab=r11}
N 100 250 100 430 {lab=vcs}
N 60 220 60 280 {lab=vcs}
N 60 280 100 280 {lab=vcs}
C {devices/lab_pin.sym} 100 340 0 1 {name=l2 sig_type=std_logic lab=vcs}
N -60 460 60 460 {lab=vbn}
N 100 490 100 560 {lab=vss}
N 100 460 210 460 {lab=vss}
N 210 460 210 560 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 100 0 0 {name=MC1
L=1.4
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
T {Replica of M12 at a quarter
of its current density} 230 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 220 0 0 {name=MC2
L=1.4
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
T {vcs: one VSG below
the M12 level} 230 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 460 0 0 {name=MC3
L=6.6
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
T {0.6 uA for the cascode bias} 110 400 0 0 0.2 0.2 {}
N 600 0 600 70 {lab=vdd}
N 600 100 490 100 {lab=vdd}
N 490 100 490 0 {lab=vdd}
N 640 100 640 160 {lab=d11}
N 640 160 600 160 {lab=d11}
N 640 100 880 100 {lab=d11}
N 600 130 600 430 {lab=d11}
C {devices/lab_pin.sym} 600 290 0 1 {name=l10 sig_type=std_logic lab=d11}
N 460 460 560 460 {lab=o1}
N 600 490 600 560 {lab=vss}
N 600 460 710 460 {lab=vss}
N 710 460 710 560 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 100 0 1 {name=M12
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
model=pfet_01v8_lvt
spiceprefix=X
}
T {Mirror diode. Short and
small, so the d11 pole
stays above 200 MHz} 610 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 460 0 0 {name=M11
L=0.5
W=0.7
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
T {Gm2 input, 2.4 uA. VGS
keeps o1 above cb by 0.12 V
at every corner} 610 370 0 0 0.2 0.2 {}
N 920 0 920 70 {lab=vdd}
N 920 100 1030 100 {lab=vdd}
N 920 220 1030 220 {lab=vdd}
N 1030 220 1030 0 {lab=vdd}
N 920 130 920 190 {lab=c13}
C {devices/lab_pin.sym} 920 160 0 1 {name=l3 sig_type=std_logic lab=c13}
N 880 220 840 220 {lab=vcs}
C {devices/lab_pin.sym} 840 220 0 0 {name=l4 sig_type=std_logic lab=vcs}
N 920 250 920 430 {lab=o2}
N 920 320 1300 320 {lab=o2}
N 1200 320 1200 370 {lab=o2}
N 1180 400 1140 400 {lab=vss}
N 1140 400 1140 560 {lab=vss}
N 1200 430 1200 480 {lab=vab}
N 1200 480 1260 480 {lab=vab}
N 880 460 840 460 {lab=vbn}
C {devices/lab_pin.sym} 840 460 0 0 {name=l5 sig_type=std_logic lab=vbn}
N 920 490 920 560 {lab=vss}
N 920 460 1030 460 {lab=vss}
N 1030 460 1030 560 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 100 0 0 {name=M13
L=0.35
W=1
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {Times 3 into o2, the MP gate} 1050 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 220 0 0 {name=M13C
L=0.35
W=1
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {Cascode: M13 sees the VSD
of M12, so the two gate
currents keep their ratio} 1050 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 460 0 0 {name=M14
L=4
W=6.26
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
T {6.26 uA: 1 uA below M13
at balance, the class-AB
drive makes it up} 930 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 400 0 0 {name=RO
W=0.35
L=86.2
model=res_high_po
spiceprefix=X
mult=1}
T {About 80 kOhm: the o2 pole near
10 MHz, low enough gain for the
20 pF inner loop} 1210 500 0 0 0.2 0.2 {}
N 1500 0 1500 70 {lab=vdd}
N 1500 100 1610 100 {lab=vdd}
N 1500 220 1610 220 {lab=vdd}
N 1610 220 1610 0 {lab=vdd}
N 1460 100 1420 100 {lab=d11}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l6 sig_type=std_logic lab=d11}
N 1500 130 1500 190 {lab=c13n}
C {devices/lab_pin.sym} 1500 160 0 1 {name=l7 sig_type=std_logic lab=c13n}
N 1460 220 1420 220 {lab=vcs}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l8 sig_type=std_logic lab=vcs}
N 1500 250 1500 430 {lab=gn}
N 1500 320 1880 320 {lab=gn}
N 1780 320 1780 370 {lab=gn}
N 1760 400 1720 400 {lab=vss}
N 1720 400 1720 560 {lab=vss}
N 1780 430 1780 480 {lab=van}
N 1780 480 1840 480 {lab=van}
N 1460 460 1420 460 {lab=vbn}
C {devices/lab_pin.sym} 1420 460 0 0 {name=l9 sig_type=std_logic lab=vbn}
N 1500 490 1500 560 {lab=vss}
N 1500 460 1610 460 {lab=vss}
N 1610 460 1610 560 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 100 0 0 {name=M13N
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
model=pfet_01v8_lvt
spiceprefix=X
}
T {Times 1 into gn: the MN gate is
five times lighter than the MP gate} 1630 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 220 0 0 {name=M13NC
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
model=pfet_01v8_lvt
spiceprefix=X
}
T {Cascode of M13N} 1630 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 460 0 0 {name=M14N
L=4
W=3.42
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
T {3.42 uA: 1 uA above
M13N, MQN makes it up} 1510 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1780 400 0 0 {name=RN
W=0.35
L=675
model=res_high_po
spiceprefix=X
mult=1}
T {About 630 kOhm for
the light gn node} 1790 500 0 0 0.2 0.2 {}
