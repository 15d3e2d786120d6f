* onest 10 mV output step, gain of -1
.param cload=150p vodc=0.9

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VREF ref 0 0.9
VIP inp 0 0.9
IB vdd ibias 1u

* GAIN NETWORK
VIN src 0 pwl(0 {1.8-vodc} 1u {1.8-vodc} 1.01u {1.79-vodc} 6u {1.79-vodc} 6.01u {1.8-vodc})
RS src in1 50
XR1 in1 sum 0 sky130_fd_pr__res_high_po W=1.41 L=85.6
XR2 out sum 0 sky130_fd_pr__res_high_po W=1.41 L=85.6

* AMPLIFIER AND LOAD
X1 vdd 0 vdd 0 ibias inp sum out out onest
RL out ref 10k
CL out ref {cload}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out)
tran 2n 11u 0 5n
wrdata step.txt v(out)

* RISING STEP
meas tran base_rise find v(out) at=0.99u
meas tran final_rise find v(out) at=5.99u
meas tran peak_rise max v(out) from=1u to=6u
meas tran ring_rise pp v(out) from=5u to=6u

* FALLING STEP
meas tran final_fall find v(out) at=10.99u
meas tran peak_fall min v(out) from=6u to=11u
meas tran ring_fall pp v(out) from=10u to=11u

* The ring figure is the peak-to-peak over the last microsecond of each 5 us
* window, so sustained oscillation fails while a damped step reads near zero.
let ring_mv = 1e3*max(ring_rise, ring_fall)
let overshoot_rise = 100*(peak_rise - final_rise)/(final_rise - base_rise)
let overshoot_fall = 100*(final_fall - peak_fall)/(final_rise - final_fall)
let overshoot_pct = max(overshoot_rise, overshoot_fall)
let step_mv = 1e3*(final_rise - base_rise)
print ring_mv overshoot_pct step_mv

* The damping of each edge is read from step.txt by benches/post/damping.py.
.endc
.end
