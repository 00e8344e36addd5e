* two words of two bits in the form of an extraction, the rail in three pieces joined by 10 kohm so that the far piece wakes last
.subckt bitcell bl blb wl vdd vgnd vss
XMPUL q qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=0.42 nf=1
XMPUR qb q vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=0.42 nf=1
XMPDL q qb vgnd vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1
XMPDR qb q vgnd vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1
XMAL bl wl q vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
XMAR blb wl qb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
.ends
.subckt bank_2x2_pieces wl[0] wl[1] bl[0] bl[1] blb[0] blb[1] wake vgnd vdd vss
xr0c0 bl[0] blb[0] wl[0] vdd vgnd__1 vss bitcell
xr0c1 bl[1] blb[1] wl[0] vdd vgnd__1 vss bitcell
xr1c0 bl[0] blb[0] wl[1] vdd vgnd__2 vss bitcell
xr1c1 bl[1] blb[1] wl[1] vdd vgnd__2 vss bitcell
R0 vgnd vgnd__1 10k
R1 vgnd__1 vgnd__2 10k
XMG0 vgnd wake vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
XMD0 vgnd vgnd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
.ends
