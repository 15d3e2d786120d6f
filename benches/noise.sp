* onest output noise, gain of -1, 1 Hz to 10 MHz
.param cload=150p vodc=0.9

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VREF ref 0 0.9
VIP inp 0 0.9
IB vdd ibias 1u

* GAIN NETWORK
* The kit's res_high_po model cards carry isnoisy=0, which ngspice ignores.
* Each 20 kOhm resistor makes the 4kTR of a plain resistor (18.2 nV/rtHz at
* 27 C), and the noise2 plot lists its share as onoise_total_r.xr1.rbody.
VIN src 0 dc {1.8-vodc} ac 1
RS src in1 50
XR1 in1 sum 0 sky130_fd_pr__res_high_po W=1.41 L=85.6
XR2 out sum 0 sky130_fd_pr__res_high_po W=1.41 L=85.6

* AMPLIFIER AND LOAD
X1 vdd 0 vdd 0 ibias inp sum out out onest
RL out ref 10k
CL out ref {cload}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* A save list makes .noise abort with no data, so every node is kept.
noise v(out) vin dec 100 1 10meg
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
