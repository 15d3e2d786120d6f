* onest open-loop node responses for the model fit, gain of -1, output at 0.9, 0.4 and 1.4 V
.param cload=150p

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VREF ref 0 0.9
VIP inp 0 0.9
IB vdd ibias 1u

* GAIN NETWORK
* The loop is opened by a series source at inn, as in the loop bench.
VIN src 0 0.9
RS src in1 50
XR1 in1 sum 0 sky130_fd_pr__res_high_po W=1.41 L=85.6
XR2 out sum 0 sky130_fd_pr__res_high_po W=1.41 L=85.6
VINJ inn sum dc 0 ac 1

* AMPLIFIER AND LOAD
VPO vdd vddo 0
VNO vsso 0 0
X1 vdd 0 vddo vsso ibias inp inn out out onest
RL out ref 10k
CL out ref {cload}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out) v(inn) v(sum) v(x1.o1) v(x1.o2) v(x1.gn) v(x1.xout_dw)

* OUTPUT AT 0.9 V, THEN SINKING AT 0.4 V AND SOURCING AT 1.4 V
ac dec 20 10 1g
wrdata ac_0.9.txt v(out) v(inn) v(sum) v(x1.o1) v(x1.o2) v(x1.gn) v(x1.xout_dw)
alter VIN dc = 1.4
ac dec 20 10 1g
wrdata ac_0.4.txt v(out) v(inn) v(sum) v(x1.o1) v(x1.o2) v(x1.gn) v(x1.xout_dw)
alter VIN dc = 0.4
ac dec 20 10 1g
wrdata ac_1.4.txt v(out) v(inn) v(sum) v(x1.o1) v(x1.o2) v(x1.gn) v(x1.xout_dw)
.endc
.end
