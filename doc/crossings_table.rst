Written by tools/crossings_table.py from the values of signoff run crossings/onest_crossings.toml --only spec (netlist: configured). Each cell is the value with the least margin over the row's loads and output levels at that corner.

=====================  ==================  ==================  ==================  ==================  ==================  ==================  ==================  ==================  ==================
Row                    ff_highrc_cold      ff_highrc_hot       ff_low_hot          fs_cold             fs_hot              sf_cold             sf_hot              ss_lowrc_cold       ss_lowrc_hot      
=====================  ==================  ==================  ==================  ==================  ==================  ==================  ==================  ==================  ==================
comp_cap               2.52 pF             2.52 pF             2.52 pF             2.52 pF             2.52 pF             2.52 pF             2.52 pF             2.52 pF             2.52 pF           
damping_mismatch       not run             not run             not run             not run             not run             not run             not run             not run             not run           
dc_gain                103.7 dB            97.32 dB            91.11 dB            99.69 dB            98.14 dB            105.7 dB            100.2 dB            103.5 dB            92.19 dB          
function               0.1054 mV           0.1462 mV           0.2378 mV           0.109 mV            0.1214 mV           0.08758 mV          0.1111 mV           0.06714 mV          0.1798 mV         
function_tt            not run             not run             not run             not run             not run             not run             not run             not run             not run           
gain_margin            9.666 dB            9.639 dB            8.581 dB            9.259 dB            8.776 dB            9.481 dB            9.269 dB            8.759 dB            8.774 dB          
gbw                    3.348 MHz           2.332 MHz           2.67 MHz            3.578 MHz           2.462 MHz           3.741 MHz           2.603 MHz           3.917 MHz           2.81 MHz          
gbw_mismatch           not run             not run             not run             not run             not run             not run             not run             not run             not run           
ibias_compliance       0.7446 V            0.6974 V            0.6986 V            0.9292 V            0.7564 V            0.7365 V            0.6885 V            0.8237 V            0.7536 V          
idle_spread            not run             not run             not run             not run             not run             not run             not run             not run             not run           
idle_spread_sink       not run             not run             not run             not run             not run             not run             not run             not run             not run           
inner_margin           6.668 deg (missed)  33.7 deg            36.98 deg           12.92 deg (missed)  40.29 deg           37.63 deg           38.51 deg           26.46 deg (missed)  38.26 deg         
inner_mismatch         not run             not run             not run             not run             not run             not run             not run             not run             not run           
model_agreement        2.926 %             3.797 %             9.891 %             15.44 % (missed)    13.44 %             8.244 %             1.258 %             26.21 % (missed)    19.77 % (missed)  
model_inl              0.003306 LSB        0.004305 LSB        0.008295 LSB        0.003049 LSB        0.004198 LSB        0.001135 LSB        0.003573 LSB        0.002004 LSB        0.006621 LSB      
model_settling         0.9182 us           1.132 us            1.06 us             0.7374 us           1.16 us             0.7958 us           1.025 us            0.7141 us           0.8256 us         
offset_sigma           not run             not run             not run             not run             not run             not run             not run             not run             not run           
output_current         2.774 uA (missed)   1.952 uA (missed)   1.882 uA (missed)   5.398 uA (missed)   2.057 uA (missed)   2.556 uA (missed)   2.271 uA (missed)   5.529 uA (missed)   2.615 uA (missed) 
output_noise           0.6786 mV (missed)  0.7869 mV (missed)  0.8533 mV (missed)  0.7123 mV (missed)  0.8392 mV (missed)  0.7423 mV (missed)  0.8466 mV (missed)  0.767 mV (missed)   0.9014 mV (missed)
phase_margin           61.32 deg           58.1 deg            50.54 deg           56.44 deg           52.92 deg           56.76 deg           55.57 deg           50.64 deg           51.72 deg         
phase_margin_mismatch  not run             not run             not run             not run             not run             not run             not run             not run             not run           
psrr_vdd               -61.57 dB           -53.87 dB           -52.02 dB           -54.41 dB           -54.14 dB           -45.62 dB           -55.38 dB           -51.67 dB           -52.82 dB         
psrr_vss               -25.64 dB           -23.06 dB           -25.14 dB           -27.03 dB           -24.02 dB           -25.85 dB           -24.12 dB           -27.27 dB           -25.2 dB          
quiescent_current      not run             not run             not run             not run             not run             not run             not run             not run             not run           
quiescent_mismatch     not run             not run             not run             not run             not run             not run             not run             not run             not run           
settling               0.8917 us           1.165 us            0.9752 us           0.8729 us           1.107 us            0.7963 us           1.014 us            0.8337 us           0.9697 us         
startup                0.09311 us          0.2863 us           0.2445 us           0.09554 us          0.3268 us           0.09393 us          0.244 us            0.2395 us           0.2164 us         
step_damping           -0.02008  (missed)  0.6668              0.4615              0.5891              0.6067              0.5452              0.5732              0.4641              0.4854            
step_ring              1.329e-08 mV        4.563e-06 mV        5.279e-08 mV        1.234e-08 mV        3.863e-06 mV        1.119e-08 mV        2.223e-07 mV        1.631e-08 mV        2.842e-08 mV      
thd                    -81.35 dB           -73.65 dB           -74.89 dB           -84.19 dB           -74.36 dB           -86.53 dB           -76.41 dB           -86.33 dB           -78.13 dB         
=====================  ==================  ==================  ==================  ==================  ==================  ==================  ==================  ==================  ==================
