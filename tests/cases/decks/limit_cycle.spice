* Three poles at 1 MHz behind a gain of 1e4 that saturates at 0.2 V, so the loop oscillates
.subckt onest vdd vss vddo vsso ibias inp inn out outc a0=1e4 vsat=0.2 fp=1meg ro=1
rbias ibias vss 100k
bgain n1 vss v=v(inp)+{vsat}*tanh({a0}*(v(inp)-v(inn))/{vsat})
r1 n1 p1 1k
c1 p1 vss {1/(6.283185307179586*1k*fp)}
ebuf1 n2 vss p1 vss 1
r2 n2 p2 1k
c2 p2 vss {1/(6.283185307179586*1k*fp)}
ebuf2 n3 vss p2 vss 1
r3 n3 p3 1k
c3 p3 vss {1/(6.283185307179586*1k*fp)}
ebuf3 n4 vss p3 vss 1
rout n4 out {ro}
.ends
