* onest power-up, supply and references ramped together in 10 us
.param cload=150p vodc=0.9

* SUPPLY AND REFERENCES
VDD vdd 0 pwl(0 0 10u {vdd})
VREF ref 0 pwl(0 0 10u 0.9)
VIP inp 0 pwl(0 0 10u 0.9)
IB vdd ibias pwl(0 0 10u 1u)

* GAIN NETWORK
VIN src 0 pwl(0 0 10u {1.8-vodc})
RS src in1 50
XR1 in1 sum 0 sky130_fd_pr__res_high_po W=1.41 L=85.6
XR2 out sum 0 sky130_fd_pr__res_high_po W=1.41 L=85.6

* AMPLIFIER AND LOAD
X1 vdd 0 vdd 0 ibias inp sum out out onest
RL out ref 10k
CL out ref {cload}

.control
set num_threads=1
save v(out) v(inp) v(in1)
tran 10n 100u 0 20n

* LAST EXIT FROM THE 1 MV BAND
let last = length(time) - 1
let final = v(out)[last]
let ideal = 2*v(inp)[last] - v(in1)[last]
let deviation = abs(v(out) - final)
meas tran t_settled when deviation=1m cross=last
let settle_us = 1e6*(t_settled - 10u)

* An output that ends more than 10 mV from the ideal level has not started, so it
* reads as unsettled over the whole window.
if abs(final - ideal) > 10m
  let settle_us = 1e6*(time[last] - 10u)
end
let final_error_mv = 1e3*(final - ideal)
print settle_us final_error_mv
.endc
.end
