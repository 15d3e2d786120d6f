* onest 1 V output step for the model fit and comparison, gain of -1
.param cload=150p

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VREF ref 0 0.9
VIP inp 0 0.9
IB vdd ibias 1u

* GAIN NETWORK
* Output 0.4 V, up to 1.4 V at 2 us and back at 22 us, 10 ns edges. The 20 us
* windows let a step that settles in up to 10 us still pass the settling check.
VIN src 0 pwl(0 1.4 2u 1.4 2.01u 0.4 22u 0.4 22.01u 1.4)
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
save v(out) v(in1) v(x1.xout_dw)
tran 5n 42u 0 5n
wrdata step.txt v(out) v(in1) v(x1.xout_dw)
.endc
.end
