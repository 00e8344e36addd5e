* reduce_wiring, in the form extracted by Magic: a footer pair with wiring-only nodes of each kind that the reduction meets
.subckt reduce_wiring wake vgnd vdd vss
X0 vgnd__t0 wake__t0 vss__t1 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X1 vgnd__t0 vgnd__t0 vss__t2 vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X2 vgnd__t0 vdd__t0 vdd__t0 vdd__t0 sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
Rs0 vss__t3 vss 10
Rs1 vss__t3 vss__t1 20
Rs2 vss__t3 vss__t2 40
Rg0 vgnd__t0 vgnd__t1 5
Rg1 vgnd__t1 vgnd__t2 6
Rg2 vgnd__t2 vgnd 7
Rk0 wake__t1 wake 30
Rk1 wake__t1 wake__t0 30
Rk2 wake__t1 wake__t2 30
Rk3 wake__t1 wake__t3 30
Rd0 vdd__t5 vdd 3
Rd1 vdd vdd__t6 0
Rd2 vdd__t6 vdd__t0 3
Ck2 wake__t2 vss 1e-15
Ck3 wake__t3 vss 1e-15
Cg vgnd__t0 vss 2e-15
.ends
