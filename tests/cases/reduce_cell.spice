* reduce_cell, in the form extracted by Magic: one cell over its footer, the ports continued on a second line
.subckt reduce_cell wl bl blb wake vgnd vdd
+ vss
X0 q__t0 qb__t0 vdd__t0 vdd__t1 sky130_fd_pr__pfet_01v8 ad=0.1323 pd=1.05 as=0.1218 ps=1.42 w=0.42 l=0.35
X1 qb__t0 q__t1 vdd__t2 vdd__t1 sky130_fd_pr__pfet_01v8 ad=0.1323 pd=1.05 as=0.1218 ps=1.42 w=0.42 l=0.35
X2 q__t2 qb__t1 vgnd__t0 vss__t0 sky130_fd_pr__nfet_01v8_lvt ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X3 qb__t2 q__t3 vgnd__t1 vss__t0 sky130_fd_pr__nfet_01v8_lvt ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X4 q__t2 wl__t0 bl__t0 vss__t1 sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X5 qb__t2 wl__t1 blb__t0 vss__t1 sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X6 vgnd__t2 wake__t0 vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X7 vgnd__t2 vgnd__t2 vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Rq0 q__t0 q__t1 15
Rq1 q__t1 q__t2 15
Rq2 q__t2 q__t3 15
Rn0 qb__t0 qb__t1 15
Rn1 qb__t1 qb__t2 15
Rw0 wl wl__t0 40
Rw1 wl__t0 wl__t1 40
Rb0 bl bl__t0 60
Rc0 blb blb__t0 60
Rk0 wake wake__t0 30
Rg0 vgnd vgnd__t2 5
Rg1 vgnd__t2 vgnd__t0 5
Rg2 vgnd__t0 vgnd__t1 5
Rd0 vdd vdd__t0 3
Rd1 vdd__t0 vdd__t1 3
Rd2 vdd__t1 vdd__t2 3
Rs0 vss vss__t0 3
Rs1 vss__t0 vss__t1 3
Cq q__t1 vss 3e-15
Cn qb__t1 vss 3e-15
Cw wl__t0 vss 30e-15
Cb bl__t0 vss 40e-15
Cc blb__t0 vss 40e-15
Ck wake__t0 vss 12e-15
Cg vgnd vss__t1 25e-15
Cd vdd__t2 vss 20e-15
C0 q__t0 qb__t0 1.5e-15
C1 wl__t0 bl__t0 2e-15
C2 blb__t0 wl__t1 2e-15
C3 bl__t0 blb__t0 1e-15
C4 q__t2 bl__t0 0.4e-15
C5 qb__t2 vgnd__t1 0.3e-15
C6 vdd__t1 q__t3 0.2e-15
C7 wake__t0 vgnd__t2 4e-15
C8 wake__t0 wl 3e-15
.ends reduce_cell
