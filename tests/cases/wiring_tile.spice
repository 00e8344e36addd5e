* a 2x2 tile's pull-downs on the rail, with hand-sized wiring
.subckt bitcell_2x2 bl0 blb0 bl1 blb1 wl0 wl1 vdd vgnd vss
X0 q0 qb0 vgnd__p0 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
X1 q1 qb1 vgnd__p1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
X2 q2 qb2 vgnd__p2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
X3 q3 qb3 vgnd__p3 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
X4 q4 qb4 vgnd__p0 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
X5 q5 qb5 vgnd__p1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
X6 q6 qb6 vgnd__p2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
X7 q7 qb7 vgnd__p3 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
R0 vgnd__p0 vgnd 50
R1 vgnd__p1 vgnd 50
R2 vgnd__p2 vgnd 50
R3 vgnd__p3 vgnd 50
C0 vgnd__p0 vss 4f
C1 vgnd__p1 wl0 2f
C2 vgnd vdd 4f
C3 wl0 vss 9f
.ends
