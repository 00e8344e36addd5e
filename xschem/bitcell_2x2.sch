v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {the layout mirrors row 1 about the shared rails and column 1 about the shared bit-line edge} 0 -420 0 0 0.25 0.25 {}
C {bitcell.sym} 100 -250 0 0 {name=x00}
C {bitcell.sym} 300 -250 0 0 {name=x01}
C {bitcell.sym} 100 0 0 0 {name=x10}
C {bitcell.sym} 300 0 0 0 {name=x11}
C {lab_pin.sym} 60 -350 0 0 {name=l1 lab=bl0}
C {lab_pin.sym} 140 -350 0 1 {name=l2 lab=blb0}
C {lab_pin.sym} 20 -250 0 0 {name=l3 lab=wl0}
C {lab_pin.sym} 180 -290 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 180 -250 0 1 {name=l5 lab=vgnd}
C {lab_pin.sym} 180 -210 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 260 -350 0 0 {name=l7 lab=bl1}
C {lab_pin.sym} 340 -350 0 1 {name=l8 lab=blb1}
C {lab_pin.sym} 220 -250 0 0 {name=l9 lab=wl0}
C {lab_pin.sym} 380 -290 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 380 -250 0 1 {name=l11 lab=vgnd}
C {lab_pin.sym} 380 -210 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 60 -100 0 0 {name=l13 lab=bl0}
C {lab_pin.sym} 140 -100 0 1 {name=l14 lab=blb0}
C {lab_pin.sym} 20 0 0 0 {name=l15 lab=wl1}
C {lab_pin.sym} 180 -40 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 180 0 0 1 {name=l17 lab=vgnd}
C {lab_pin.sym} 180 40 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 260 -100 0 0 {name=l19 lab=bl1}
C {lab_pin.sym} 340 -100 0 1 {name=l20 lab=blb1}
C {lab_pin.sym} 220 0 0 0 {name=l21 lab=wl1}
C {lab_pin.sym} 380 -40 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 380 0 0 1 {name=l23 lab=vgnd}
C {lab_pin.sym} 380 40 0 1 {name=l24 lab=vss}
C {iopin.sym} 520 -300 0 0 {name=p1 lab=bl0}
C {iopin.sym} 520 -270 0 0 {name=p2 lab=blb0}
C {iopin.sym} 520 -240 0 0 {name=p3 lab=bl1}
C {iopin.sym} 520 -210 0 0 {name=p4 lab=blb1}
C {ipin.sym} 520 -180 0 0 {name=p5 lab=wl0}
C {ipin.sym} 520 -150 0 0 {name=p6 lab=wl1}
C {iopin.sym} 520 -120 0 0 {name=p7 lab=vdd}
C {iopin.sym} 520 -90 0 0 {name=p8 lab=vgnd}
C {iopin.sym} 520 -60 0 0 {name=p9 lab=vss}
