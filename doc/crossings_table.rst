Written by tools/crossings_table.py from the values of signoff run crossings/onest_crossings.toml --only spec (netlist: configured). Each cell is the value with the least margin over the row's loads and output levels at that corner.

=================  ==================  ==================  ==================  ==================  ==================  ==================  ==================  ==================  ==================
Row                ff_highrc_cold      ff_highrc_hot       ff_low_hot          fs_cold             fs_hot              sf_cold             sf_hot              ss_lowrc_cold       ss_lowrc_hot      
=================  ==================  ==================  ==================  ==================  ==================  ==================  ==================  ==================  ==================
comp_cap           2.516 pF            2.516 pF            2.516 pF            2.516 pF            2.516 pF            2.516 pF            2.516 pF            2.516 pF            2.516 pF          
dc_gain            106.7 dB            97.74 dB            90.38 dB            99.83 dB            99.42 dB            107.7 dB            99.86 dB            104.4 dB            88.22 dB (missed) 
function           0.1188 mV           0.2303 mV           0.7449 mV           0.279 mV            0.1993 mV           0.128 mV            0.1932 mV           0.1454 mV           1.1 mV            
function_tt        not run             not run             not run             not run             not run             not run             not run             not run             not run           
gain_margin        9.676 dB            9.731 dB            8.641 dB            9.299 dB            8.901 dB            9.429 dB            9.339 dB            8.809 dB            8.871 dB          
gbw                3.464 MHz           2.386 MHz           2.724 MHz           3.679 MHz           2.512 MHz           3.876 MHz           2.663 MHz           4.036 MHz           2.851 MHz         
inner_margin       2.735 deg (missed)  30.72 deg           35.56 deg           10.5 deg (missed)   38.6 deg            34.89 deg           36.61 deg           24.07 deg (missed)  36.84 deg         
offset_sigma       not run             not run             not run             not run             not run             not run             not run             not run             not run           
output_current     2.737 uA (missed)   1.945 uA (missed)   1.875 uA (missed)   5.323 uA (missed)   2.05 uA (missed)    2.339 uA (missed)   2.261 uA (missed)   4.873 uA (missed)   2.612 uA (missed) 
output_noise       0.6685 mV (missed)  0.7723 mV (missed)  0.8325 mV (missed)  0.6939 mV (missed)  0.8206 mV (missed)  0.7303 mV (missed)  0.8292 mV (missed)  0.7435 mV (missed)  0.8796 mV (missed)
phase_margin       62.78 deg           59.11 deg           51.62 deg           57.91 deg           53.96 deg           58.33 deg           56.62 deg           52.34 deg           52.65 deg         
quiescent_current  not run             not run             not run             not run             not run             not run             not run             not run             not run           
settling           0.9213 us           1.175 us            0.9608 us           0.877 us            1.109 us            0.7939 us           1.019 us            0.8273 us           0.9671 us         
startup            0.1744 us           0.6815 us           0.317 us            0.5265 us           0.7452 us           0.1987 us           0.3068 us           0.3776 us           0.299 us          
step_damping       -0.127  (missed)    0.6956              0.4754              0.6192              0.6254              0.5702              0.5938              0.4863              0.4984            
step_ring          9.32e-05 mV         4.592e-06 mV        4.059e-08 mV        9.54e-09 mV         3.898e-06 mV        6.851e-09 mV        2.151e-07 mV        9.41e-09 mV         2.288e-08 mV      
thd                -81.41 dB           -73.7 dB            -74.93 dB           -84.19 dB           -74.41 dB           -86.58 dB           -76.45 dB           -86.36 dB           -78.11 dB         
=================  ==================  ==================  ==================  ==================  ==================  ==================  ==================  ==================  ==================
