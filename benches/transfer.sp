* onest DC transfer of the -1 buffer, output 1.4 V to 0.4 V
.param cload=150p vodc=0.9

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VREF ref 0 0.9
VIP inp 0 0.9
IB vdd ibias 1u

* GAIN NETWORK
VIN src 0 0.4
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
save v(out) v(inp) v(in1)
dc VIN 0.4 1.4 0.01

* Ideal output against the input resistor's own terminal, so the 50 Ohm source drop is left out.
let error = v(out) - (2*v(inp) - v(in1))
let error_mv = 1e3*vecmax(abs(error))
print error_mv
wrdata transfer.txt v(out) error
.endc
.end
