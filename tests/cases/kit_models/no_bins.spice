* ---------------------------------------------------------------------------------------------
* no_bins.spice  subckt of the device with no model bins
* ---------------------------------------------------------------------------------------------
.subckt  sky130_fd_pr__nfet_g5v0d10v5  d g s b  mult=1
.param  l = 1 w = 1
Mnfet  d g s b nhv_model l = {l} w = {w}
.ends sky130_fd_pr__nfet_g5v0d10v5
