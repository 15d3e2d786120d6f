* onest 1-LSB output step of 1.76 mV at 200 pF, gain of -1
.param cload=200p vodc=0.9

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VREF ref 0 0.9
VIP inp 0 0.9
IB vdd ibias 1u

* GAIN NETWORK
* Output up by one LSB at 1 us and back at 6 us, 10 ns edges.
VIN src 0 pwl(0 {1.8-vodc} 1u {1.8-vodc} 1.01u {1.8-vodc-1.76m} 6u {1.8-vodc-1.76m} 6.01u {1.8-vodc})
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
save v(out) v(in1)
tran 2n 11u 0 5n
wrdata lsb.txt v(out) v(in1)
.endc
.end
