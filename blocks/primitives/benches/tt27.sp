tt27: res_array's resistance and mismatch, and the input offsets of diffpair_n and diffpair_p
* ------------------------------------------------------------------------------------------------
* tt27.sp  res_array, diffpair_n, diffpair_p at tt, 27 C
* ------------------------------------------------------------------------------------------------
* One deck holds the three test cells whose rows run at tt and 27 C, so that one Monte Carlo
* sample a run serves every row and the primitives stay within 100 ngspice runs.
* The bench is no signed-off block: its sources are ideal.
*
* res_array: 1 uA runs from A_P through
* the eight units in series to A_N at ground; unit k lies between A_k and A_k+1 (A_0 = A_P,
* A_8 = A_N).
* Hand value of one unit, from the kit's model of sky130_fd_pr__res_xhigh_po:
*   R = rs (l - 0.0592) / w_eff (1 + tc1 dT + tc2 dT^2) + 2 rhead,  w_eff = w - 0.056 - 0.0672 (0.69 - w)
*   rhead = 188.2 / (w_eff + 1.41),  rs = 2000 ohm/sq at tt,  tc1 = -2.47e-3/K, tc2 = 2.7e-6/K^2
*   from 25 C; the plain value is rs l / w + 2 x 188.2 ohm.
.param iforce = 1u
.param units = 8
.param wu = 0.35
.param lu = 10
* diffpair_n, diffpair_p: 10 uA of ideal tail into S (the n pair's tail devices held off), drains
* held by ideal sources (n at 2.5 V, p at 0.8 V), inputs about a common mode of 1.5 V (n) and
* 1.8 V (p).  The offset is the differential input v(VID), swept, at which the two drain
* currents are equal.
.param itail = 10u
VVID VID 0 0
Xres A_P A_N A_1 A_2 A_3 A_4 A_5 A_6 A_7 VSS res_array
Xpn DAN DBN GAN GBN SN VSS VSS diffpair_n
Xpp DAP DBP GAP GBP SP VDD diffpair_p
VSS VSS 0 0
VDD VDD 0 {vdd}
IFORCE 0 A_P {iforce}
VN A_N 0 0
BTEMP TEMP 0 V = temper
VDAN DAN 0 2.5
VDBN DBN 0 2.5
BGAN GAN 0 V = 1.5 + v(VID) / 2
BGBN GBN 0 V = 1.5 - v(VID) / 2
ITN SN 0 {itail}
VDAP DAP 0 0.8
VDBP DBP 0 0.8
BGAP GAP 0 V = 1.8 + v(VID) / 2
BGBP GBP 0 V = 1.8 - v(VID) / 2
ITP VDD SP {itail}
.control
op
let r_total = v(A_P) / @iforce[dc]
let r3 = (v(A_3) - v(A_4)) / @iforce[dc]
let r4 = (v(A_4) - v(A_5)) / @iforce[dc]
let dt = v(TEMP) - 25
let weff = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35)
let r_unit_hand = 2000 * (10 - 0.0592) / weff * (1 - 2.47e-3 * dt + 2.7e-6 * dt * dt) + 2 * 188.2 / (weff + 1.41)
let r_hand = 8 * r_unit_hand
let r_plain = 8 * (2000 * 10 / 0.35 + 2 * 188.2)
let r_total_kohm = r_total / 1e3
let r_hand_kohm = r_hand / 1e3
let r_plain_kohm = r_plain / 1e3
let r_error_pct = 100 * (r_total - r_hand) / r_hand
let unit_mismatch = 100 * (r4 - r3) / r3
echo "r_total_kohm = $&r_total_kohm"
echo "r_hand_kohm = $&r_hand_kohm"
echo "r_plain_kohm = $&r_plain_kohm"
echo "r_error_pct = $&r_error_pct"
echo "unit_mismatch_pct = $&unit_mismatch"
dc VVID -40m 40m 0.1m
let idiff_n = i(VDAN) - i(VDBN)
let idiff_p = i(VDAP) - i(VDBP)
meas dc vos_n when idiff_n = 0
meas dc vos_p when idiff_p = 0
let vos_n_mv = vos_n * 1e3
let vos_p_mv = vos_p * 1e3
echo "vos_n_mv = $&vos_n_mv"
echo "vos_p_mv = $&vos_p_mv"
.endc
.end
