v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-ups} 60 -250 0 0 0.3 0.3 {}
T {pull-downs} 60 50 0 0 0.3 0.3 {}
T {access} 440 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -160 0 0 {name=MPUL
W="tcleval($::size(pull_up,w))"
L="tcleval($::size(pull_up,l))"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 300 -160 0 1 {name=MPUR
W="tcleval($::size(pull_up,w))"
L="tcleval($::size(pull_up,l))"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=MPDL
W="tcleval($::size(pull_down,w))"
L="tcleval($::size(pull_down,l))"
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 1 {name=MPDR
W="tcleval($::size(pull_down,w))"
L="tcleval($::size(pull_down,l))"
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -160 0 0 {name=MAL
W="tcleval($::size(access,w))"
L="tcleval($::size(access,l))"
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=MAR
W="tcleval($::size(access,w))"
L="tcleval($::size(access,l))"
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 120 -190 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 120 -160 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 120 -130 0 0 {name=l3 lab=q}
C {lab_pin.sym} 80 -160 0 0 {name=l4 lab=qb}
C {lab_pin.sym} 280 -190 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -160 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 280 -130 0 1 {name=l7 lab=qb}
C {lab_pin.sym} 320 -160 0 1 {name=l8 lab=q}
C {lab_pin.sym} 120 -30 0 0 {name=l9 lab=q}
C {lab_pin.sym} 120 0 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 120 30 0 0 {name=l11 lab=vgnd}
C {lab_pin.sym} 80 0 0 0 {name=l12 lab=qb}
C {lab_pin.sym} 280 -30 0 1 {name=l13 lab=qb}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 280 30 0 1 {name=l15 lab=vgnd}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=q}
C {lab_pin.sym} 500 -190 0 1 {name=l17 lab=bl}
C {lab_pin.sym} 500 -160 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 500 -130 0 1 {name=l19 lab=q}
C {lab_pin.sym} 460 -160 0 0 {name=l20 lab=wl}
C {lab_pin.sym} 500 -30 0 1 {name=l21 lab=blb}
C {lab_pin.sym} 500 0 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 500 30 0 1 {name=l23 lab=qb}
C {lab_pin.sym} 460 0 0 0 {name=l24 lab=wl}
C {iopin.sym} 660 -200 0 0 {name=p1 lab=bl}
C {iopin.sym} 660 -170 0 0 {name=p2 lab=blb}
C {ipin.sym} 660 -140 0 0 {name=p3 lab=wl}
C {iopin.sym} 660 -110 0 0 {name=p4 lab=vdd}
C {iopin.sym} 660 -80 0 0 {name=p5 lab=vgnd}
C {iopin.sym} 660 -50 0 0 {name=p6 lab=vss}
