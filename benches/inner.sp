* onest inner Cm loop broken at Cm, gain of -1
.param cload=150p vodc=0.9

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
X1 vdd 0 vdd 0 ibias inp inn out vx onest
VX vx out dc 0 ac 1
RL out ref 10k
CL out ref {cload}

.control
set num_threads=1
save v(out) v(vx)
ac dec 50 1k 1g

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
