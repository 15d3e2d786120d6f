* Linear blocks with the pins of the onest leaves, all but the input stage
* Each stage works against its own bias source, so every node sits near its
* real level at the operating point.

.subckt onest_bias vdd vss ibias vbn vcn vbp vcp vab
rbias ibias vss 100k
vbiasn vbn vss 0.5
vcascn vcn vss 0.8
vbiasp vbp vss 1.2
vcascp vcp vss 1.0
vclassab vab vss 0.7
.ends

.subckt onest_second vdd vss o1 o2 vbn vab gm2=30u r2=200k c2=0.3p
g2 vss o2 o1 o1q {gm2}
vo1q o1q vss 0.6
r2 o2 o2q {r2}
vo2q o2q vss 0.9
c2 o2 vss {c2}
.ends

.subckt onest_output vdd vss o1 o2 out vbn gml=1m gmf=0.2m rout=100k
gl out vss o2 o2q {gml}
vo2q o2q vss 0.9
gf out vss o1 o1q {gmf}
vo1q o1q vss 0.6
rout out outq {rout}
voutq outq vss 0.9
.ends

.subckt onest_rzcz vdd o1 rz=6.4k cz=1.8p
rz o1 z {rz}
cz z vdd {cz}
.ends

.subckt onest_cm out cb cm=0.45p
cm out cb {cm}
.ends

.subckt onest_wires vss o1 o2 cb out vab vbn co1=8f co2=15f ccb=5f cout=30f
co1 o1 vss {co1}
co2 o2 vss {co2}
ccb cb vss {ccb}
cout out vss {cout}
.ends
