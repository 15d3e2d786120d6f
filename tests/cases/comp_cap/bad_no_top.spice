.subckt onest_rzcz vdd o1
XCZ rz vdd sky130_fd_pr__cap_mim_m3_1 W=12.8 L=12.8 MF=1 m=1
.ends onest_rzcz
