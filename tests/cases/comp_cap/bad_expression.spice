.param wcm=21
.subckt onest vdd vss ibias inp inn out
XCM out cb sky130_fd_pr__cap_mim_m3_1 W={wcm} L=21 MF=1 m=1
.ends onest
