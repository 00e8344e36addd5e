* two words of two bits whose rail is not brought out
.subckt bitcell bl blb wl vdd vgnd vss
XMPUL q qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=0.42 nf=1
XMPUR qb q vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=0.42 nf=1
XMPDL q qb vgnd vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1
XMPDR qb q vgnd vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1
XMAL bl wl q vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
XMAR blb wl qb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
.ends
.subckt bank_2x2_no_vgnd wl[0] wl[1] bl[0] bl[1] blb[0] blb[1] wake vdd vss
xr0c0 bl[0] blb[0] wl[0] vdd rail vss bitcell
xr0c1 bl[1] blb[1] wl[0] vdd rail vss bitcell
xr1c0 bl[0] blb[0] wl[1] vdd rail vss bitcell
xr1c1 bl[1] blb[1] wl[1] vdd rail vss bitcell
XMG0 rail wake vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
XMD0 rail rail vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
.ends
