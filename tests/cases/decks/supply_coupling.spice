* Stand-in whose input offset follows vdd and vss by known fractions
.subckt onest vdd vss vddo vsso ibias inp inn out outc a0=1e6 kdd=1e-3 kss=1e-2
rsupply vdd vss 36k
rdrive vddo vsso 100k
rbias ibias vss 100k
bgain n1 0 v={a0*(v(inp)-v(inn)+kdd*(v(vdd)-1.8)+kss*v(vss))}
rout n1 out 1
.ends
