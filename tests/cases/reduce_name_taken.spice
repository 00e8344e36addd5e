* a weak coupling whose grounded half would take the name of another capacitor
.subckt reduce_name_taken a b vss
Ca a__t0 vss 100e-15
Cb b__t0 vss 100e-15
C1 a__t0 b__t0 1e-15
C1a a__t1 vss 1e-15
Ra a__t0 a__t1 20
.ends
