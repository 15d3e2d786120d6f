* Linear input stage with a current buffer at cb, buffer transconductance 10 uS
* The current that enters cb from Cm is passed on to o1.
.subckt onest_input vdd vss inp inn cb o1 vbn vcn vbp vcp gm1=60u r1=5meg c1=50f gmc=10u
g1 vss o1 inn inp {gm1}
r1 o1 o1q {r1}
vo1q o1q vss 0.6
c1 o1 vss {c1}
rcb cb cbq {1/gmc}
vsense cbq cbr 0
vcbq cbr vss 0.5
fbuffer vss o1 vsense 1
.ends
