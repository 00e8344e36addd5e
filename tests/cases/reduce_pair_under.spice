* four pairs of signal nets, each coupled by just under a tenth of its smaller net's capacitance
.subckt reduce_pair_under a1 b1 a2 b2 a3 b3 a4 b4 vdd vss
Ra1 a1__t0 a1__t1 120
Rb1 b1__t0 b1__t1 120
Ca1 a1__t0 vss 90.01e-15
Cb1 b1__t0 vss 200e-15
Cc1 a1__t1 b1__t1 9.99e-15
Ra2 a2__t0 a2__t1 120
Rb2 b2__t0 b2__t1 120
Ca2 a2__t0 vss 90.01e-15
Cb2 b2__t0 vss 200e-15
Cc2 b2__t1 a2__t1 9.99e-15
Ra3 a3__t0 a3__t1 120
Rb3 b3__t0 b3__t1 120
Ca3 a3__t0 vss 200e-15
Cb3 b3__t0 vss 90.01e-15
Cc3 a3__t1 b3__t1 9.99e-15
Ra4 a4__t0 a4__t1 120
Rb4 b4__t0 b4__t1 120
Ca4 a4__t0 vss 200e-15
Cb4 b4__t0 vss 90.01e-15
Cc4 b4__t1 a4__t1 9.99e-15
.ends
