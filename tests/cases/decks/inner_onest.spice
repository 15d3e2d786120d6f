* The onest top level over the linear blocks, with Cm on its own pin outc
.subckt onest vdd vss vddo vsso ibias inp inn out outc
xbias vdd vss ibias vbn vcn vbp vcp vab onest_bias
xin vdd vss inp inn cb o1 vbn vcn vbp vcp onest_input
xsec vdd vss o1 o2 vbn vab onest_second
xout vdd vss o1 o2 out vbn onest_output
xrz vdd o1 onest_rzcz
xcomp outc cb onest_cm
xwires vss o1 o2 cb out vab vbn onest_wires
.ends
