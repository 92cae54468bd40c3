* ---------------------------------------------------------------------------------------------
* no_subckt.spice  model bins outside any subckt
* ---------------------------------------------------------------------------------------------
.model nhv_model.1 nmos level = 54 lmin = 8E-6 lmax = 2.02E-5 wmin = 2E-5 wmax = 1.01E-3
