* a word line coupled weakly to the supplies, to the gated ground and to a bit line
.subckt reduce_supplies wl bl vgnd vdd vss
Rw0 wl wl__t1 40
Rw1 wl__t1 wl__t2 40
Rb0 bl bl__t1 60
Cw wl__t1 vss 500e-15
Cb bl__t1 vss 500e-15
Cv1 wl__t1 vdd__t3 0.1e-15
Cv2 vdd wl__t2 0.1e-15
Cg1 vgnd__t7 wl__t2 0.1e-15
Cg2 wl vgnd 0.1e-15
Cl wl__t2 bl__t1 0.1e-15
.ends
