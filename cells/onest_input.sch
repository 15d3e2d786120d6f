v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvt, W/L=10: weak inversion at 0.5 uA,
gm 13 uS (Gm1). L=2, 40 um2 of gate
against offset} 30 -218 0 0 0.2 0.2 {}
T {Same as M1} 280 -218 0 0 0.2 0.2 {}
T {One unit of MB1: 1 uA tail, so Gm1/Cm
gives the GBW with a 0.45 pF Cm. L=4} 160 -28 0 0 0.2 0.2 {}
T {W=24 against the W=16 of MB3: 4.5 uA,
4.5 times the tail, so each branch keeps
4 uA at balance and 3.5 uA in slew.
L=8: with Gm1 at 13 uS these sources
lead the offset, so they get area} 710 -568 0 1 0.2 0.2 {}
T {PMOS cascode at vcp. L=1.5 for
its output resistance (stage-1 gain)} 710 -368 0 1 0.2 0.2 {}
T {NMOS cascode, same size as M8 so
ya and cb sit at the same level} 710 -168 0 1 0.2 0.2 {}
T {Bottom mirror at 4 uA, gate from xa
(low-voltage cascode). L=6 for output
resistance and matching} 710 32 0 1 0.2 0.2 {}
T {About 9 kOhm, 36 mV at 4 uA:
mirror degeneration, the local feedback
of the Gma buffer. W=1.41 for matching} 820 150 0 0 0.2 0.2 {}
T {Same as M3} 1230 -568 0 0 0.2 0.2 {}
T {Same as M5} 1230 -368 0 0 0.2 0.2 {}
T {Current buffer, Cm enters at its
source cb. L=0.5, W=6 for gm 83 uS
(Gma, about 6 Gm1)} 1230 -168 0 0 0.2 0.2 {}
T {Same as M9} 1230 32 0 0 0.2 0.2 {}
T {Same as R1} 1320 150 0 0 0.2 0.2 {}
N -300 -700 1220 -700 {lab=vdd}
N -300 300 1220 300 {lab=vss}
N 20 -250 80 -250 {lab=vss}
N -40 -250 -20 -250 {lab=inn}
N 270 -250 330 -250 {lab=vss}
N 210 -250 230 -250 {lab=inp}
N 20 -340 20 -280 {lab=fa}
N 270 -340 270 -280 {lab=fb}
N 20 -220 20 -170 {lab=tail}
N 20 -170 270 -170 {lab=tail}
N 270 -220 270 -170 {lab=tail}
N 150 -60 210 -60 {lab=vss}
N 90 -60 110 -60 {lab=vbn}
N 150 -170 150 -90 {lab=tail}
N 150 -30 150 300 {lab=vss}
N 660 -600 720 -600 {lab=vdd}
N 760 -600 780 -600 {lab=vbp}
N 720 -700 720 -630 {lab=vdd}
N 660 -400 720 -400 {lab=vdd}
N 760 -400 780 -400 {lab=vcp}
N 720 -570 720 -430 {lab=fa}
N 660 -200 720 -200 {lab=vss}
N 760 -200 780 -200 {lab=vcn}
N 720 -370 720 -230 {lab=xa}
N 720 -300 860 -300 {lab=xa}
N 860 -300 860 0 {lab=xa}
N 660 0 720 0 {lab=vss}
N 720 -170 720 -30 {lab=ya}
N 740 160 770 160 {lab=vss}
N 720 30 720 130 {lab=s9}
N 720 190 720 300 {lab=vss}
N 1220 -600 1280 -600 {lab=vdd}
N 1160 -600 1180 -600 {lab=vbp}
N 1220 -700 1220 -630 {lab=vdd}
N 1220 -400 1280 -400 {lab=vdd}
N 1160 -400 1180 -400 {lab=vcp}
N 1220 -570 1220 -430 {lab=fb}
N 1220 -200 1280 -200 {lab=vss}
N 1160 -200 1180 -200 {lab=vcn}
N 1220 -370 1220 -230 {lab=o1}
N 1220 -300 1900 -300 {lab=o1}
N 1220 0 1280 0 {lab=vss}
N 1220 -170 1220 -30 {lab=cb}
N 1220 -100 1900 -100 {lab=cb}
N 760 0 1180 0 {lab=xa}
N 1240 160 1270 160 {lab=vss}
N 1220 30 1220 130 {lab=s10}
N 1220 190 1220 300 {lab=vss}
C {devices/iopin.sym} -300 -700 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 300 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -420 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -300 -380 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -300 -120 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -300 -80 0 0 {name=p6 lab=vcn}
C {devices/ipin.sym} -300 -40 0 0 {name=p7 lab=vbp}
C {devices/ipin.sym} -300 0 0 0 {name=p8 lab=vcp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -250 0 0 {name=M1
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
C {devices/lab_pin.sym} 80 -250 0 1 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 -250 0 0 {name=l2 sig_type=std_logic lab=inn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 -250 0 0 {name=M2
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
C {devices/lab_pin.sym} 330 -250 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 210 -250 0 0 {name=l4 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -340 0 0 {name=l5 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 270 -340 0 0 {name=l6 sig_type=std_logic lab=fb}
C {sky130_fd_pr/nfet_01v8.sym} 130 -60 0 0 {name=M0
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
C {devices/lab_pin.sym} 210 -60 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 90 -60 0 0 {name=l8 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 150 -130 0 1 {name=l9 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 -600 0 1 {name=M3
L=8
W=24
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
C {devices/lab_pin.sym} 660 -600 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -600 0 1 {name=l11 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 -400 0 1 {name=M5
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
C {devices/lab_pin.sym} 660 -400 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -400 0 1 {name=l13 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l14 sig_type=std_logic lab=fa}
C {sky130_fd_pr/nfet_01v8.sym} 740 -200 0 1 {name=M7
L=0.5
W=6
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
C {devices/lab_pin.sym} 660 -200 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -200 0 1 {name=l16 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 860 -300 0 1 {name=l17 sig_type=std_logic lab=xa}
C {sky130_fd_pr/nfet_01v8.sym} 740 0 0 1 {name=M9
L=6
W=4.5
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
C {devices/lab_pin.sym} 660 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l19 sig_type=std_logic lab=ya}
C {sky130_fd_pr/res_high_po.sym} 720 160 2 0 {name=R1
W=1.41
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 770 160 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 80 0 1 {name=l21 sig_type=std_logic lab=s9}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -600 0 0 {name=M4
L=8
W=24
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
C {devices/lab_pin.sym} 1280 -600 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 -600 0 0 {name=l23 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=M6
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
C {devices/lab_pin.sym} 1280 -400 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 -400 0 0 {name=l25 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1220 -500 0 0 {name=l26 sig_type=std_logic lab=fb}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=M8
L=0.5
W=6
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
C {devices/lab_pin.sym} 1280 -200 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 -200 0 0 {name=l28 sig_type=std_logic lab=vcn}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M10
L=6
W=4.5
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
C {devices/lab_pin.sym} 1280 0 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1220 160 2 0 {name=R2
W=1.41
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1270 160 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 80 0 0 {name=l31 sig_type=std_logic lab=s10}
C {devices/iopin.sym} 1900 -100 0 0 {name=p9 lab=cb}
C {devices/opin.sym} 1900 -300 0 0 {name=p10 lab=o1}
