* two subcircuits, where footer reduce takes one flat bank
.subckt reduce_inverter in out vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM2 out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
.subckt reduce_two_subcircuits a b vdd vss
XM1 b a vss__t0 vss__t0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Ca a vss 4e-15
.ends
