* Fast one-pole stand-in with a 5 MHz ripple in series with its output, larger before 6 us
.subckt onest vdd vss vddo vsso ibias inp inn out outc a0=1e4 fp1=500 fripple=5meg ripple_rise=200u ripple_fall=100u ro=1
rbias ibias vss 100k
egain n1 vss inp inn {a0}
r1 n1 p1 1k
c1 p1 vss {1/(6.283185307179586*1k*fp1)}
ebuf1 n2 vss p1 vss 1

* RIPPLE
* The second sine starts at a zero crossing of the first and changes its amplitude.
vripple1 n2 n3 sin(0 {ripple_rise} {fripple} 0)
vripple2 n3 n4 sin(0 {ripple_fall-ripple_rise} {fripple} 6u)
rout n4 out {ro}
.ends
