* a coupling capacitor that lost its value
.subckt reduce_capacitor_no_value a b vss
Ca a__t0 vss 90e-15
Cc a__t0 b__t0
Cb b__t0 vss 90e-15
.ends
