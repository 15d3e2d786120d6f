* capacitors at three levels, some outside the top cell
.subckt unit a b
XC1 a b sky130_fd_pr__cap_mim_m3_2 W=10 L=5 MF=2 m=2
C1 a b 50f
.ends unit

.subckt pair a b
X1 a b unit m=3
X2 a b
+ unit
.ends pair

.subckt spare a b
XC9 a b sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.ends spare

.subckt onest vdd vss ibias inp inn out
Xp out vss pair ; four units
XCM out cb sky130_fd_pr__cap_mim_m3_1 W=20 L=10 mult=1 m=1
Cw cb 0 0.15p m=2
XM1 out inn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
XR1 out cb vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
.ends onest

XTOP vdd 0 ibias inp inn out onest
C99 out 0 100p
