* ss_m40 vdd=1.98
.temp 27
.param vdd=1.8
