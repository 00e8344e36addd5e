kind = "analog"
kit = "sky130"

[[spec]]
name = "hold_snm"
figure = "static.hold_snm_mv"
min = 150
unit = "mV"
cell = "bank"

[[spec]]
name = "sleep_leakage"
figure = "static.leakage_ratio_pct"
max = 50
unit = "%"
corners = ["tt_27"]
reason = "named by the specification"
cell = "bank"

[[spec]]
name = "wake_read"
figure = "timing.wake_read_errors"
max = 0
unit = "bits"
cell = "bank"

[[spec]]
name = "wake_time"
figure = "timing.wake_ns"
max = 1.0
unit = "ns"
cell = "bank"

[[spec]]
name = "hold_snm_samples"
figure = "static.hold_snm_mv"
min = 150
unit = "mV"
samples = 30
corners = ["tt_27"]
reason = "mismatch at the typical corner"
cell = "bank"

[[spec]]
name = "footer_area"
figure = "area.overhead_pct"
max = 12
unit = "%"
stretch = true
cell = "bank"

[[spec]]
name = "retention_voltage"
figure = "static.drv_mv"
unit = "mV"
stretch = true
cell = "bank"
