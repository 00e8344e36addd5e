* bitcell in the form of a Magic extraction with wire resistance, inner nets named by their coordinates
.subckt bitcell bl blb wl vdd vgnd vss
X0 a_212_118#__1 a_212_330#__2 vgnd__1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
X1 a_212_330#__3 a_212_118#__3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
X2 bl wl__1 a_212_118#__1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X3 a_212_330#__1 a_212_118#__3 vgnd__2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
X4 a_212_118#__2 a_212_330#__2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
X5 blb wl__2 a_212_330#__1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Rw0 a_212_118#__1 a_212_118#__2 12.5
Rw1 a_212_118#__2 a_212_118#__3 30.1
Rw2 a_212_330#__1 a_212_330#__3 11.2
Rw3 a_212_330#__3 a_212_330#__2 29.7
Rw4 vgnd vgnd__1 3.2
Rw5 vgnd vgnd__2 4.0
Rw6 wl wl__1 45.3
Rw7 wl wl__2 47.1
Cw0 a_212_118#__1 vss 2.1e-16
Cw1 a_212_330#__1 vss 2.0e-16
Cw2 a_212_118#__2 a_212_330#__3 5e-17
Cw3 bl vss 3e-16
Cw4 blb vss 3e-16
Cw5 wl vss 2.5e-16
Cw6 a_212_118#__3 wl__2 2e-17
Cw7 a_500_20# vss 1e-17
Rfloat0 a_500_20# 0 1e15
.ends bitcell
