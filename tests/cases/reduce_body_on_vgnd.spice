* a pull-down whose body is on a piece of the gated ground
.subckt reduce_body_on_vgnd q qb vgnd vdd vss
XM1 q qb vgnd__t0 vgnd__t1 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
Rg0 vgnd vgnd__t0 5
Rg1 vgnd__t0 vgnd__t1 5
Cq q vss 3e-15
.ends
