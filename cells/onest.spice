* onest
.subckt onest vdd vss ibias inp inn out
xbias vdd vss ibias vbn vcn vbp vcp vab onest_bias
xin vdd vss inp inn cb o1 vbn vcn vbp vcp onest_input
xsec vdd vss o1 o2 vbn vab onest_second
xout vdd vss o1 o2 out vbn onest_output
xrz vdd o1 onest_rzcz
XCM out cb sky130_fd_pr__cap_mim_m3_1 W=21 L=21 MF=1 m=1
.ends
