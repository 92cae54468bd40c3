* ---------------------------------------------------------------------------------------------
* no_wmax.spice  a model bin without its wmax
* ---------------------------------------------------------------------------------------------
.subckt  sky130_fd_pr__nfet_g5v0d10v5  d g s b  mult=1
.model nhv_model.1 nmos level = 54 lmin = 8E-6 lmax = 2.02E-5 wmin = 2E-5
+ version = 4.5
.ends sky130_fd_pr__nfet_g5v0d10v5
