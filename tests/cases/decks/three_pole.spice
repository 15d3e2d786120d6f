* Ideal gain stage and three real poles, output through ro
.subckt onest vdd vss vddo vsso ibias inp inn out outc a0=1e4 fp1=100 fp2=1meg fp3=8meg ro=100
rbias ibias vss 100k
egain n1 vss inp inn {a0}
r1 n1 p1 1k
c1 p1 vss {1/(6.283185307179586*1k*fp1)}
ebuf1 n2 vss p1 vss 1
r2 n2 p2 1k
c2 p2 vss {1/(6.283185307179586*1k*fp2)}
ebuf2 n3 vss p2 vss 1
r3 n3 p3 1k
c3 p3 vss {1/(6.283185307179586*1k*fp3)}
ebuf3 n4 vss p3 vss 1
rout n4 out {ro}
.ends
