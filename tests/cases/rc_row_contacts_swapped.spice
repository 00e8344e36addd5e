* one word of two bits in the form of a Magic rc extraction, the cell with the 150 ohm pull-down contact listed first
.subckt rc_row_contacts_swapped wl[0] bl[0] bl[1] blb[0] blb[1] wake vgnd vdd vss
X10 a_212_330#__2 a_120_40#__1 vgnd__7 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
R10 a_212_330#__2 a_212_330#__1 11.2
X11 a_212_330#__3 a_120_40#__1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
R11 vgnd__7 vgnd__10 4.0
X12 blb[1] wl[0]__3 a_212_330#__2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
R12 a_212_330#__1 a_212_330#__3 29.7
X13 a_120_40#__1 a_212_330#__1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
R13 wl[0]__4 wl[0]__3 47.1
X14 a_120_40#__3 a_212_330#__1 vgnd__6 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
R14 a_120_40#__3 a_120_40#__1 12.5
X15 bl[1] wl[0]__4 a_120_40#__3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
R15 wl[0]__1 wl[0]__4 45.3
R16 vgnd__6 vgnd__10 150
C10 a_120_40#__3 vss 2.1e-16
R30 vgnd vgnd__9 2.0
R31 vgnd__9 vgnd__10 2.0
X0 q__1 qb__2 vgnd__1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
X1 qb__3 q__2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
X2 bl[0] wl[0]__1 q__1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X3 qb__1 q__2 vgnd__2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
X4 q__2 qb__2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
X5 blb[0] wl[0]__2 qb__1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
R0 q__1 q__2 12.5
R1 qb__1 qb__2 11.2
R2 qb__2 qb__3 29.7
R3 vgnd__1 vgnd__9 100
R4 vgnd__2 vgnd__9 4.0
R5 wl[0] wl[0]__1 45.3
R6 wl[0]__1 wl[0]__2 47.1
C0 q__1 vss 2.1e-16
XMG0 vgnd wake vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2
XMD0 vgnd vgnd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
.ends rc_row_contacts_swapped
