* onest supply rejection, gain of -1, ripple on vdd and vddo, then on vss and vsso
.param cload=150p vodc=0.9

* SUPPLY AND REFERENCES
* Node 0 is the quiet ground of the references and the gain network. The cell's
* vss sits on its own source, so that it can carry the ripple. vddo is tied to
* vdd next to the cell, so both take the same ripple, and so do vss and vsso.
* The bias current is ideal and brings no ripple in at ibias.
VDD vdd 0 dc {vdd} ac 1
VDDO vddo 0 dc {vdd} ac 1
VSS vss 0 dc 0 ac 0
VSSO vsso 0 dc 0 ac 0
VREF ref 0 0.9
VIP inp 0 0.9
IB vdd ibias 1u

* GAIN NETWORK
VIN src 0 {1.8-vodc}
RS src in1 50
XR1 in1 sum 0 sky130_fd_pr__res_high_po W=1.41 L=85.6
XR2 out sum 0 sky130_fd_pr__res_high_po W=1.41 L=85.6

* AMPLIFIER AND LOAD
X1 vdd vss vddo vsso ibias inp sum out out onest
RL out ref 10k
CL out ref {cload}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out) v(vdd) v(vddo) v(vss) v(vsso) i(vdd) i(vddo) i(vss) i(vsso)

* RIPPLE ON VDD
* The ripple counts only where both sources of the pair carry it and feed the
* cell, and the other pair is quiet. A source left off or on a node that the
* cell is not on then divides by zero, which voids the run.
ac dec 50 1 100meg
let pair = abs(v(vddo) - v(vdd)) lt 1e-6
let quiet = abs(v(vss)) + abs(v(vsso)) lt 1e-6
let fed = (abs(i(vdd)) gt 0)*(abs(i(vddo)) gt 0)
let vdd_db = db(v(out)/(v(vdd)*pair*quiet*fed))
meas ac psrr_vdd_1k_db find vdd_db at=1k
meas ac psrr_vdd_100k_db find vdd_db at=100k
meas ac psrr_vdd_1m_db find vdd_db at=1meg

* RIPPLE ON VSS
alter @VDD[acmag]=0
alter @VDDO[acmag]=0
alter @VSS[acmag]=1
alter @VSSO[acmag]=1
ac dec 50 1 100meg
let pair = abs(v(vsso) - v(vss)) lt 1e-6
let quiet = abs(v(vdd)) + abs(v(vddo)) lt 1e-6
let fed = (abs(i(vss)) gt 0)*(abs(i(vsso)) gt 0)
let vss_db = db(v(out)/(v(vss)*pair*quiet*fed))
meas ac psrr_vss_1k_db find vss_db at=1k
meas ac psrr_vss_100k_db find vss_db at=100k
meas ac psrr_vss_1m_db find vss_db at=1meg

* CURVES
* The vdd curve is copied from the first run's plot, ac1.
let vdd_db = ac1.vdd_db
wrdata psrr.txt vdd_db vss_db
.endc
.end
