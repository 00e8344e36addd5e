include = "signoff/bank.limits.toml"

[[spec]]
name = "cell_hold_snm"
figure = "cell.hold_snm_mv"
min = 150
unit = "mV"
cell = "bitcell"
