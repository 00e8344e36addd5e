* four words of two bits with a diode footer, the cell as in the schematic, except that the cell of row 1 and
* column 1 takes the pull-up of its bl side from wake, so that it cannot hold a one in sleep
.subckt bitcell bl blb wl vdd vgnd vss
XMPUL q qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=0.42 nf=1
XMPUR qb q vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=0.42 nf=1
XMPDL q qb vgnd vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1
XMPDR qb q vgnd vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1
XMAL bl wl q vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
XMAR blb wl qb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
.ends
.subckt bitcell_weak_one bl blb wl vdd vgnd vss wake
XMPUL q qb wake vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1
XMPUR qb q vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=0.42 nf=1
XMPDL q qb vgnd vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1
XMPDR qb q vgnd vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XMAL bl wl q vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
XMAR blb wl qb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
.ends
.subckt bank_4x2 wl[0] wl[1] wl[2] wl[3] bl[0] bl[1] blb[0] blb[1] wake vgnd vdd vss
xr0c0 bl[0] blb[0] wl[0] vdd vgnd vss bitcell
xr0c1 bl[1] blb[1] wl[0] vdd vgnd vss bitcell
xr1c0 bl[0] blb[0] wl[1] vdd vgnd vss bitcell
xr1c1 bl[1] blb[1] wl[1] vdd vgnd vss wake bitcell_weak_one
xr2c0 bl[0] blb[0] wl[2] vdd vgnd vss bitcell
xr2c1 bl[1] blb[1] wl[2] vdd vgnd vss bitcell
xr3c0 bl[0] blb[0] wl[3] vdd vgnd vss bitcell
xr3c1 bl[1] blb[1] wl[3] vdd vgnd vss bitcell
XMG0 vgnd wake vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
XMD0 vgnd vgnd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
.ends
