* Onest pin buffer, top level

.subckt onest vdd vss ibias inp inn out

* BLOCKS
xbias vdd vss ibias vbn vcn vbp vcp vab onest_bias
xin vdd vss inp inn cb o1 vbn vcn vbp vcp onest_input
xsec vdd vss o1 o2 vbn vab onest_second
xout vdd vss o1 o2 out vbn onest_output
xrz vdd o1 onest_rzcz
xcomp out cb onest_cm
xwires vss o1 o2 cb out vab vbn onest_wires

.ends

* CURRENT-BUFFER MILLER CAPACITOR
* 15 um x 15 um MIM, 0.45 pF: small enough that Gma/Cm stays near the inner-loop
* crossover at 20 pF
.subckt onest_cm out cb
XCM out cb sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 m=1
.ends

* ESTIMATED WIRE LOADS
* Routing estimates for the schematic until the layout exists; they go when the
* extracted netlist replaces this one.
.subckt onest_wires vss o1 o2 cb out vab vbn
CW1 o1 vss 8f   $ o1 spans the input cell, Rz and the gates of M11 and MN
CW2 o2 vss 15f  $ o2 runs along the 48 units of MP
CW3 cb vss 5f   $ cb to the bottom plate of Cm
CW4 out vss 30f $ out from MP and MN to the pad route
CW5 vab vss 5f
CW6 vbn vss 10f $ vbn is shared by every stage
.ends
