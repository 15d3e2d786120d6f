* onest supply current on the extracted layout, gain of -1 with no signal

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VREF ref 0 0.9
VIP inp 0 0.9
IB vdd ibias 1u

* GAIN NETWORK
VIN src 0 0.9
R1 src sum 20k
R2 out sum 20k

* AMPLIFIER AND LOAD
X1 vdd 0 vdd 0 ibias inp sum out out onest
RL out ref 10k
CL out ref 20p

.control
set num_threads=1
save i(vdd)

* Taken from a transient because a failed operating point falls back to one
* silently. The supply current includes the 1 uA reference.
tran 10n 10u
meas tran idd_avg avg i(vdd) from=8u to=10u
let idd_ua = -1e6*idd_avg
print idd_ua
.endc
.end
