* ff_125 vdd=1.62
.temp 27
.param vdd=1.8
