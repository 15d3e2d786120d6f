Written by tools/crossings_table.py from the values of signoff run crossings/onest_crossings.toml --only spec (netlist: configured). Each cell is the value with the least margin over the row's loads and output levels at that corner.

=========================  ==================  ==================  ==================  ==================  ==================  ==================  ==================  ==================  ==================  =================
Row                        ff_highrc_cold      ff_highrc_hot       ff_low_hot          fs_cold             fs_hot              sf_cold             sf_hot              ss_high_cold        ss_lowrc_cold       ss_lowrc_hot     
=========================  ==================  ==================  ==================  ==================  ==================  ==================  ==================  ==================  ==================  =================
comp_cap                   2.52 pF             2.52 pF             2.52 pF             2.52 pF             2.52 pF             2.52 pF             2.52 pF             2.52 pF             2.52 pF             2.52 pF          
damping_mismatch           not run             not run             not run             not run             not run             not run             not run             not run             not run             not run          
dc_gain                    103.8 dB            97.46 dB            91.17 dB            99.72 dB            98.25 dB            105.7 dB            100.3 dB            108.3 dB            103.6 dB            92.22 dB         
function                   0.116 mV            0.1547 mV           0.2452 mV           0.1289 mV           0.1409 mV           0.09626 mV          0.1195 mV           0.1063 mV           0.08427 mV          0.1982 mV        
function_tt                not run             not run             not run             not run             not run             not run             not run             not run             not run             not run          
gain_margin                9.135 dB            9.24 dB             8.34 dB             8.835 dB            8.467 dB            9.045 dB            8.949 dB            9.375 dB            8.432 dB            8.529 dB         
gbw                        3.397 MHz           2.352 MHz           2.68 MHz            3.617 MHz           2.476 MHz           3.785 MHz           2.619 MHz           3.435 MHz           3.947 MHz           2.822 MHz        
gbw_mismatch               not run             not run             not run             not run             not run             not run             not run             not run             not run             not run          
ibias_compliance           0.7446 V            0.6974 V            0.6986 V            0.9292 V            0.7564 V            0.7365 V            0.6885 V            0.7926 V            0.8237 V            0.7536 V         
idle_spread                not run             not run             not run             not run             not run             not run             not run             not run             not run             not run          
idle_spread_sink           not run             not run             not run             not run             not run             not run             not run             not run             not run             not run          
inner_margin               50.7 deg            54.21 deg           44.99 deg           41.28 deg           49.94 deg           54.11 deg           50.24 deg           52.1 deg            45.03 deg           45.45 deg        
inner_mismatch             not run             not run             not run             not run             not run             not run             not run             not run             not run             not run          
model_agreement            2.689 %             3.558 %             12.35 %             15.57 % (missed)    10.66 %             10.99 %             4.867 %             1.961 %             26.14 % (missed)    13.5 %           
model_inl                  0.003262 LSB        0.004221 LSB        0.008644 LSB        0.003044 LSB        0.003903 LSB        0.001138 LSB        0.003634 LSB        0.002064 LSB        0.002003 LSB        0.007043 LSB     
model_settling             0.9148 us           1.145 us            1.08 us             0.7362 us           1.091 us            0.7892 us           1.06 us             0.913 us            0.713 us            1.039 us         
offset_sigma               not run             not run             not run             not run             not run             not run             not run             not run             not run             not run          
output_current             2.762 uA (missed)   1.945 uA (missed)   1.873 uA (missed)   5.373 uA (missed)   2.05 uA (missed)    2.443 uA (missed)   2.263 uA (missed)   3.658 uA (missed)   5.307 uA (missed)   2.606 uA (missed)
output_noise               0.6969 mV (missed)  0.7985 mV (missed)  0.8595 mV (missed)  0.7269 mV (missed)  0.8491 mV (missed)  0.7581 mV (missed)  0.8554 mV (missed)  0.7278 mV (missed)  0.7785 mV (missed)  0.908 mV (missed)
phase_margin               60.75 deg           57.55 deg           50.03 deg           55.86 deg           52.38 deg           56.2 deg            55.05 deg           59.92 deg           49.98 deg           51.25 deg        
phase_margin_mismatch      not run             not run             not run             not run             not run             not run             not run             not run             not run             not run          
psrr_vdd                   -61.3 dB            -53.75 dB           -51.98 dB           -56.06 dB           -54.02 dB           -45.64 dB           -55.21 dB           -59 dB              -51.23 dB           -52.74 dB        
psrr_vss                   -25.64 dB           -23.05 dB           -25.14 dB           -26.96 dB           -24.01 dB           -25.86 dB           -24.11 dB           -25.63 dB           -27.24 dB           -25.2 dB         
quiescent_current          not run             not run             not run             not run             not run             not run             not run             not run             not run             not run          
quiescent_mismatch         not run             not run             not run             not run             not run             not run             not run             not run             not run             not run          
ring_mismatch              not run             not run             not run             not run             not run             not run             not run             not run             not run             not run          
ring_mismatch_high_supply  not run             not run             not run             not run             not run             not run             not run             1.95e-07 mV         not run             not run          
settling                   0.8905 us           1.162 us            0.9758 us           0.8728 us           1.104 us            0.7941 us           1.011 us            0.8978 us           0.8319 us           0.9662 us        
startup                    0.09118 us          0.2863 us           0.2472 us           0.08971 us          0.3283 us           0.09257 us          0.248 us            0.08731 us          0.1862 us           0.2203 us        
step_damping               0.7884              0.6546              0.4536              0.5745              0.5893              0.5332              0.5631              0.7286              0.4527              0.4745           
step_ring                  2.612e-08 mV        4.559e-06 mV        4.747e-08 mV        1.298e-08 mV        3.887e-06 mV        6.08e-09 mV         2.028e-07 mV        6.724e-09 mV        1.406e-08 mV        4e-08 mV         
thd                        -81.35 dB           -73.66 dB           -74.9 dB            -84.2 dB            -74.37 dB           -86.54 dB           -76.42 dB           -84.07 dB           -86.34 dB           -78.14 dB        
=========================  ==================  ==================  ==================  ==================  ==================  ==================  ==================  ==================  ==================  =================
