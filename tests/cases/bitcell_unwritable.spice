* bitcell with pull-ups far stronger than its access devices, so no bit-line level writes it
.subckt bitcell bl blb wl vdd vgnd vss
XMPUL q qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7 nf=1 m=1
XMPUR qb q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7 nf=1 m=1
XMPDL q qb vgnd vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 m=1
XMPDR qb q vgnd vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 m=1
XMAL bl wl q vss sky130_fd_pr__nfet_01v8_lvt L=4 W=0.42 nf=1 m=1
XMAR blb wl qb vss sky130_fd_pr__nfet_01v8_lvt L=4 W=0.42 nf=1 m=1
.ends
