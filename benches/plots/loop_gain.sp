* onest loop gain curves by series injection, gain of -1, output at 0.9 V
.include build/plots/header.spice
.include build/netlist/onest_bias.spice
.include build/netlist/onest_input.spice
.include build/netlist/onest_second.spice
.include build/netlist/onest_output.spice
.include build/netlist/onest_rzcz.spice
.include cells/onest.spice
.temp 27
.param cload=200p vodc=0.9

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VREF ref 0 0.9
VIP inp 0 0.9
IB vdd ibias 1u

* GAIN NETWORK
VIN src 0 {1.8-vodc}
RS src in1 50
XR1 in1 sum 0 sky130_fd_pr__res_high_po W=1.41 L=85.6
XR2 out sum 0 sky130_fd_pr__res_high_po W=1.41 L=85.6
VINJ inn sum dc 0 ac 1

* AMPLIFIER AND LOAD
X1 vdd 0 ibias inp inn out onest
RL out ref 10k
CL out ref {cload}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(sum) v(inn)
foreach load 200p 20p
  alterparam cload = $load
  reset
  ac dec 50 0.1 1g
  let t = -v(sum)/v(inn)
  let t_db = db(t)
  let t_deg = 180/pi*cph(t)
  wrdata build/plots/loop_gain_{$load}.txt t_db t_deg
end
.endc
.end
