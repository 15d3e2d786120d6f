* onest settling of a 1 V output step, gain of -1
.param cload=150p vodc=0.9

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VREF ref 0 0.9
VIP inp 0 0.9
IB vdd ibias 1u

* GAIN NETWORK
* Output 0.4 V, up to 1.4 V at 2 us and back at 12 us, 10 ns edges.
VIN src 0 pwl(0 1.4 2u 1.4 2.01u 0.4 12u 0.4 12.01u 1.4)
RS src in1 50
XR1 in1 sum 0 sky130_fd_pr__res_high_po W=1.41 L=85.6
XR2 out sum 0 sky130_fd_pr__res_high_po W=1.41 L=85.6

* AMPLIFIER AND LOAD
* The output devices have their own supply pins, so their currents are read
* at the sources and the bench runs on the extracted cell as well.
VPO vdd vddo 0
VNO vsso 0 0
X1 vdd 0 vddo vsso ibias inp sum out out onest
RL out ref 10k
CL out ref {cload}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out) v(in1) i(vpo) i(vno)
tran 5n 22u 0 10n

* OUTPUT DEVICE CURRENTS
let i_mp = i(vpo)
let i_mn = i(vno)
wrdata settle.txt v(out) v(in1) i_mp i_mn
.endc
.end
