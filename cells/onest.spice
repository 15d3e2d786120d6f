* Onest pin buffer, top level

.subckt onest vdd vss vddo vsso ibias inp inn out outc

* BLOCKS
xbias vdd vss ibias vbn vcn vbp vcp vab van onest_bias
xin vdd vss inp inn cb o1 vbn vcn vbp vcp onest_input
xsec vdd vss o1 o2 gn vbn vab van onest_second
xout vdd vss vddo vsso o1 o2 gn out vbn onest_output
xrz vdd vss o1 onest_rzcz
xcomp cb outc onest_cm

.ends

* CURRENT-BUFFER MILLER CAPACITOR
* 16 um square MIM, 0.51 pF: GBW = Gm1/Cm is 3.3 MHz into 200 pF at tt. The
* bottom plate is on outc, the low-impedance side, so its substrate capacitance
* loads the output and not cb.
.subckt onest_cm cb outc
XCM cb outc sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1
.ends
