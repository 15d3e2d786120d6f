.subckt onest vdd vss ibias inp inn out
XCM out cb sky130_fd_pr__cap_mim_m3_1 W=21 L=21 MF=1 m=1
C2 out cb cmodel l=10u w=10u
.ends onest
