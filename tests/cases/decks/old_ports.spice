* One-pole stand-in with the port list from before vddo, vsso and outc
.subckt onest vdd vss ibias inp inn out a0=1e4 fp1=500 ro=1
rbias ibias vss 100k
egain n1 vss inp inn {a0}
r1 n1 p1 1k
c1 p1 vss {1/(6.283185307179586*1k*fp1)}
ebuf1 n2 vss p1 vss 1
rout n2 out {ro}
.ends
