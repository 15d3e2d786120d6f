* Gain of 1000 with 3 mV in series with the noninverting input
.subckt onest vdd vss vddo vsso ibias inp inn out outc a0=1000 vos=3m ro=1
rbias ibias vss 100k
vos ip inp {vos}
egain n1 vss ip inn {a0}
rout n1 out {ro}
.ends
