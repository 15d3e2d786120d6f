* onest loop gain by series injection, gain of -1
.param cload=150p vodc=0.9

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VREF ref 0 0.9
VIP inp 0 0.9
IB vdd ibias 1u

* GAIN NETWORK
VIN src 0 {1.8-vodc}
RS src in1 50
XR1 in1 sum 0 sky130_fd_pr__res_high_po W=1.41 L=85.6
XR2 out sum 0 sky130_fd_pr__res_high_po W=1.41 L=85.6
VINJ inn sum dc 0 ac 1

* AMPLIFIER AND LOAD
X1 vdd 0 vdd 0 ibias inp inn out out onest
RL out ref 10k
CL out ref {cload}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out) v(sum) v(inn)
ac dec 50 0.1 1g

let a = -v(out)/v(inn)
let t = -v(sum)/v(inn)
let adb = db(a)
let tdb = db(t)
let tph = 180/pi*cph(t)
wrdata loop.txt tdb tph

* OPEN-LOOP GAIN
meas ac dc_gain_db find adb at=0.1
meas ac f_unity_a when adb=0 cross=1
let gbw_mhz = f_unity_a/1e6
print gbw_mhz

* PHASE MARGIN
* The injection's impedance ratio lifts |T| back above one near 600 MHz, so the
* crossover is the last falling crossing, not the last crossing of either sense.
meas ac f_unity_t when tdb=0 fall=last
meas ac phase_unity find tph at=f_unity_t
let pm_deg = phase_unity + 180
print pm_deg

* GAIN MARGIN
* Without a -180 degree crossing the margin is read where the phase comes within
* one degree of its closest approach to -180 degrees with |T| below one, taking
* the largest |T| there. The figure is finite and smaller than the true margin.
let below = tph le -180
if vecmax(below) > 0
  meas ac f_180 when tph=-180 cross=1
  meas ac gain_180 find tdb at=f_180
  let gain_margin_db = -gain_180
else
  let distance = abs(tph + 180)
  let falling = tdb lt 0
  let closest = vecmin(distance + 1e3*(1 - falling))
  let nearest = falling*(distance le closest + 1)
  let gain_margin_db = -vecmax(tdb - 1e3*(1 - nearest))
  let phase_min_deg = closest - 180
  print phase_min_deg
end
print gain_margin_db
.endc
.end
