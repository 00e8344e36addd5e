* bitcell in the form of a Magic rc extraction, the bl-side pull-down source reaching the rail through 200 and 300 ohm
.subckt bitcell bl blb wl vdd vgnd vss
X0 q__1 qb__2 vgnd__1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
X1 qb__2 q__2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
X2 bl wl__1 q__1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X3 qb__1 q__2 vgnd__2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
X4 q__2 qb__2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
X5 blb wl__2 qb__1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Rq q__1 q__2 12.5
Rqb qb__1 qb__2 11.2
Rv0 vgnd__1 vgnd__3 200
Rv1 vgnd__1 vgnd__4 300
Rv2 vgnd__3 vgnd__4 50
Rv3 vgnd vgnd__3 10
Rv4 vgnd vgnd__2 4.0
Rl0 wl wl__1 45.3
Rl1 wl wl__2 47.1
Cq q__1 vss 2.1e-16
Cqb qb__1 vss 2.0e-16
Cv vgnd__4 vss 1e-16
.ends bitcell
