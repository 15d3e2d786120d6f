* The onest top level over the linear blocks with Cm doubled and 1 mV in series with inp
.subckt onest vdd vss ibias inp inn out vos=1m
vos ip inp {vos}
xbias vdd vss ibias vbn vcn vbp vcp vab onest_bias
xin vdd vss ip inn cb o1 vbn vcn vbp vcp onest_input
xsec vdd vss o1 o2 vbn vab onest_second
xout vdd vss o1 o2 out vbn onest_output
xrz vdd o1 onest_rzcz
xcomp1 out cb onest_cm
xcomp2 out cb onest_cm
xwires vss o1 o2 cb out vab vbn onest_wires
.ends
