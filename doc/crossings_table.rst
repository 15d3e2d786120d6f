Written by tools/crossings_table.py from the values of signoff run crossings/onest_crossings.toml --only spec (netlist: schematic). Each cell is the value with the least margin over the row's loads and output levels at that corner.

=================  ==================  ==================  ==================  ==================  ==================  ==================  ==================  ==================  ==================
Row                ff_highrc_cold      ff_highrc_hot       ff_low_hot          fs_cold             fs_hot              sf_cold             sf_hot              ss_lowrc_cold       ss_lowrc_hot      
=================  ==================  ==================  ==================  ==================  ==================  ==================  ==================  ==================  ==================
comp_cap           2.194 pF            2.194 pF            2.194 pF            2.194 pF            2.194 pF            2.194 pF            2.194 pF            2.194 pF            2.194 pF          
dc_gain            108.5 dB            99.56 dB            92.48 dB            101.8 dB            101.1 dB            109 dB              100.9 dB            105.6 dB            89.71 dB (missed) 
function           0.07691 mV          0.1463 mV           0.406 mV            0.1348 mV           0.1148 mV           0.09135 mV          0.1362 mV           0.08877 mV          0.6162 mV         
function_tt        not run             not run             not run             not run             not run             not run             not run             not run             not run           
gain_margin        12.36 dB            12.43 dB            11.02 dB            11.6 dB             11.59 dB            11.38 dB            11.95 dB            11.02 dB            11.26 dB          
gbw                3.43 MHz            2.431 MHz           2.86 MHz            3.769 MHz           2.595 MHz           3.76 MHz            2.74 MHz            4.21 MHz            3.002 MHz         
inner_margin       27.67 deg (missed)  36.34 deg           37.06 deg           20.8 deg (missed)   39.57 deg           46.03 deg           39.39 deg           33.62 deg           39.08 deg         
offset_sigma       not run             not run             not run             not run             not run             not run             not run             not run             not run           
output_current     4.017 uA (missed)   2.184 uA (missed)   2.09 uA (missed)    4.739 uA (missed)   2.259 uA (missed)   0.4023 uA (missed)  2.555 uA (missed)   2.562 uA (missed)   2.856 uA (missed) 
output_noise       0.5069 mV           0.6075 mV (missed)  0.6669 mV (missed)  0.5337 mV (missed)  0.6431 mV (missed)  0.5434 mV (missed)  0.6513 mV (missed)  0.5725 mV (missed)  0.6954 mV (missed)
phase_margin       65.74 deg           61.47 deg           54.19 deg           62.55 deg           56.89 deg           60.35 deg           59.59 deg           59.47 deg           56.31 deg         
quiescent_current  not run             not run             not run             not run             not run             not run             not run             not run             not run           
settling           0.8953 us           1.027 us            0.7762 us           0.7661 us           0.919 us            0.7327 us           0.862 us            0.6359 us           0.7541 us         
startup            0.204 us            0.2582 us           0.2635 us           0.235 us            0.2081 us           0.1273 us           0.184 us            0.1377 us           0.2275 us         
step_damping       1                   0.7984              0.5566              0.8279              0.8043              0.678               0.68                0.6591              0.6196            
step_ring          1.338e-07 mV        4.626e-05 mV        1.599e-06 mV        2.38e-08 mV         3.761e-05 mV        2.016e-09 mV        3.319e-06 mV        2.718e-09 mV        7.399e-07 mV      
thd                -85.01 dB           -77.54 dB           -79.04 dB           -87.99 dB           -78.26 dB           -95.88 dB           -80.64 dB           -90.46 dB           -82.58 dB         
=================  ==================  ==================  ==================  ==================  ==================  ==================  ==================  ==================  ==================
