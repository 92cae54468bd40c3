margins: saturation margins, V_CAS bound, predicted mismatch and hand values of cascode_bias
* ------------------------------------------------------------------------------------------------
* margins.sp  study bench of the sizing, schematic only
* ------------------------------------------------------------------------------------------------
* No row: run with `signoff sim signoff/cascode_bias.toml margins --schematic`, since it reads the
* devices' operating points by their schematic names.  Leg 0's first unit stands for every unit.
* Margins are V_DS - V_DSAT of the mirror device (M1) and the cascode (M2) with OUT0 at 2.0 V and
* at 0.8 V, the other legs at 2.0 V.  The V_CAS bound is analysis.vcas_min = V_th2 + V_ov1 + V_ov2.
* Each state is one a powered block reaches: the supply ramps from 0 V, the legs stand at 2.0 V until
* 20 us and leg 0 then falls to 0.8 V until 41 us.  Each operating point holds the run's state
* through 1 ohm pins, as in the dc bench, and guard.py prints the figures from measured.txt.
* sigma_pred = sqrt(2) (g_m/I_D) A_VT / sqrt(W L) of one leg, A_VT = 8.2 mV um, W L = 4 x 13.2 x 5.3.
* startup_static is the pull-up's current once the reference runs, the start-up's whole draw.
* Hand R_out of a leg: g_m2 r_o2 r_o1 of one unit over the four units in parallel, and with
* the cascode's body effect, (g_m2 + g_mb2) r_o2 r_o1. With the cascode shorted (the fault
* short_cascode) a leg is r_o1 / 4 at V_DS = V_OUT, read from the copies XS2 and XS08.
* Reference current: the core's branch current against the square law 2 (1 - 1/sqrt(K))^2 /
* (K' (W/L)_1 R^2), K' = mu C_ox from the slope of sqrt(I_D) of a copy of MN1 (XK) at V_GS 1.8 to
* 2.2 V, and against the weak-inversion form n U_T ln(K) / R with n = 1 / (U_T g_m/I_D of MN1).
.param vhold = 2.0
.param vlow = 0.8
.csparam vlow = {vlow}
.csparam vhold = 2.0
Xdut VDD VSS OUT0 OUT1 OUT2 OUT3 cascode_bias
VDD VDD 0 DC {vdd} PWL(0 0 1u {vdd})
VSS VSS 0 0
VOUT0 OUT0 0 DC {vhold} AC 1 PWL(0 {vhold} 20u {vhold} 21u {vlow})
VOUT1 OUT1 0 {vhold}
VOUT2 OUT2 0 {vhold}
VOUT3 OUT3 0 {vhold}
XK KD KG 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2
VKD KD 0 3.3
VKG KG 0 1.8
BTEMP TEMP 0 V = temper
* a leg's mirror unit with its cascode shorted stands at V_DS = V_OUT: copies at 2.0 and 0.8 V
BSG SG 0 V = v(Xdut.vbn)
VS2 SD2 0 {vhold}
VS08 SD08 0 {vlow}
XS2 SD2 SG 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=13.2 l=5.3
XS08 SD08 SG 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=13.2 l=5.3

* pins, open until the operating points
Vpin_vcas pin_vcas 0 0
Rpin_vcas Xdut.vcas pin_vcas 1e12
Vpin_vbp pin_vbp 0 0
Rpin_vbp Xdut.vbp pin_vbp 1e12
Vpin_vbr pin_vbr 0 0
Rpin_vbr Xdut.vbr pin_vbr 1e12
Vpin_vr pin_vr 0 0
Rpin_vr Xdut.vr pin_vr 1e12
Vpin_vst pin_vst 0 0
Rpin_vst Xdut.vst pin_vst 1e12
Vpin_vbpc pin_vbpc 0 0
Rpin_vbpc Xdut.vbpc pin_vbpc 1e12

.ic v(Xdut.vbn)=0 v(Xdut.vcas)=0 v(Xdut.vbp)=0 v(Xdut.vbr)=0 v(Xdut.vr)=0 v(Xdut.vst)=0 v(Xdut.vbpc)=0
.option method=gear
.control
set wr_singlescale
set wr_vecnames
tran 0.1u 41u 0 0.1u
* A run that leaves the rails, a numerical jump onto the resistor's false branch (seen once
* in a 1 ms ramp at tt, 27 C, 2.97 V under CI on two cores), is run again with a step ten
* times shorter; guard.py then judges the run that stands.
let off = 0
foreach net vbn vcas vbp vbr vr vst vbpc
  if vecmax(v(Xdut.$net) - v(VDD)) > 0.3
    let off = 1
  end
  if vecmin(v(Xdut.$net)) < -0.3
    let off = 1
  end
end
if vecmax(v(Xdut.vr)) > 1
  let off = 1
end
if off > 0
  destroy tran1
  tran 0.1u 41u 0 0.01u
end
let vdd = v(VDD)
let vbn = v(Xdut.vbn)
let vcas = v(Xdut.vcas)
let vbp = v(Xdut.vbp)
let vbr = v(Xdut.vbr)
let vr = v(Xdut.vr)
let vst = v(Xdut.vst)
let vbpc = v(Xdut.vbpc)
wrdata nets.dat vdd vbn vcas vbp vbr vr vst vbpc
let last = length(time) - 1
foreach net vbn vcas vbp vbr vr vst vbpc
  meas tran at2_$net find $net at=20u
  let trace = $net
  let at08_$net = trace[last]
end
let current = -i(VOUT0)
meas tran leg_a find current at=20u
let leg = leg_a * 1e6
echo "leg_ua = $&leg" > measured.txt
let leg = current[last] * 1e6
echo "leg_ua = $&leg" >> measured.txt

* Each held solve that leaves the run's state is solved again by gmin stepping from the start.
* Either way alone once left it, with pins carrying up to 74 mA: the default pass at sf_rhigh,
* 125 C, 3.63 V (fault short_cascode; the resistor's body stood at 53 V, on its false branch)
* and gmin stepping at sf_rlow, 27 C, 3.3 V (the clean block). The ac that follows solves the
* same circuit under the same options, so it starts from the same state.
* the run's state with every leg at 2.0 V, held
foreach net vcas vbp vbr vr vst vbpc
  let value = tran1.at2_$net
  alter Vpin_$net dc = $&value
  alter Rpin_$net = 1
end
option noopiter=0
op
let worst = 0
foreach net vcas vbp vbr vr vst vbpc
  let pin = abs(i(Vpin_$net))
  if pin > worst
    let worst = pin
  end
end
let bad = 0
if worst > 1e-8
  let bad = 1
end
if abs(v(Xdut.vbn) - tran1.at2_vbn) > 1e-3
  let bad = 1
end
if bad > 0
  option noopiter=1
  op
end
foreach net vcas vbp vbr vr vst vbpc
  let pin = i(Vpin_$net) * 1e6
  echo "pin_ua = $&pin" >> measured.txt
end
let shift = 1000 * (v(Xdut.vbn) - tran1.at2_vbn)
echo "shift_mv = $&shift" >> measured.txt
let m1vds = @m.xdut.xlegs.xout0_0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds]
let m1sat = @m.xdut.xlegs.xout0_0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let m1vgs = @m.xdut.xlegs.xout0_0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vgs]
let m1vth = @m.xdut.xlegs.xout0_0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vth]
let m1gm = @m.xdut.xlegs.xout0_0.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let m1id = @m.xdut.xlegs.xout0_0.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
let m1gds = @m.xdut.xlegs.xout0_0.xm1.msky130_fd_pr__nfet_g5v0d10v5[gds]
let m2vds = @m.xdut.xlegs.xout0_0.xm2.msky130_fd_pr__nfet_g5v0d10v5[vds]
let m2sat = @m.xdut.xlegs.xout0_0.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let m2vgs = @m.xdut.xlegs.xout0_0.xm2.msky130_fd_pr__nfet_g5v0d10v5[vgs]
let m2vth = @m.xdut.xlegs.xout0_0.xm2.msky130_fd_pr__nfet_g5v0d10v5[vth]
let m2gm = @m.xdut.xlegs.xout0_0.xm2.msky130_fd_pr__nfet_g5v0d10v5[gm]
let m2gds = @m.xdut.xlegs.xout0_0.xm2.msky130_fd_pr__nfet_g5v0d10v5[gds]
let mirror_margin = m1vds - m1sat
let cascode_margin = m2vds - m2sat
let gmid = m1gm / m1id
let sigma_pred = 100 * sqrt(2) * gmid * 8.2e-3 / sqrt(4 * 13.2 * 5.3)
let vcas = v(Xdut.vcas)
let vcas_min = m2vth + (m1vgs - m1vth) + (m2vgs - m2vth)
let vcas_over_bound = vcas - vcas_min
let m2gmb = @m.xdut.xlegs.xout0_0.xm2.msky130_fd_pr__nfet_g5v0d10v5[gmbs]
let rout_hand = m2gm / m2gds / m1gds / 4 / 1e6
let rout_hand_body = (m2gm + m2gmb) / m2gds / m1gds / 4 / 1e6
let unit_ua = m1id * 1e6
echo "unit_ua = $&unit_ua" >> measured.txt
echo "mirror_vds_v = $&m1vds" >> measured.txt
echo "mirror_vdsat_v = $&m1sat" >> measured.txt
echo "mirror_margin_v = $&mirror_margin" >> measured.txt
echo "cascode_vdsat_v = $&m2sat" >> measured.txt
echo "cascode_margin_v = $&cascode_margin" >> measured.txt
echo "gm_over_id = $&gmid" >> measured.txt
echo "sigma_pred_pct = $&sigma_pred" >> measured.txt
let startup_static = @m.xdut.xpullup.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] * 1e6
echo "startup_static_ua = $&startup_static" >> measured.txt
echo "vcas_v = $&vcas" >> measured.txt
echo "vcas_min_v = $&vcas_min" >> measured.txt
echo "vcas_over_bound_v = $&vcas_over_bound" >> measured.txt
echo "rout_hand_mohm = $&rout_hand" >> measured.txt
echo "rout_hand_body_mohm = $&rout_hand_body" >> measured.txt
* leg 0's first unit, for analysis.cascode_rout_body
let m1gds_ns = m1gds * 1e9
let m2gm_us = m2gm * 1e6
let m2gmb_us = m2gmb * 1e6
let m2gds_ns = m2gds * 1e9
echo "mirror_gds_ns = $&m1gds_ns" >> measured.txt
echo "cascode_gm_us = $&m2gm_us" >> measured.txt
echo "cascode_gmb_us = $&m2gmb_us" >> measured.txt
echo "cascode_gds_ns = $&m2gds_ns" >> measured.txt
let rout_short = 1 / @m.xs2.msky130_fd_pr__nfet_g5v0d10v5[gds] / 4 / 1e6
let rout08_short = 1 / @m.xs08.msky130_fd_pr__nfet_g5v0d10v5[gds] / 4 / 1e6
echo "rout_short_hand_mohm = $&rout_short" >> measured.txt
echo "rout08_short_hand_mohm = $&rout08_short" >> measured.txt
ac lin 1 1 1
let rout = 1 / real(-i(VOUT0)) / 1e6
echo "rout_ac_mohm = $&rout" >> measured.txt

* reference current and its two hand forms
op
let iref = @m.xdut.xmn1.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
let i2 = 4 * @m.xdut.xmn2_0.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
let resistance = v(Xdut.vr) / i2
let gmid1 = @m.xdut.xmn1.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm] / iref
let ut = 8.617e-5 * (v(TEMP) + 273.15)
let slope = 1 / (ut * gmid1)
let ika = @m.xk.msky130_fd_pr__nfet_g5v0d10v5[id]
* line sensitivity by hand: MP3 sets the legs' copy, and the core's current moves with MP1's and
* MN2's conductance through the loop V_GS1 = V_GS2 + I_2 R, whose small-signal form gives
* d ln I_2 / dV = ((g/I)_MP1 / (g_m/I)_1 + (g/I)_MN2 / (g_m/I)_2) / (V_R + 1/(g_m/I)_2 - 1/(g_m/I)_1).
* Each of them is a stack, so g is its output conductance
* g_ds1 g_ds2 / (g_ds1 + g_ds2 + g_m2 + g_mb2), the inverse of the cascode's R_out.
let g1 = @m.xdut.xpmos.xout0_0.xm1.msky130_fd_pr__pfet_g5v0d10v5[gds]
let g2 = @m.xdut.xpmos.xout0_0.xm2.msky130_fd_pr__pfet_g5v0d10v5[gds]
let m2 = @m.xdut.xpmos.xout0_0.xm2.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.xdut.xpmos.xout0_0.xm2.msky130_fd_pr__pfet_g5v0d10v5[gmbs]
let p1 = g1 * g2 / (g1 + g2 + m2) / abs(@m.xdut.xpmos.xout0_0.xm1.msky130_fd_pr__pfet_g5v0d10v5[id])
let g1 = @m.xdut.xpmos.xout1_0.xm1.msky130_fd_pr__pfet_g5v0d10v5[gds]
let g2 = @m.xdut.xpmos.xout1_0.xm2.msky130_fd_pr__pfet_g5v0d10v5[gds]
let m2 = @m.xdut.xpmos.xout1_0.xm2.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.xdut.xpmos.xout1_0.xm2.msky130_fd_pr__pfet_g5v0d10v5[gmbs]
let p3 = g1 * g2 / (g1 + g2 + m2) / abs(@m.xdut.xpmos.xout1_0.xm1.msky130_fd_pr__pfet_g5v0d10v5[id])
let g1 = @m.xdut.xmn2_0.xm1.msky130_fd_pr__nfet_g5v0d10v5[gds]
let g2 = @m.xdut.xmn2_0.xm2.msky130_fd_pr__nfet_g5v0d10v5[gds]
let m2 = @m.xdut.xmn2_0.xm2.msky130_fd_pr__nfet_g5v0d10v5[gm] + @m.xdut.xmn2_0.xm2.msky130_fd_pr__nfet_g5v0d10v5[gmbs]
let n2 = g1 * g2 / (g1 + g2 + m2) / @m.xdut.xmn2_0.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
let gmid2 = @m.xdut.xmn2_0.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm] / @m.xdut.xmn2_0.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
let core = (p1 / gmid1 + n2 / gmid2) / (v(Xdut.vr) + 1 / gmid2 - 1 / gmid1)
let line_hand = 100 * (p3 + core)
let p1_pct = 100 * p1
let p3_pct = 100 * p3
let n2_pct = 100 * n2
echo "gds_over_id_mp1_pct_per_v = $&p1_pct" >> measured.txt
echo "gds_over_id_mp3_pct_per_v = $&p3_pct" >> measured.txt
echo "gds_over_id_mn2_pct_per_v = $&n2_pct" >> measured.txt
echo "line_hand_pct_per_v = $&line_hand" >> measured.txt

* saturation margins of the core's cascodes and the PMOS copies, V_DS - V_DSAT
let copy = abs(@m.xdut.xpmos.xout0_0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xpmos.xout0_0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let cascode = abs(@m.xdut.xpmos.xout0_0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xpmos.xout0_0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "pmos_copy_margin_v = $&copy" >> measured.txt
echo "pmos_cascode_margin_v = $&cascode" >> measured.txt
let copy = abs(@m.xdut.xpmos.xout1_0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xpmos.xout1_0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let cascode = abs(@m.xdut.xpmos.xout1_0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xpmos.xout1_0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "pmos_copy_margin_v = $&copy" >> measured.txt
echo "pmos_cascode_margin_v = $&cascode" >> measured.txt
let copy = abs(@m.xdut.xpmos.xout2_0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xpmos.xout2_0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let cascode = abs(@m.xdut.xpmos.xout2_0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xpmos.xout2_0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "pmos_copy_margin_v = $&copy" >> measured.txt
echo "pmos_cascode_margin_v = $&cascode" >> measured.txt
let copy = abs(@m.xdut.xpmos.xref_0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xpmos.xref_0.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let cascode = abs(@m.xdut.xpmos.xref_0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xpmos.xref_0.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
echo "pmos_copy_margin_v = $&copy" >> measured.txt
echo "pmos_cascode_margin_v = $&cascode" >> measured.txt
let mn2_margin = @m.xdut.xmn2_0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xmn2_0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let mn2c_margin = @m.xdut.xmn2_0.xm2.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xmn2_0.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
echo "mn2_margin_v = $&mn2_margin" >> measured.txt
echo "mn2_cascode_margin_v = $&mn2c_margin" >> measured.txt

* each op starts a new plot, so the first point's values are carried in variables
set carried = ( $&iref $&i2 $&resistance $&ut $&slope $&ika )
alter VKG dc = 2.2
op
let ikb = @m.xk.msky130_fd_pr__nfet_g5v0d10v5[id]
let iref = $carried[1]
let i2 = $carried[2]
let resistance = $carried[3]
let ut = $carried[4]
let slope = $carried[5]
let ika = $carried[6]
let root_slope = (sqrt(ikb) - sqrt(ika)) / 0.4
let kprime = 2 * root_slope * root_slope / (16 / 2)
let iref_square = 2 * (1 - 1 / sqrt(4)) * (1 - 1 / sqrt(4)) / (kprime * (16 / 2) * resistance * resistance)
let iref_weak = slope * ut * ln(4) / resistance
let iref_ua = iref * 1e6
let i2_ua = i2 * 1e6
let r_kohm = resistance / 1e3
let kprime_ua = kprime * 1e6
let square_ua = iref_square * 1e6
let weak_ua = iref_weak * 1e6
let square_ratio = iref_square / iref
let weak_ratio = iref_weak / iref
echo "iref_ua = $&iref_ua" >> measured.txt
echo "i_mn2_ua = $&i2_ua" >> measured.txt
echo "r_kohm = $&r_kohm" >> measured.txt
echo "kprime_ua_per_v2 = $&kprime_ua" >> measured.txt
echo "slope_factor_n = $&slope" >> measured.txt
echo "iref_square_law_ua = $&square_ua" >> measured.txt
echo "iref_weak_inversion_ua = $&weak_ua" >> measured.txt
echo "square_over_sim = $&square_ratio" >> measured.txt
echo "weak_over_sim = $&weak_ratio" >> measured.txt
alter VKG dc = 1.8

* leg 0 at 0.8 V, the run's state at its end, held
alter VOUT0 dc = $&vlow
foreach net vcas vbp vbr vr vst vbpc
  let value = tran1.at08_$net
  alter Vpin_$net dc = $&value
end
option noopiter=0
op
let worst = 0
foreach net vcas vbp vbr vr vst vbpc
  let pin = abs(i(Vpin_$net))
  if pin > worst
    let worst = pin
  end
end
let bad = 0
if worst > 1e-8
  let bad = 1
end
if abs(v(Xdut.vbn) - tran1.at08_vbn) > 1e-3
  let bad = 1
end
if bad > 0
  option noopiter=1
  op
end
let shift = 1000 * (v(Xdut.vbn) - tran1.at08_vbn)
echo "shift_mv = $&shift" >> measured.txt
let m1vds = @m.xdut.xlegs.xout0_0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds]
let m1sat = @m.xdut.xlegs.xout0_0.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let m2vds = @m.xdut.xlegs.xout0_0.xm2.msky130_fd_pr__nfet_g5v0d10v5[vds]
let m2sat = @m.xdut.xlegs.xout0_0.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let mirror_margin = m1vds - m1sat
let cascode_margin = m2vds - m2sat
echo "mirror_margin08_v = $&mirror_margin" >> measured.txt
echo "cascode_margin08_v = $&cascode_margin" >> measured.txt
.endc
.end
