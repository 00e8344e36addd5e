* cards for tests/test_model_terms.py: an nfet of two bins that meet at W 1 um, and a card with a garbled line
.option scale=1.0u
.param mc_switch = 0

.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l = 1 w = 1 nf = 1
mnfet d g s b case_model l = {l} w = {w} nf = {nf}
.model case_model.1 nmos
+ level = 54 lmin = 1.5e-7 lmax = 1e-6 wmin = 4.2e-7 wmax = 1e-6 version = 4.5
+ binunit = 2 igcmod = {gate_switch} igbmod = 0 diomod = 1
+ voff = -0.1 nfactor = 1.5 jss = 2.75e-3 jsws = 6e-10
+ agidl = {1e-10 + mc_switch*agauss(0, 1e-11, 1)} bgidl = 1e9 cgidl = 0.5 egidl = 0.8
.model case_model.2 nmos
+ level = 54 lmin = 1.5e-7 lmax = 1e-6 wmin = 1e-6 wmax = 5e-6 version = 4.5
+ binunit = 2 igcmod = {gate_switch} igbmod = 0 diomod = 1
+ voff = -0.1 nfactor = 1.5 jss = 2.75e-3 jsws = 6e-10
+ agidl = {gidl_scale*1e-10} bgidl = 1e9 cgidl = 0.5 egidl = 0.8
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__garbled_nfet d g s b mult=1
.param l = 1 w = 1 nf = 1
mnfet d g s b garbled_model l = {l} w = {w} nf = {nf}
.model garbled_model.1 nmos
+ level = 54 lmin = 1.5e-7 lmax = 1e-6 wmin = 4.2e-7 wmax = 1e-6 version = 4.5
+ rdsmod = 0 igcmod 0 igbmod = 0
.ends sky130_fd_pr__garbled_nfet
