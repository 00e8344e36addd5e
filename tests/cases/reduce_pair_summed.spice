* two signal nets whose couplings each fall under a tenth of the smaller net's capacitance but add up to more
.subckt reduce_pair_summed a b vdd vss
Ra0 a__t0 a__t1 80
Ra1 a__t1 a__t2 80
Rb0 b__t0 b__t1 80
Rb1 b__t1 b__t2 80
Ca a__t0 vss 88e-15
Cb b__t0 vss 200e-15
Cc1 a__t1 b__t1 6e-15
Cc2 b__t2 a__t2 6e-15
.ends
