Written by tools/crossings_table.py from the values of signoff run crossings/onest_crossings.toml --only spec (netlist: configured). Each cell is the value with the least margin over the row's loads and output levels at that corner.

=================  ==================  ==================  ==================  ==================  ==================  ==================  ==================  ==================  ==================
Row                ff_highrc_cold      ff_highrc_hot       ff_low_hot          fs_cold             fs_hot              sf_cold             sf_hot              ss_lowrc_cold       ss_lowrc_hot      
=================  ==================  ==================  ==================  ==================  ==================  ==================  ==================  ==================  ==================
comp_cap           2.516 pF            2.516 pF            2.516 pF            2.516 pF            2.516 pF            2.516 pF            2.516 pF            2.516 pF            2.516 pF          
dc_gain            106.7 dB            97.74 dB            90.38 dB            99.83 dB            99.42 dB            107.7 dB            99.86 dB            104.4 dB            88.22 dB (missed) 
function           0.1188 mV           0.2303 mV           0.7449 mV           0.279 mV            0.1993 mV           0.128 mV            0.1932 mV           0.1454 mV           1.1 mV            
function_tt        not run             not run             not run             not run             not run             not run             not run             not run             not run           
gain_margin        9.664 dB            9.72 dB             8.634 dB            9.288 dB            8.89 dB             9.419 dB            9.327 dB            8.798 dB            8.861 dB          
gbw                3.46 MHz            2.384 MHz           2.722 MHz           3.676 MHz           2.51 MHz            3.872 MHz           2.661 MHz           4.032 MHz           2.848 MHz         
inner_margin       7.055 deg (missed)  34.08 deg           37.11 deg           13.45 deg (missed)  40.55 deg           38 deg              38.77 deg           27.08 deg (missed)  38.29 deg         
offset_sigma       not run             not run             not run             not run             not run             not run             not run             not run             not run           
output_current     2.735 uA (missed)   1.945 uA (missed)   1.875 uA (missed)   5.315 uA (missed)   2.05 uA (missed)    2.346 uA (missed)   2.261 uA (missed)   4.901 uA (missed)   2.612 uA (missed) 
output_noise       0.6688 mV (missed)  0.7726 mV (missed)  0.8328 mV (missed)  0.6941 mV (missed)  0.8209 mV (missed)  0.7305 mV (missed)  0.8295 mV (missed)  0.7438 mV (missed)  0.8799 mV (missed)
phase_margin       62.7 deg            59.04 deg           51.54 deg           57.83 deg           53.89 deg           58.24 deg           56.54 deg           52.23 deg           52.57 deg         
quiescent_current  not run             not run             not run             not run             not run             not run             not run             not run             not run           
settling           0.9205 us           1.175 us            0.9606 us           0.8769 us           1.108 us            0.7929 us           1.019 us            0.8275 us           0.967 us          
startup            0.1724 us           0.6815 us           0.3175 us           0.5228 us           0.7444 us           0.1999 us           0.3077 us           0.3763 us           0.2997 us         
step_damping       0.8788              0.6934              0.4743              0.6171              0.6234              0.5685              0.5922              0.4849              0.497             
step_ring          1.581e-08 mV        4.588e-06 mV        3.78e-08 mV         5.104e-09 mV        3.898e-06 mV        9.672e-09 mV        1.975e-07 mV        2.002e-08 mV        2.186e-08 mV      
thd                -81.41 dB           -73.7 dB            -74.93 dB           -84.19 dB           -74.41 dB           -86.58 dB           -76.45 dB           -86.36 dB           -78.11 dB         
=================  ==================  ==================  ==================  ==================  ==================  ==================  ==================  ==================  ==================
