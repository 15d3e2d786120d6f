.subckt rzcz vdd o1
XRZ o1 rz vdd sky130_fd_pr__res_high_po W=0.35 L=92 mult=1 m=1
XCZ rz vdd sky130_fd_pr__cap_mim_m3_1 W=12.8 L=12.8 MF=1 m=1
.ends rzcz
