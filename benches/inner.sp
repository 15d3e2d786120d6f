* onest inner Cm loop broken at Cm, gain of -1
.param cload=150p vodc=0.9

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VREF ref 0 0.9
VIP inp 0 0.9
IB vdd ibias 1u

* AMPLIFIER WITH CM DRIVEN FROM VX
* Cm is driven on its output side and a copy loads out, so both ends of the
* break see their usual load, with cb taken as an AC ground for the copy.
xbias vdd 0 ibias vbn vcn vbp vcp vab onest_bias
xin vdd 0 inp inn cb o1 vbn vcn vbp vcp onest_input
xsec vdd 0 o1 o2 vbn vab onest_second
xout vdd 0 o1 o2 out vbn onest_output
xrz vdd o1 onest_rzcz
XCM vx cb sky130_fd_pr__cap_mim_m3_1 W=21 L=21 MF=1 m=1
XCMLOAD out ref sky130_fd_pr__cap_mim_m3_1 W=21 L=21 MF=1 m=1
VX vx 0 dc {vodc} ac 1

* GAIN NETWORK AND LOAD
LBREAK sum inn 1meg
CBREAK inn 0 1
VIN src 0 {1.8-vodc}
RS src in1 50
XR1 in1 sum 0 sky130_fd_pr__res_high_po W=1.41 L=80
XR2 out sum 0 sky130_fd_pr__res_high_po W=1.41 L=80
RL out ref 10k
CL out ref {cload}

* CLOSED AMPLIFIER FOR THE OPERATING POINT
VIN2 src2 0 {1.8-vodc}
RS2 src2 in2 50
XR3 in2 sum2 0 sky130_fd_pr__res_high_po W=1.41 L=80
XR4 out2 sum2 0 sky130_fd_pr__res_high_po W=1.41 L=80
X2 vdd 0 ibias2 inp sum2 out2 onest
IB2 vdd ibias2 1u
RL2 out2 ref 10k
CL2 out2 ref {cload}

.control
set num_threads=1
save v(out) v(vx) v(o1) v(o2) v(cb) v(out2) v(x2.o1) v(x2.o2) v(x2.cb)
op
let op_error_mv = 1e3*max(max(abs(v(out) - v(out2)), abs(v(o1) - v(x2.o1))), max(abs(v(o2) - v(x2.o2)), abs(v(cb) - v(x2.cb))))
print op_error_mv

ac dec 50 1k 1g
let ti = -v(out)/v(vx)
let tidb = db(ti)
let tiph = 180/pi*cph(ti)
wrdata inner_ti.txt tidb tiph
.endc
.end
