* One-pole stand-in of controlled sources and a capacitor, so the amplifier makes no noise of its own
.subckt onest vdd vss vddo vsso ibias inp inn out outc a0=1e4 fp1=200 cp=1n
rbias ibias vss 100k
gin vss p1 inp inn {a0*6.283185307179586*fp1*cp}
gload p1 vss p1 vss {6.283185307179586*fp1*cp}
cp p1 vss {cp}
eout out vss p1 vss 1
.ends
