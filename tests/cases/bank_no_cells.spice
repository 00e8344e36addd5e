* the footer of a bank without its cells
.subckt bank_no_cells wl[0] bl[0] blb[0] wake vgnd vdd vss
XMG0 vgnd wake vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
XMD0 vgnd vgnd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
.ends
