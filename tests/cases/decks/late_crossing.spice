* Two real poles and a resonant bump that lifts |T| above one a second time
.subckt onest vdd vss vddo vsso ibias inp inn out outc a0=1e4 fp1=100 fp2=5meg fbump=4meg qbump=2 kbump=10 ro=10
rbias ibias vss 100k
egain n1 vss inp inn {a0}
r1 n1 p1 1k
c1 p1 vss {1/(6.283185307179586*1k*fp1)}
ebuf1 n2 vss p1 vss 1
r2 n2 p2 1k
c2 p2 vss {1/(6.283185307179586*1k*fp2)}

* BUMP
* The voltage across rb in a series RLC is a band-pass of gain one at fbump.
ebuf2 n3 vss p2 vss 1
lb n3 b1 {qbump*1k/(6.283185307179586*fbump)}
cb b1 b2 {1/(qbump*1k*6.283185307179586*fbump)}
rb b2 vss 1k
esum n4 n5 p2 vss 1
ebump n5 vss b2 vss {kbump}
rout n4 out {ro}
.ends
