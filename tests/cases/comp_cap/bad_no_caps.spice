.subckt onest vdd vss ibias inp inn out
XM1 out inn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
.ends onest
