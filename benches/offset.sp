* onest input offset, unity-gain follower at 0.9 V
.param cload=150p vodc=0.9

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VREF ref 0 0.9
IB vdd ibias 1u

* FOLLOWER AND LOAD
VIP src 0 0.9
RS src inp 50
X1 vdd 0 vdd 0 ibias inp out out out onest
RL out ref 10k
CL out ref {cload}

.control
set num_threads=1
save v(out) v(inp)
op
let vos_mv = 1e3*(v(out) - v(inp))
print vos_mv
.endc
.end
