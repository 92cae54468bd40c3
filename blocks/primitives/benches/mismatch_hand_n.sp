mismatch_hand_n: g_m/I of a leg unit of mirror_n and the hand sigma of leg-to-leg mismatch
* ------------------------------------------------------------------------------------------------
* mismatch_hand_n.sp  hand value beside the mismatch_n Monte Carlo
* ------------------------------------------------------------------------------------------------
* Study bench, no row; schematic only (--schematic), since it reads a device by its schematic
* name.  Same operating point as mismatch_n.sp.  Threshold mismatch alone, A_VT = 8.2 mV um
* (the kit's mismatch parameter for nfet_g5v0d10v5), four 10 x 6.5 um mirror devices a leg:
*   sigma(I_k - I_0) / I_0 = sqrt(2) (g_m / I_D) A_VT / sqrt(4 W L)
.param iref = 2.5u
.param vout = 2.0
.param vcas_over = 0.4
.param avt = 8.2e-3
.param area_leg = 4 * 10 * 6.5
Xdut OUT0 OUT1 OUT2 OUT3 G1 G2 G1 VSS mirror_n
VSS VSS 0 0
VDD VDD 0 {vdd}
IREF VDD G1 {iref}
BCAS G2 0 V = v(G1) + {vcas_over}
VOUT0 OUT0 0 {vout}
VOUT1 OUT1 0 {vout}
VOUT2 OUT2 0 {vout}
VOUT3 OUT3 0 {vout}
.nodeset v(G1) = 1.2
.control
op
let gm = @m.xdut.x1.xout0_0.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let id = @m.xdut.x1.xout0_0.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
let gm_over_id = gm / id
let sigma_hand = 100 * sqrt(2) * gm_over_id * 8.2e-3 / sqrt(260)
let vds1 = v(Xdut.X1.XOUT0_0.M)
echo "gm_over_id = $&gm_over_id"
echo "vds1_v = $&vds1"
echo "sigma_hand_pct = $&sigma_hand"
.endc
.end
