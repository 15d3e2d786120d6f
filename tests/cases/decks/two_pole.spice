* Two real poles and a zero, so the phase never reaches -180 degrees
.subckt onest vdd vss vddo vsso ibias inp inn out outc a0=1e4 fp1=100 fp2=1meg fz=30meg ro=0.1
rbias ibias vss 100k
egain n1 vss inp inn {a0}
r1 n1 p1 1k
c1 p1 vss {1/(6.283185307179586*1k*fp1)}
ebuf1 n2 vss p1 vss 1
r2 n2 p2 1k
c2 p2 vss {1/(6.283185307179586*1k*fp2)}

* ZERO
* The current of cz, read as a voltage by hz, is s/(2 pi fz) times v(p2).
ebuf2 n3 vss p2 vss 1
cz n3 z1 {1/(6.283185307179586*1k*fz)}
vz z1 vss 0
hz n5 vss vz 1k
esum n4 n5 p2 vss 1
rout n4 out {ro}
.ends
