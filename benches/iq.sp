* onest quiescent supply current, gain of -1 with no signal
.param cload=150p vodc=0.9

* SUPPLY AND REFERENCES
* The output devices have their own sources, so that their idle currents read
* apart: MP at vddo, MN and MF at vsso.
VDD vdd 0 {vdd}
VDDO vddo 0 {vdd}
VSSO vsso 0 0
VREF ref 0 0.9
VIP inp 0 0.9
IB vdd ibias 1u

* GAIN NETWORK
VIN src 0 {1.8-vodc}
RS src in1 50
XR1 in1 sum 0 sky130_fd_pr__res_high_po W=1.41 L=85.6
XR2 out sum 0 sky130_fd_pr__res_high_po W=1.41 L=85.6

* AMPLIFIER AND LOAD
X1 vdd 0 vddo vsso ibias inp sum out out onest
RL out ref 10k
CL out ref {cload}

.control
set num_threads=1
save i(vdd) i(vddo) i(vsso) v(ibias)

* Taken from a transient because a failed operating point falls back to one
* silently. The supply current includes the 1 uA reference.
tran 10n 20u
meas tran idd_core avg i(vdd) from=15u to=20u
meas tran idd_mp avg i(vddo) from=15u to=20u
meas tran idd_mn avg i(vsso) from=15u to=20u
let idd_ua = -1e6*(idd_core + idd_mp)
print idd_ua

* OUTPUT DEVICES
* The sinking side carries MF's idle current (about 2.4 uA) as well as MN's.
let mp_idle_ua = -1e6*idd_mp
let mn_idle_ua = 1e6*idd_mn
print mp_idle_ua mn_idle_ua

* BIAS PIN
* The voltage that the 1 uA source must reach at ibias.
meas tran ibias_v avg v(ibias) from=15u to=20u
print ibias_v
.endc
.end
