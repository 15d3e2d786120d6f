.subckt onest vdd vss ibias inp inn out
XCM out cb sky130_fd_pr__cap_mim_m3_1 W=21 L=21 MF=1 m=1
XCV out cb sky130_fd_pr__cap_vpp_11p5x11p7_m1m2_noshield
.ends onest
