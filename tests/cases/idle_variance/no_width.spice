.subckt onest_example vdd vss a b
XM1 b a vss vss sky130_fd_pr__nfet_01v8 L=0.15 nf=1 mult=1 m=1
.ends
