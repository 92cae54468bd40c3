rout_hand_n: R_out of one n stack by AC, beside the hand formula from its devices' own gm and gds
* ----------------------------------------------------------------------------------------------
* rout_hand_n.sp  R_out of stack_n beside the hand formula
* ----------------------------------------------------------------------------------------------
* Study bench, no row; schematic only (--schematic), since it reads the devices' operating
* point by their schematic names.  Same operating point as rout_n.sp: D = 2.0 V, 2.5 uA,
* cascode gate 0.4 V above the mirror gate.
* Hand formula (Cascode circuits, section 2.2, with the cascode's body effect):
*   R_out = r_o1 + r_o2 + (g_m2 + g_mb2) r_o1 r_o2, and its approximation g_m2 r_o2 r_o1.
.param vd = 2.0
.param iunit = 2.5u
.param vcas_over = 0.4
Xdut D G2 G1 VSS stack_n
VSS VSS 0 0
* The n stack has no supply pin; the supply stands beside it so that the corner's vdd is named.
VDD VDD 0 {vdd}
VD D 0 DC {vd} AC 1
BSERVO 0 G1 I = 1e-3 * ({iunit} + i(VD))
CSERVO G1 0 1
BCAS G2 0 V = v(G1) + {vcas_over}
.nodeset v(G1) = 1.0
.control
op
let ro1 = 1 / @m.xdut.x1.xm1.msky130_fd_pr__nfet_g5v0d10v5[gds]
let ro2 = 1 / @m.xdut.x1.xm2.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gm2 = @m.xdut.x1.xm2.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gmb2 = @m.xdut.x1.xm2.msky130_fd_pr__nfet_g5v0d10v5[gmbs]
let full = (ro1 + ro2 + (gm2 + gmb2) * ro1 * ro2) / 1e6
let approx = gm2 * ro2 * ro1 / 1e6
let ro1m = ro1 / 1e6
let ro2m = ro2 / 1e6
let gm2us = gm2 * 1e6
let gmb2us = gmb2 * 1e6
set fulls = $&full
set approxs = $&approx
echo "ro1_mohm = $&ro1m"
echo "ro2_mohm = $&ro2m"
echo "gm2_us = $&gm2us"
echo "gmb2_us = $&gmb2us"
ac lin 1 1 1
let rout_mohm = 1 / real(-i(VD)) / 1e6
echo "rout_mohm = $&rout_mohm"
echo "rout_full_mohm = $fulls"
echo "rout_approx_mohm = $approxs"
let ratio = rout_mohm / $fulls
echo "rout_over_full = $&ratio"
.endc
.end
