.subckt onest_example vdd vss a b
XM1 b a vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 mult=1 m=1
.ends
