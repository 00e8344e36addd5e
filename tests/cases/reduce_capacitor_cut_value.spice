* a coupling capacitor whose value was cut in its exponent
.subckt reduce_capacitor_cut_value a b vss
Ca a__t0 vss 90e-15
Cc a__t0 b__t0 1.2e
Cb b__t0 vss 90e-15
.ends
