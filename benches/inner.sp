* onest inner Cm loop broken at Cm, gain of -1
.param cload=150p vodc=0.9

* AMPLIFIER WITH CM BROUGHT OUT
* Same blocks as the onest cell, with the out side of Cm on its own port vx.
* Keep the two in step: copy_error_db compares them.
.subckt onest_open vdd vss ibias inp inn out vx
xbias vdd vss ibias vbn vcn vbp vcp vab onest_bias
xin vdd vss inp inn cb o1 vbn vcn vbp vcp onest_input
xsec vdd vss o1 o2 vbn vab onest_second
xout vdd vss o1 o2 out vbn onest_output
xrz vdd o1 onest_rzcz
xcomp vx cb onest_cm
xwires vss o1 o2 cb out vab vbn onest_wires
.ends

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VREF ref 0 0.9
VIP inp 0 0.9

* INNER LOOP UNDER TEST
* The series source drives Cm from out, which is the low-impedance side. The outer
* loop is closed at DC only: without Cm it has no compensation and is unstable,
* which would leave right-half-plane poles in Ti and void its margins.
IB vdd ibias 1u
VIN src 0 {1.8-vodc}
RS src in1 50
XR1 in1 sum 0 sky130_fd_pr__res_high_po W=1.41 L=85.6
XR2 out sum 0 sky130_fd_pr__res_high_po W=1.41 L=85.6
LBREAK sum inn 1meg
CBREAK inn 0 1
X1 vdd 0 ibias inp inn out vx onest_open
VX vx out dc 0 ac 1
RL out ref 10k
CL out ref {cload}

* CLOSED AMPLIFIER
IB2 vdd ibias2 1u
VIN2 src2 0 dc {1.8-vodc} ac 1
RS2 src2 in2 50
XR3 in2 sum2 0 sky130_fd_pr__res_high_po W=1.41 L=85.6
XR4 out2 sum2 0 sky130_fd_pr__res_high_po W=1.41 L=85.6
X2 vdd 0 ibias2 inp sum2 out2 onest
RL2 out2 ref 10k
CL2 out2 ref {cload}

* CLOSED COPY WITH CM BACK ON OUT
IB3 vdd ibias3 1u
VIN3 src3 0 dc {1.8-vodc} ac 1
RS3 src3 in3 50
XR5 in3 sum3 0 sky130_fd_pr__res_high_po W=1.41 L=85.6
XR6 out3 sum3 0 sky130_fd_pr__res_high_po W=1.41 L=85.6
X3 vdd 0 ibias3 inp sum3 out3 out3 onest_open
RL3 out3 ref 10k
CL3 out3 ref {cload}

.control
set num_threads=1
save v(out) v(vx) v(x1.o1) v(x1.o2) v(x1.cb) v(out2) v(x2.o1) v(x2.o2) v(x2.cb) v(out3)

* OPERATING POINT AGAINST THE CLOSED AMPLIFIER
op
let error_out = abs(v(out) - v(out2))
let error_o1 = abs(v(x1.o1) - v(x2.o1))
let error_o2 = abs(v(x1.o2) - v(x2.o2))
let error_cb = abs(v(x1.cb) - v(x2.cb))
let op_error_mv = 1e3*max(max(error_out, error_o1), max(error_o2, error_cb))
print op_error_mv

ac dec 50 1k 1g
let copy_error_db = vecmax(abs(db(v(out3)/v(out2))))
print copy_error_db

let ti = -v(out)/v(vx)
let tidb = db(ti)
let tiph = 180/pi*cph(ti)

* PHASE MARGIN
meas ac f_unity_i when tidb=0 fall=last
meas ac phase_unity_i find tiph at=f_unity_i
let inner_pm_deg = phase_unity_i + 180
let inner_fc_mhz = f_unity_i/1e6
print inner_pm_deg inner_fc_mhz

* GAIN MARGIN
* Without a -180 degree crossing the margin is read where the phase comes within
* one degree of its closest approach to -180 degrees with |Ti| below one, taking
* the largest |Ti| there. The figure is finite and smaller than the true margin.
let below = tiph le -180
if vecmax(below) > 0
  meas ac f_180_i when tiph=-180 cross=1
  meas ac gain_180_i find tidb at=f_180_i
  let inner_gm_db = -gain_180_i
else
  let distance = abs(tiph + 180)
  let falling = tidb lt 0
  let closest = vecmin(distance + 1e3*(1 - falling))
  let nearest = falling*(distance le closest + 1)
  let inner_gm_db = -vecmax(tidb - 1e3*(1 - nearest))
  let phase_min_deg = closest - 180
  print phase_min_deg
end
print inner_gm_db
.endc
.end
