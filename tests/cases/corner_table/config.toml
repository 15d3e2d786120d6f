[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85

[[cell]]
name = "amp"
parasitics = "c"

[[spec]]
name = "gain"
figure = "loop.dc_gain_db"
cell = "amp"
min = 10
unit = "dB"

[[spec]]
name = "noise"
figure = "noise.noise_mv"
cell = "amp"
max = 5
unit = "mV"

[[spec]]
name = "margin"
figure = "loop.pm_deg"
cell = "amp"
min = 45
unit = "deg"
at = {cload = ["20p", "200p"]}

[[spec]]
name = "ring"
figure = "step.ring_mv"
cell = "amp"
max = 1
unit = "mV"
at = {cload = ["20p", "200p"]}

[[spec]]
name = "offset"
figure = "offset.vos_mv"
cell = "amp"
samples = 30
statistic = "sigma"
max = 3
unit = "mV"

[[spec]]
name = "leakage"
figure = "iq.leak_ua"
cell = "amp"
max = 1
unit = "uA"
corners = ["ss_hot"]

[[spec]]
name = "window"
figure = "transfer.vout"
cell = "amp"
min = 0.4
max = 1.4
unit = "V"

[[spec]]
name = "model_row"
figure = "model.settle_error_pct"
cell = "amp"
max = 15
unit = "%"

[[spec]]
name = "fast_stretch"
figure = "loop.gbw_mhz"
cell = "amp"
min = 4
unit = "MHz"
corners = ["tt"]
stretch = true
