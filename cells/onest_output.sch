v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {class-AB drive} 420 -540 0 0 0.5 0.5 {}
T {minimum selector} 1200 -540 0 0 0.5 0.5 {}
T {current sense} 2100 -540 0 0 0.5 0.5 {}
T {output devices} 2800 -540 0 0 0.5 0.5 {}
N 40 -440 2500 -440 {lab=vdd}
N 40 440 2500 440 {lab=vss}
N 2740 -440 3140 -440 {lab=vddo}
N 2740 440 3140 440 {lab=vsso}
C {devices/iopin.sym} 40 -440 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 440 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} 3140 -440 0 0 {name=p3 lab=vddo}
C {devices/iopin.sym} 3140 440 0 0 {name=p4 lab=vsso}
C {devices/ipin.sym} 80 -240 0 0 {name=p5 lab=o1}
C {devices/ipin.sym} 80 240 0 0 {name=p6 lab=o2}
C {devices/ipin.sym} 80 -120 0 0 {name=p7 lab=gn}
C {devices/opin.sym} 3140 0 0 0 {name=p8 lab=out}
C {devices/ipin.sym} 80 0 0 0 {name=p9 lab=vbn}

C {sky130_fd_pr/res_high_po.sym} 460 -360 0 0 {name=RQP
W=0.35
L=292.4
model=res_high_po
spiceprefix=X
mult=1}
T {Same as RQN} 480 -300 0 0 0.2 0.2 {}
N 460 -440 460 -390 {lab=vdd}
N 460 -330 460 -190 {lab=qp}
C {devices/lab_wire.sym} 460 -250 0 0 {name=p10 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 440 -360 0 0 {name=l1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -160 0 1 {name=MQP
L=2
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
T {Pulls o2 down through MNP2} 280 -110 0 0 0.2 0.2 {}
N 460 -160 360 -160 {lab=vdd}
C {devices/lab_pin.sym} 360 -160 0 0 {name=l2 sig_type=std_logic lab=vdd}
N 460 -130 460 330 {lab=np}
C {devices/lab_wire.sym} 460 100 0 0 {name=p12 sig_type=std_logic lab=np}
C {sky130_fd_pr/nfet_01v8.sym} 440 360 0 0 {name=MNP
L=1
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
T {Turns MQP round} 480 240 0 0 0.2 0.2 {}
N 460 360 460 390 {lab=vss}
N 460 390 460 440 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 360 0 1 {name=MNP2
L=1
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
T {Pulls o2 down} 180 260 0 0 0.2 0.2 {}
N 300 360 300 390 {lab=vss}
N 300 390 300 440 {lab=vss}
N 340 360 420 360 {lab=np}
N 380 360 380 290 {lab=np}
N 380 290 460 290 {lab=np}
N 300 330 300 240 {lab=o2}
N 80 240 300 240 {lab=o2}

C {sky130_fd_pr/res_high_po.sym} 640 -360 0 0 {name=RQN
W=0.35
L=292.4
model=res_high_po
spiceprefix=X
mult=1}
T {280 kOhm: about 1 uA drive,
low gain for a slow loop} 680 -300 0 0 0.2 0.2 {}
N 640 -440 640 -390 {lab=vdd}
N 640 -330 640 -190 {lab=qn}
C {devices/lab_wire.sym} 640 -250 0 0 {name=p11 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 620 -360 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -160 0 0 {name=MQN
L=2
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
T {Raises gn when the minimum is low} 660 -110 0 0 0.2 0.2 {}
N 640 -160 740 -160 {lab=vdd}
C {devices/lab_pin.sym} 740 -160 0 1 {name=l4 sig_type=std_logic lab=vdd}
N 640 -130 640 -60 {lab=gn}
C {devices/lab_pin.sym} 640 -60 0 0 {name=l5 sig_type=std_logic lab=gn}
N 500 -160 600 -160 {lab=dw}
N 550 -160 550 40 {lab=dw}
N 550 40 1220 40 {lab=dw}
C {devices/lab_wire.sym} 760 40 0 0 {name=p13 sig_type=std_logic lab=dw}

C {sky130_fd_pr/cap_mim_m3_1.sym} 820 360 0 0 {name=CQ model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
T {0.49 pF: class-AB loop
well below the amplifier's
own crossover} 640 240 0 0 0.2 0.2 {}
N 820 40 820 330 {lab=dw}
N 820 390 820 440 {lab=vss}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -360 0 1 {name=MW
L=2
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
T {Mirror load,
integrating node dw} 1240 -310 0 0 0.2 0.2 {}
N 1220 -440 1220 -390 {lab=vdd}
N 1220 -390 1220 -360 {lab=vdd}
N 1220 -330 1220 110 {lab=dw}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -360 0 0 {name=MR
L=2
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
T {Mirror load} 1520 -300 0 0 0.2 0.2 {}
N 1500 -440 1500 -390 {lab=vdd}
N 1500 -390 1500 -360 {lab=vdd}
N 1260 -360 1460 -360 {lab=dr}
C {devices/lab_wire.sym} 1360 -360 0 0 {name=p14 sig_type=std_logic lab=dr}
N 1420 -360 1420 -290 {lab=dr}
N 1420 -290 1500 -290 {lab=dr}
N 1500 -330 1500 110 {lab=dr}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 140 0 0 {name=MMA
L=1
W=2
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
T {Selector: the higher of
sa and sb, the smaller
output current, wins} 860 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 140 0 0 {name=l6 sig_type=std_logic lab=sa}
N 1000 110 1000 40 {lab=dw}
N 1000 170 1000 220 {lab=ss}
N 1000 140 1080 140 {lab=vss}
C {devices/lab_pin.sym} 1080 140 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 140 0 0 {name=MMB
L=1
W=2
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
T {Selector, MP side} 1180 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 140 0 0 {name=l8 sig_type=std_logic lab=sb}
N 1220 170 1220 220 {lab=ss}
N 1220 140 1300 140 {lab=vss}
C {devices/lab_pin.sym} 1300 140 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 140 0 1 {name=MMR
L=1
W=2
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
T {Selector,
reference side} 1560 70 0 0 0.2 0.2 {}
N 1500 170 1500 220 {lab=ss}
N 1500 140 1420 140 {lab=vss}
C {devices/lab_pin.sym} 1420 140 0 0 {name=l10 sig_type=std_logic lab=vss}
N 1540 140 1700 140 {lab=sr}
C {devices/lab_wire.sym} 1640 140 0 0 {name=p16 sig_type=std_logic lab=sr}
N 1000 220 1500 220 {lab=ss}
C {devices/lab_wire.sym} 1120 220 0 0 {name=p15 sig_type=std_logic lab=ss}
C {sky130_fd_pr/nfet_01v8.sym} 1340 360 0 0 {name=MT
L=16
W=0.5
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
T {0.125 uA tail: slow class-AB loop} 1380 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 360 0 0 {name=l11 sig_type=std_logic lab=vbn}
N 1360 220 1360 330 {lab=ss}
N 1360 360 1360 390 {lab=vss}
N 1360 390 1360 440 {lab=vss}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -360 0 0 {name=MDR
L=1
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
T {Reference level
for the minimum} 1720 -300 0 0 0.2 0.2 {}
N 1700 -440 1700 -390 {lab=vdd}
N 1700 -390 1700 -360 {lab=vdd}
N 1660 -360 1640 -360 {lab=sr}
N 1640 -360 1640 -290 {lab=sr}
N 1640 -290 1700 -290 {lab=sr}
N 1700 -330 1700 330 {lab=sr}
C {sky130_fd_pr/nfet_01v8.sym} 1680 360 0 0 {name=MIR
L=4
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {2 uA reference: sets
the quiescent current
near 27 uA} 1720 230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1660 360 0 0 {name=l12 sig_type=std_logic lab=vbn}
N 1700 360 1700 390 {lab=vss}
N 1700 390 1700 440 {lab=vss}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 -360 0 0 {name=MDA
L=1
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
T {sa falls as MN
current rises} 1920 -260 0 0 0.2 0.2 {}
N 1900 -440 1900 -390 {lab=vdd}
N 1900 -390 1900 -360 {lab=vdd}
N 1860 -360 1840 -360 {lab=sa}
N 1840 -360 1840 -290 {lab=sa}
N 1840 -290 1900 -290 {lab=sa}
N 1900 -330 1900 -220 {lab=sa}
C {devices/lab_pin.sym} 1900 -220 0 0 {name=l13 sig_type=std_logic lab=sa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 -360 0 0 {name=MDB3
L=1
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
T {sb falls as MP current rises} 2120 -310 0 0 0.2 0.2 {}
N 2100 -440 2100 -390 {lab=vdd}
N 2100 -390 2100 -360 {lab=vdd}
N 2060 -360 2040 -360 {lab=sb}
N 2040 -360 2040 -290 {lab=sb}
N 2040 -290 2100 -290 {lab=sb}
N 2100 -330 2100 330 {lab=sb}
N 2100 0 2060 0 {lab=sb}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l14 sig_type=std_logic lab=sb}
C {sky130_fd_pr/nfet_01v8.sym} 2120 360 0 1 {name=MDB2
L=1
W=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {Times 4, so both senses reach
the selector at the same density} 1880 250 0 0 0.2 0.2 {}
N 2100 360 2100 390 {lab=vss}
N 2100 390 2100 440 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2260 360 0 0 {name=MDB
L=1
W=2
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
T {Turns the MP sense round} 2300 240 0 0 0.2 0.2 {}
N 2280 360 2280 390 {lab=vss}
N 2280 390 2280 440 {lab=vss}
N 2140 360 2240 360 {lab=sp}
N 2200 360 2200 290 {lab=sp}
N 2200 290 2280 290 {lab=sp}
N 2280 330 2280 -240 {lab=sp}
N 2280 -240 2500 -240 {lab=sp}
C {devices/lab_wire.sym} 2400 -240 0 0 {name=p17 sig_type=std_logic lab=sp}
N 2500 -240 2500 -330 {lab=sp}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -360 0 1 {name=MPS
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
T {Sense: one whole MP unit, 1/48.
A narrower copy mismatches at fs} 2520 -310 0 0 0.2 0.2 {}
N 2500 -440 2500 -390 {lab=vdd}
N 2500 -390 2500 -360 {lab=vdd}
N 2540 -360 2700 -360 {lab=o2}
C {devices/lab_pin.sym} 2620 -360 0 0 {name=l15 sig_type=std_logic lab=o2}
C {sky130_fd_pr/nfet_01v8.sym} 2520 360 0 1 {name=MNS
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
T {Sense: one whole MN unit, 1/16} 2520 280 0 0 0.2 0.2 {}
N 2500 360 2500 390 {lab=vss}
N 2500 390 2500 440 {lab=vss}
N 2500 330 2500 200 {lab=sa}
C {devices/lab_pin.sym} 2500 200 0 0 {name=l16 sig_type=std_logic lab=sa}
N 2540 360 2700 360 {lab=gn}
C {devices/lab_pin.sym} 2620 360 0 0 {name=l17 sig_type=std_logic lab=gn}

C {sky130_fd_pr/pfet_01v8.sym} 2720 -360 0 0 {name=MP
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
T {GmL: 27 uA idle, 110 uA at 1.4 V
within 0.22 V of vdd at ss, 1.62 V} 2760 -310 0 0 0.2 0.2 {}
N 2740 -440 2740 -390 {lab=vddo}
N 2740 -360 2840 -360 {lab=vdd}
C {devices/lab_pin.sym} 2840 -360 0 1 {name=l18 sig_type=std_logic lab=vdd}
N 2740 -330 2740 330 {lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 2720 360 0 0 {name=MN
L=0.15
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
T {Sinking device, 27 uA idle} 2760 270 0 0 0.2 0.2 {}
N 2740 390 2740 440 {lab=vsso}
N 2740 360 2840 360 {lab=vss}
C {devices/lab_pin.sym} 2840 360 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2980 360 0 0 {name=MF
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
T {Gmf: copy of M11 on o1,
idles at 2.4 uA} 3020 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2960 360 0 0 {name=l20 sig_type=std_logic lab=o1}
N 3000 390 3000 440 {lab=vsso}
N 3000 360 3100 360 {lab=vss}
C {devices/lab_pin.sym} 3100 360 0 1 {name=l21 sig_type=std_logic lab=vss}
N 3000 330 3000 0 {lab=out}
N 2740 0 3140 0 {lab=out}
