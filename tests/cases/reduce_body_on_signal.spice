* a pass device whose body is on a piece of its own source
.subckt reduce_body_on_signal bl wl q vdd vss
XM1 bl__t0 wl q__t0 q__t1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Rq q__t0 q__t1 15
Cq q__t0 vss 3e-15
.ends
