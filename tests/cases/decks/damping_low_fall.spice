* Two-pole stand-in whose second pole moves at 6 us, so the rising and falling steps differ in damping
.subckt onest vdd vss vddo vsso ibias inp inn out outc a0=1e4 fp1=500 fp_rise=2.5meg fp_fall=900k ro=1
rbias ibias vss 100k
egain n1 vss inp inn {a0}
r1 n1 p1 1k
c1 p1 vss {1/(6.283185307179586*1k*fp1)}

* SECOND POLE, ONE FOR EACH EDGE
* Both filters see p1, so the one not in use has settled when it takes over.
ebuf1 n2 vss p1 vss 1
r2 n2 q1 1k
c2 q1 vss {1/(6.283185307179586*1k*fp_rise)}
r3 n2 q2 1k
c3 q2 vss {1/(6.283185307179586*1k*fp_fall)}
vselect select vss pwl(0 1 6u 1 6.01u 0)
bout n3 vss v=v(q1)*v(select)+v(q2)*(1-v(select))
rout n3 out {ro}
.ends
