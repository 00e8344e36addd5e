v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 4 -40 -100 -40 -80 {}
L 4 40 -100 40 -80 {}
L 4 -80 0 -60 0 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 60 40 80 40 {}
B 5 -42.5 -102.5 -37.5 -97.5 {name=bl dir=inout}
B 5 37.5 -102.5 42.5 -97.5 {name=blb dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=wl dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=vdd dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=vgnd dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
T {bl} -45 -75 0 0 0.2 0.2 {}
T {blb} 25 -75 0 0 0.2 0.2 {}
T {wl} -55 -6 0 0 0.2 0.2 {}
T {vdd} 25 -46 0 0 0.2 0.2 {}
T {vgnd} 17 -6 0 0 0.2 0.2 {}
T {vss} 25 34 0 0 0.2 0.2 {}
T {@symname} -30 50 0 0 0.25 0.25 {}
T {@name} -60 -120 0 0 0.25 0.25 {}
