v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input pair} -120 480 0 0 0.4 0.4 {}
T {folded cascode} 560 -70 0 0 0.4 0.4 {}
T {current buffer feedback} 1140 -70 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 820 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -400 540 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 600 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} 1060 480 0 0 {name=p5 lab=cb}
C {devices/opin.sym} 1460 360 0 0 {name=p6 lab=o1}
C {devices/ipin.sym} -400 720 0 0 {name=p7 lab=vbn}
C {devices/ipin.sym} -400 440 0 0 {name=p8 lab=vcn}
C {devices/ipin.sym} -400 70 0 0 {name=p9 lab=vbp}
C {devices/ipin.sym} -400 280 0 0 {name=p10 lab=vcp}
N -400 0 1200 0 {lab=vdd}
N -400 820 1200 820 {lab=vss}
N -400 600 -200 600 {lab=inn}
N -160 630 -160 660 {lab=tail}
N -160 660 160 660 {lab=tail}
N 160 630 160 660 {lab=tail}
N 0 660 0 690 {lab=tail}
N 0 750 0 820 {lab=vss}
N -400 720 -40 720 {lab=vbn}
N -160 570 -160 150 {lab=fa}
N -160 150 500 150 {lab=fa}
N 160 570 160 190 {lab=fb}
N 160 190 940 190 {lab=fb}
N -160 600 -60 600 {lab=vss}
N 160 600 60 600 {lab=vss}
N 0 720 100 720 {lab=vss}
C {devices/lab_pin.sym} -60 600 0 1 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 600 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 720 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 600 0 1 {name=l4 sig_type=std_logic lab=inp}
C {devices/lab_wire.sym} 80 660 0 1 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 320 150 0 1 {name=l6 sig_type=std_logic lab=fa}
C {devices/lab_wire.sym} 800 190 0 1 {name=l7 sig_type=std_logic lab=fb}
C {sky130_fd_pr/nfet_01v8.sym} -20 720 0 0 {name=M0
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
T {1 uA tail, Gm1 = 13 uS} 30 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -180 600 0 0 {name=M1
L=2
W=20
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
T {Input pair, lvt for headroom.
40 um2 each for offset} -350 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 600 0 1 {name=M2
L=2
W=20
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
T {Feeds o1 through M6} 190 640 0 0 0.2 0.2 {}
N 500 0 500 40 {lab=vdd}
N 500 100 500 250 {lab=fa}
N 500 310 500 410 {lab=xa}
N 500 360 720 360 {lab=xa}
N 720 360 720 600 {lab=xa}
N 540 600 900 600 {lab=xa}
N 500 470 500 570 {lab=ya}
N 500 630 500 690 {lab=s9}
N 500 750 500 820 {lab=vss}
N 500 70 600 70 {lab=vdd}
N 500 280 600 280 {lab=vdd}
N 500 440 600 440 {lab=vss}
N 500 600 400 600 {lab=vss}
N 480 720 440 720 {lab=vss}
C {devices/lab_pin.sym} 600 70 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 280 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 440 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 600 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 720 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 70 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 460 280 0 0 {name=l14 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 460 440 0 0 {name=l15 sig_type=std_logic lab=vcn}
C {devices/lab_wire.sym} 620 360 0 1 {name=l16 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 500 520 0 1 {name=l17 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 500 660 0 1 {name=l18 sig_type=std_logic lab=s9}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 70 0 0 {name=M3
L=8
W=6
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
T {3 uA source at 0.33 V overdrive,
gm of 15 uS keeps the noise factor low} 530 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 280 0 0 {name=M5
L=1.5
W=4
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
T {PMOS cascode} 530 312 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 440 0 0 {name=M7
L=0.35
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
T {Mirror-side cascode,
same as M8} 530 472 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 1 {name=M9
L=10
W=5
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
T {Bottom mirror, long L and
degenerated for noise. W = 5 keeps
xa low, so M5 has room at ss_hot} 470 632 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 720 0 0 {name=R1
W=1.41
L=108
model=res_high_po
spiceprefix=X
mult=1}
T {25 kOhm degeneration,
wide for matching} 600 705 0 0 0.2 0.2 {}
N 940 0 940 40 {lab=vdd}
N 940 100 940 250 {lab=fb}
N 940 310 940 410 {lab=o1}
N 940 360 1460 360 {lab=o1}
N 940 470 940 570 {lab=cb}
N 940 520 1160 520 {lab=cb}
N 1060 520 1060 480 {lab=cb}
N 940 630 940 690 {lab=s10}
N 940 750 940 820 {lab=vss}
N 940 70 1040 70 {lab=vdd}
N 940 280 1040 280 {lab=vdd}
N 940 440 840 440 {lab=vss}
N 940 600 1040 600 {lab=vss}
N 920 720 880 720 {lab=vss}
N 980 440 1200 440 {lab=g8}
C {devices/lab_pin.sym} 1040 70 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 280 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 440 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 600 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 720 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 70 0 0 {name=l24 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 900 280 0 0 {name=l25 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 940 660 0 1 {name=l26 sig_type=std_logic lab=s10}
C {devices/lab_wire.sym} 1100 440 0 1 {name=l27 sig_type=std_logic lab=g8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 70 0 0 {name=M4
L=8
W=6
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
T {3 times the tail, so each
branch keeps 2 uA in full slew} 970 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 280 0 0 {name=M6
L=1.5
W=4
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
T {PMOS cascode on o1} 970 312 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 440 0 1 {name=M8
L=0.35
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
T {Current buffer, Cm enters at cb.
Small, so the g8 node stays fast} 910 472 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 600 0 0 {name=M10
L=10
W=5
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
T {Bottom mirror, cb side} 970 632 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 720 0 0 {name=R2
W=1.41
L=108
model=res_high_po
spiceprefix=X
mult=1}
T {25 kOhm degeneration} 1040 705 0 0 0.2 0.2 {}
N 1200 0 1200 40 {lab=vdd}
N 1200 100 1200 490 {lab=g8}
N 1200 200 1320 200 {lab=g8}
N 1200 550 1200 820 {lab=vss}
N 1320 260 1320 280 {lab=vcn}
N 1300 230 1260 230 {lab=vss}
N 1200 70 1300 70 {lab=vdd}
N 1200 520 1300 520 {lab=vss}
C {devices/lab_pin.sym} 1320 280 0 1 {name=l28 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1260 230 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 70 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 520 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 70 0 0 {name=l32 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 520 0 0 {name=MG
L=0.35
W=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {Local gain near 20 lifts Gma to 1 mS, so the
buffer's lag stays out of the inner Cm loop
at 20 pF with MN's idle high} 1230 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 70 0 0 {name=MGP
L=4
W=5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {10 uA load of MG, two 5/4 units;
less current let the inner loop
oscillate under mismatch at ss_cold} 1230 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 230 0 0 {name=RG
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
T {41 kOhm to vcn sets the level of g8} 1240 300 0 0 0.2 0.2 {}
