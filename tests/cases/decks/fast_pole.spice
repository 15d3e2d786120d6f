* One-pole stand-in, fast enough to settle a 10 mV step within 0.5 us
.subckt onest vdd vss vddo vsso ibias inp inn out outc a0=1e4 fp1=500 ro=1
rbias ibias vss 100k
egain n1 vss inp inn {a0}
r1 n1 p1 1k
c1 p1 vss {1/(6.283185307179586*1k*fp1)}
ebuf1 n2 vss p1 vss 1
rout n2 out {ro}
.ends
