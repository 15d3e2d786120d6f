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
X1 vdd 0 ibias inp sum out onest
RL out ref 10k
CL out ref {cload}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out) v(in1)
+ @m.x1.xin.xm7.msky130_fd_pr__nfet_01v8[id] @m.x1.xin.xm8.msky130_fd_pr__nfet_01v8[id]
+ @m.x1.xout.xmp.msky130_fd_pr__pfet_01v8[id] @m.x1.xout.xmn.msky130_fd_pr__nfet_01v8[id]
tran 5n 22u 0 10n

* DEVICE CURRENTS
let i_cas_a = @m.x1.xin.xm7.msky130_fd_pr__nfet_01v8[id]
let i_cas_b = @m.x1.xin.xm8.msky130_fd_pr__nfet_01v8[id]
let i_mp = @m.x1.xout.xmp.msky130_fd_pr__pfet_01v8[id]
let i_mn = @m.x1.xout.xmn.msky130_fd_pr__nfet_01v8[id]
wrdata settle.txt v(out) v(in1) i_cas_a i_cas_b i_mp i_mn
.endc
.end
