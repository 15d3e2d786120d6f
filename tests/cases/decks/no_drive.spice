* Stand-in that senses its inputs but leaves out undriven
.subckt onest vdd vss vddo vsso ibias inp inn out outc a0=1e4 ro=1
rbias ibias vss 100k
egain n1 vss inp inn {a0}
rload n1 vss 1k
.ends
