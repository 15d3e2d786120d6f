* onest DC curves for the model fit: output level sweep and load current sweep
.param cload=150p

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VREF ref 0 0.9
VIP inp 0 0.9
IB vdd ibias 1u

* GAIN NETWORK
* VR2 reads the feedback current, which gives the resistor's own value.
VIN src 0 0.9
RS src in1 50
XR1 in1 sum 0 sky130_fd_pr__res_high_po W=1.41 L=85.6
XR2 out r2 0 sky130_fd_pr__res_high_po W=1.41 L=85.6
VR2 r2 sum 0

* AMPLIFIER AND LOAD
VPO vdd vddo 0
VNO vsso 0 0
X1 vdd 0 vddo vsso ibias inp sum out out onest
RL out ref 10k
CL out ref {cload}
IL out ref 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out) v(sum) v(in1) i(vpo) i(vno) i(vr2) v(x1.o1) v(x1.o2) v(x1.gn) v(x1.xout_dw)

* OUTPUT LEVEL, PAST BOTH ENDS OF THE RANGE
* The kit's hsa mode takes gmin steps at most points of a DC sweep, so the
* sweeps are coarse: 37 levels and 29 load currents at each of three levels.
dc VIN 0.0 1.8 0.05
wrdata level.txt v(out) v(sum) v(in1) i(vpo) i(vno) i(vr2) v(x1.o1) v(x1.o2) v(x1.gn) v(x1.xout_dw)

* LOAD CURRENT AT 0.9 V, THEN AT 0.4 AND 1.4 V
alter VIN dc = 0.9
dc IL -700u 700u 50u
wrdata load.txt v(out) v(sum) v(in1) i(vpo) i(vno) i(vr2) v(x1.o1) v(x1.o2) v(x1.gn) v(x1.xout_dw)
alter VIN dc = 1.4
dc IL -700u 700u 50u
wrdata load_0.4.txt v(out) v(sum) v(in1) i(vpo) i(vno) i(vr2) v(x1.o1) v(x1.o2) v(x1.gn) v(x1.xout_dw)
alter VIN dc = 0.4
dc IL -700u 700u 50u
wrdata load_1.4.txt v(out) v(sum) v(in1) i(vpo) i(vno) i(vr2) v(x1.o1) v(x1.o2) v(x1.gn) v(x1.xout_dw)
.endc
.end
