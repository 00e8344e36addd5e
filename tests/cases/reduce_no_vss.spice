* an inverter whose subcircuit lost its vss port, its n body still on a piece of vss
.subckt reduce_no_vss in out vdd
XM1 out in vss__t1 vss__t1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM2 out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Ci in vss__t1 4e-15
.ends
