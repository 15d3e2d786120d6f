* top cell whose leaf sits in another file
.include "include_leaf.spice"
.subckt onest vdd vss ibias inp inn out
xrz vdd o1 rzcz
XCM out cb sky130_fd_pr__cap_mim_m3_1 W=21
+ L=21 MF=1 m=1 $ Miller capacitor
.ends onest
