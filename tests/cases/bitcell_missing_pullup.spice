* bitcell in the form of a Magic extraction with wire resistance and the pull-up of one half missing, inner nets named as in the schematic
.subckt bitcell bl blb wl vdd vgnd vss
X0 q__1 qb__2 vgnd__1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
X2 bl wl__1 q__1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X3 qb__1 q__3 vgnd__2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
X4 q__2 qb__2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
X5 blb wl__2 qb__1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Rw0 q__1 q__2 12.5
Rw1 q__2 q__3 30.1
Rw2 qb__1 qb__3 11.2
Rw3 qb__3 qb__2 29.7
Rw4 vgnd vgnd__1 3.2
Rw5 vgnd vgnd__2 4.0
Rw6 wl wl__1 45.3
Rw7 wl wl__2 47.1
Cw0 q__1 vss 2.1e-16
Cw1 qb__1 vss 2.0e-16
Cw2 q__2 qb__3 5e-17
Cw3 bl vss 3e-16
Cw4 blb vss 3e-16
Cw5 wl vss 2.5e-16
Cw6 q__3 wl__2 2e-17
Cw7 dummy vss 1e-17
Rfloat0 dummy 0 1e15
.ends bitcell
