* Output drawn as two step responses, a plain second-order step on the rising edge and a small light ring on the falling one
.subckt onest vdd vss vddo vsso ibias inp inn out outc
+ k_rise=1 zeta_rise=0.45 f_rise=5meg tail_rise=0
+ k_fall=0.2 zeta_fall=0.15 f_fall=5meg tail_fall=0
+ step=10m ro=1m
rbias ibias vss 100k

* UNIT STEP RESPONSE
* A share k rings as a second-order step of damping zeta at f, the rest rises
* with 5 ns, and tail adds a bump that decays with 300 ns.
.func response(t, k, zeta, f, tail) {1 - (1 - k)*exp(-t/5n)
+ - k*exp(-zeta*6.283185307179586*f*t)*(cos(6.283185307179586*f*sqrt(1 - zeta*zeta)*t)
+ + zeta/sqrt(1 - zeta*zeta)*sin(6.283185307179586*f*sqrt(1 - zeta*zeta)*t))
+ + tail*(exp(-t/300n) - exp(-t/5n))}
brise rise vss v=response(max(time - 1u, 0), k_rise, zeta_rise, f_rise, tail_rise)
bfall fall vss v=response(max(time - 6u, 0), k_fall, zeta_fall, f_fall, tail_fall)
bout n1 vss v=0.9 + step*(v(rise) - v(fall))
rout n1 out {ro}
.ends
