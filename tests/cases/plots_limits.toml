kit = "sky130"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss_m40"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_125"
process = "ff"
vdd = 1.98
temp = 125
res = "low"
cap = "low"

[[spec]]
name = "hold_snm"
figure = "static.hold_snm_mv"
min = 150
unit = "mV"

[[spec]]
name = "read_snm"
figure = "static.read_snm_mv"
min = 120
unit = "mV"

[[spec]]
name = "wake_time"
figure = "timing.wake_ns"
max = 1.0
unit = "ns"
corners = ["ss_m40"]

[[spec]]
name = "hold_snm_samples"
figure = "static.hold_snm_mv"
min = 150
unit = "mV"
samples = 3
corners = ["tt_27"]
