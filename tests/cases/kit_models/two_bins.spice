* ---------------------------------------------------------------------------------------------
* two_bins.spice  two hand-made bins for the kit parser
* ---------------------------------------------------------------------------------------------

* same name with a prefix, bins far larger
.subckt  sky130_fd_pr__esd_nfet_g5v0d10v5  d g s b  mult=1
Mesd  d g s b esd_model l = {l} w = {w}
.model esd_model.1 nmos level = 54 lmin = 1E-6 lmax = 9E-3 wmin = 1E-6 wmax = 9E-1
.ends sky130_fd_pr__esd_nfet_g5v0d10v5

.subckt  sky130_fd_pr__nfet_g5v0d10v5  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1
+ rdswmin = 0
Mnfet  d g s b test_model l = {l} w = {w}
* + lmax = 5E-2 wmax = 5E-1 (comment, not a bin)

* one line
.model test_model.1 nmos level = 54 lmin = 5E-7 lmax = 1.25u wmin = 4.2E-7 wmax = 7.5e-4 version = 4.5

* continuation lines, with a comment line between
.model test_model.2 nmos
+ level = 54 lmin = 1.25E-6 lmax = 3.005E-5
* + wmax = 1
+ wmin = 4.2E-7 rdswmin = 0 xlmax = 9
+ wmax = 2.5e-4 version = 4.5
.ends sky130_fd_pr__nfet_g5v0d10v5
