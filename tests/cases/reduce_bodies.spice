* an inverter and a pass device, the n bodies on vss and a piece of it, the p body on a piece of vdd
.subckt reduce_bodies in out pass vdd vss
XM1 out__t0 in__t0 vss__t1 vss__t2 sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
XM2 out__t1 in__t1 vdd__t1 vdd__t2 sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
XM3 pass__t0 in__t2 out__t2 vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Rv vss vss__t1 2.5
Rs vss__t1 vss__t2 3.5
Rd vdd vdd__t1 2.5
Ri0 in in__t0 30
Ri1 in__t0 in__t1 30
Ri2 in__t1 in__t2 30
Ro0 out out__t0 20
Ro1 out__t0 out__t1 20
Ro2 out__t1 out__t2 20
Rp pass pass__t0 20
Ci in__t0 vss 4e-15
Co out__t1 vss__t2 5e-15
Cp pass__t0 vss 6e-15
.ends
