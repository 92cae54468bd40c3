* ---------------------------------------------------------------------------------------------
* bad_number.spice  a bin bound that is an expression
* ---------------------------------------------------------------------------------------------
.subckt  sky130_fd_pr__nfet_g5v0d10v5  d g s b  mult=1
.model nhv_model.1 nmos level = 54 lmin = 8E-6 lmax = {2*lref} wmin = 2E-5 wmax = 1.01E-3
.ends sky130_fd_pr__nfet_g5v0d10v5
