* Three-pole stand-in cut short in the middle of a line
.subckt onest vdd vss vddo vsso ibias inp inn out outc a0=1e4 fp1=100 fp2=1meg fp3=8meg ro=100
rbias ibias vss 100k
egain n1 vss inp inn {a0}
r1 n1 p1 1k
c1 p1 vss {1/(6.283185307179586*1k*f
