* Gain of 1000 with no pole, referred to vss
.subckt onest vdd vss vddo vsso ibias inp inn out outc a0=1000 ro=1
rbias ibias vss 100k
egain n1 vss inp inn {a0}
rout n1 out {ro}
.ends
