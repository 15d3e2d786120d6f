* One-pole stand-in whose output devices are resistors from vddo and to vsso
.subckt onest vdd vss vddo vsso ibias inp inn out outc a0=1e4 fp1=30 rsupply=36k rmp=30k rmn=45k
rsupply vdd vss {rsupply}
rbias ibias vss 100k
rmp vddo out {rmp}
rmn out vsso {rmn}
egain n1 vss inp inn {a0}
r1 n1 p1 1k
c1 p1 vss {1/(6.283185307179586*1k*fp1)}
ebuf1 n2 vss p1 vss 1
rout n2 out 1
.ends
