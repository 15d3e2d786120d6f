* onest quiescent supply current, gain of -1 with no signal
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

* AMPLIFIER AND LOAD
X1 vdd 0 vdd 0 ibias inp sum out out onest
RL out ref 10k
CL out ref {cload}

.control
set num_threads=1
save i(vdd) v(ibias)

* Taken from a transient because a failed operating point falls back to one
* silently. The supply current includes the 1 uA reference.
tran 10n 20u
meas tran idd_avg avg i(vdd) from=15u to=20u
let idd_ua = -1e6*idd_avg
print idd_ua

* BIAS PIN
* The voltage that the 1 uA source must reach at ibias.
meas tran ibias_v avg v(ibias) from=15u to=20u
print ibias_v
.endc
.end
