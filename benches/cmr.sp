* onest input common-mode range, gain of -1 with the input source on inp
.param cload=150p

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VIP inp 0 0.9
VREF ref 0 0.9
IB vdd ibias 1u

* GAIN NETWORK
* The source follows inp, so the output and both inputs sit at the same level.
EIN src 0 inp 0 1
RS src in1 50
XR1 in1 sum 0 sky130_fd_pr__res_high_po W=1.41 L=85.6
XR2 out sum 0 sky130_fd_pr__res_high_po W=1.41 L=85.6

* AMPLIFIER AND LOAD
X1 vdd 0 vdd 0 ibias inp sum out out onest
RL out ref 10k
CL out ref {cload}

.control
set num_threads=1
save v(inp) v(sum)
dc VIP 0.2 1.8 0.02

* RANGE
* The lowest and highest input levels at which vd stays within 1 mV of its
* value at 0.9 V. The output follows the inputs, so its swing bounds the range
* as well, and the sweep's ends bound the figures.
let vd = v(inp) - v(sum)
meas dc vd_mid find vd at=0.9
let inside = abs(vd - vd_mid) lt 1e-3
let cm_low_v = vecmin(v(inp) + 10*(1 - inside))
let cm_high_v = vecmax(v(inp) - 10*(1 - inside))
print cm_low_v cm_high_v
.endc
.end
