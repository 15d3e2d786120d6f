* onest 10 mV output step waveforms, gain of -1
.include build/plots/header.spice
.include build/netlist/onest_bias.spice
.include build/netlist/onest_input.spice
.include build/netlist/onest_second.spice
.include build/netlist/onest_output.spice
.include build/netlist/onest_rzcz.spice
.include cells/onest.spice
.temp 27
.param cload=200p vodc=0.4

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VREF ref 0 0.9
VIP inp 0 0.9
IB vdd ibias 1u

* GAIN NETWORK
VIN src 0 pwl(0 {1.8-vodc} 1u {1.8-vodc} 1.01u {1.79-vodc} 6u {1.79-vodc} 6.01u {1.8-vodc})
RS src in1 50
XR1 in1 sum 0 sky130_fd_pr__res_high_po W=1.41 L=85.6
XR2 out sum 0 sky130_fd_pr__res_high_po W=1.41 L=85.6

* AMPLIFIER AND LOAD
X1 vdd 0 ibias inp sum out onest
RL out ref 10k
CL out ref {cload}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out)
foreach level 0.4 1.4
  foreach load 20p 200p
    alterparam vodc = $level
    alterparam cload = $load
    reset
    tran 2n 11u 0 5n
    wrdata build/plots/small_step_{$load}_{$level}.txt v(out)
  end
end
.endc
.end
