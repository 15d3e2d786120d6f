v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {onest.sym} 0 0 0 0 {name=x1}
C {devices/iopin.sym} -40 -160 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -40 160 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 20 -160 0 0 {name=p3 lab=VDDO}
C {devices/iopin.sym} 20 160 0 0 {name=p4 lab=VSSO}
C {devices/ipin.sym} -140 100 0 0 {name=p5 lab=IBIAS}
C {devices/ipin.sym} -140 -40 0 0 {name=p6 lab=INP}
C {devices/ipin.sym} -140 40 0 0 {name=p7 lab=INN}
C {devices/opin.sym} 180 0 0 0 {name=p8 lab=OUT}
C {devices/opin.sym} 180 80 0 0 {name=p9 lab=OUTC}
