* two cells on one word line, pull-downs of 0.84 um on bl0/blb0 and 0.42 um on bl1/blb1
.subckt pair bl0 blb0 bl1 blb1 wl vdd vgnd vss
Xapul aq aqb vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=0.42
Xapur aqb aq vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=0.42
Xapdl aq aqb vgnd vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.84
Xapdr aqb aq vgnd vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.84
Xaal bl0 wl aq vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42
Xaar blb0 wl aqb vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42
Xbpul bq bqb vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=0.42
Xbpur bqb bq vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=0.42
Xbpdl bq bqb vgnd vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42
Xbpdr bqb bq vgnd vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42
Xbal bl1 wl bq vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42
Xbar blb1 wl bqb vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42
.ends pair
