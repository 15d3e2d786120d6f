* DC signs from o1 to out with the amplifier loop open
.include HEADER
.include NETLIST/onest_bias.spice
.include NETLIST/onest_second.spice
.include NETLIST/onest_output.spice
.include NETLIST/onest_rzcz.spice

VDD vdd 0 {vdd}
VREF ref 0 0.9
IB vdd ibias 1u
VO1 o1 0 0.6
xbias vdd 0 ibias vbn vcn vbp vcp vab van onest_bias
xsec vdd 0 o1 o2 gn vbn vab van onest_second
xout vdd 0 vdd 0 o1 o2 gn out vbn onest_output
xrz vdd 0 o1 onest_rzcz
* a light load would let 10 mV at o1 drive out into a rail; 100 Ohm keeps both
* output devices in saturation
RL out ref 100

.control
set num_threads=1
* o1 that puts out at 0.9 V
dc VO1 0.4 1.0 0.1m
meas dc vo1_mid when v(out)=0.9 fall=1
let o1_low = vo1_mid
let o1_high = vo1_mid + 10m
set o1_low = $&o1_low
set o1_high = $&o1_high

alter VO1 dc = $o1_low
op
let ip = abs(@m.xout.xmp.msky130_fd_pr__pfet_01v8[id])
let in = abs(@m.xout.xmn.msky130_fd_pr__nfet_01v8[id])
let o2 = v(o2)
let gn = v(gn)
let out = v(out)
set ip = $&ip
set in = $&in
set o2 = $&o2
set gn = $&gn
set out = $&out

alter VO1 dc = $o1_high
op
let o1_v = $o1_low
let o2_delta = v(o2) - $o2
let gn_delta = v(gn) - $gn
let mp_delta = abs(@m.xout.xmp.msky130_fd_pr__pfet_01v8[id]) - $ip
let mn_delta = abs(@m.xout.xmn.msky130_fd_pr__nfet_01v8[id]) - $in
let out_delta = v(out) - $out
print o1_v o2_delta gn_delta mp_delta mn_delta out_delta
.endc
.end
