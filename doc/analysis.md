# Hand analysis of the cascode (nipstack/analysis.py)

## 1. Functions

nipstack/analysis.py holds the hand formulas that the blocks are sized with, in SI units. Each
argument must be a finite positive number (a load may be math.inf, a Miller gain may be 0), and
anything else raises a ValueError that names the argument and its value. The functions and the
sections of Cascode circuits they come from are given below.

| function | formula | section |
|---|---|---|
| cs_gain(gm, ro, rl) | g_m (r_o ∥ R_L) | 1.3 |
| cascode_rout(gm2, ro1, ro2, full) | r_o1 + r_o2 + g_m2 r_o1 r_o2, or g_m2 r_o2 r_o1 with full = False | 2.2 |
| cascode_gain(gm1, rout, rl) | g_m1 (R_out ∥ R_L) | 2.2 |
| cascode_gm(gm1, gm2, ro1, ro2) | g_m1 r_o1 (1 + g_m2 r_o2) / R_out, the current that reaches the output | the project's own |
| miller_cap(cgd, gain), input_cap(cgs, cgd, gain) | C_gd (1 + A), C_gs + C_gd (1 + A) | 1.2, 1.4 |
| pole_hz(r, c) | 1 / (2π R C) | 2.3 |
| vcas_min(vth2, vov1, vov2), vout_min(vov1, vov2) | V_th2 + V_ov1 + V_ov2, V_ov1 + V_ov2 | 3.1 |
| vov_from_current, w_over_l_from_gm_over_id, gm_from_current | square law, I = ½ K' (W/L) V_ov², g_m = 2 I / V_ov | |
| beta_current_square_law(k, kprime, w_over_l, r) | 2 (1 - 1/√K)² / (K' (W/L) R²), K > 1 | the project's own |
| beta_current_weak_inversion(n, k, r, temp_c), slope_factor(gm_over_id, temp_c), thermal_voltage(temp_c) | n U_T ln K / R, n = 1 / (U_T g_m/I_D), U_T = k T / q | the project's own |
| cascode_rout_body(gm2, gmb2, ro1, ro2) | (g_m2 + g_mb2) r_o2 r_o1, g_mb2 ≥ 0 | 2.2, with the body effect |
| mismatch_sigma_pct(gm_over_id, avt_mv_um, area_um2), gate_area_for_sigma(gm_over_id, avt_mv_um, sigma_pct) | √2 (g_m/I_D) A_VT / √(W L) and its inverse | the project's own |

blocks/cascode_bias/design.py refuses a leg whose mirror gate is under gate_area_for_sigma at
the largest g_m/I_D of the block's margins run, 17.15 /V, with A_VT = 8.2 mV·um and 1.2 %:
274.7 um² asked against the 279.8 um² of four 13.2 × 5.3 um units. At tt, 27 °C, 3.3 V of the
margins run of commit ec8a6e7 the beta multiplier's two laws give 1.69 uA (square law, K' 72.0
uA/V², R 22.65 kΩ) and 3.68 uA (n = 2.32) against the simulated 2.35 uA (doc/cascode_bias.md,
section 3.1). The margins bench's own R_out with the body effect, the formula of
cascode_rout_body, gives 409.9 MΩ against 411.1 MΩ by AC (section 3.3). tests/test_analysis.py
holds the two currents, the sigma and the gate area above.

## 2. The worked example

tests/test_analysis.py holds the functions to the worked example of Cascode circuits, section
2.3 (g_m = 1.5 mS, r_o = 40 kΩ, R_s = 1 kΩ, C_gs = 50 fF, C_gd = 2 fF), and to the cases of
sections 2.2 and 3.1, each within the document's own rounding. The figures as computed are
given below beside the document's.

| case | figure | analysis.py | document |
|---|---|---|---|
| common source, R_L = 40 kΩ | gain | 30.00 V/V | 30 |
| | Miller, input capacitance | 62.0 fF, 112.0 fF | 62, 112 |
| | input pole | 1.4210 GHz | 1.42 |
| common source, R_L = 200 kΩ | gain | 50.00 V/V | 50 |
| | Miller, input capacitance | 102.0 fF, 152.0 fF | 102, 152 |
| | input pole | 1.0471 GHz | 1.05 |
| cascode, R_L = 40 kΩ | R_out, approximate and full | 2.400 MΩ, 2.480 MΩ | ≈ 2.4 |
| | gain, approximate and full R_out | 59.02 V/V, 59.05 V/V | 59 |
| | Miller (A = g_m1 / g_m2 = 1), input capacitance | 4.0 fF, 54.0 fF | 4, 54 |
| | input pole | 2.9473 GHz | 2.95 |
| section 2.2, g_m = 1 mS, r_o = 50 kΩ | R_out, unloaded gain | 2.500 MΩ, 2500 V/V | 2.5, 2500 |
| | gain into 100 kΩ, cascode and common source | 96.15 V/V, 33.33 V/V | 96.2, 33.3 |
| section 3.1, V_th = 0.5 V, V_ov = 0.2 V | V_CAS minimum, V_out minimum | 0.900 V, 0.400 V | 0.9, 0.4 |

## 3. Second simulation

The decks tests/cases/smallsignal/common_source.sp and cascode.sp build the two stages of
section 2.3 from VCCS, resistors and capacitors, and tests/test_analysis.py runs them in ngspice
and holds each figure within 1 % of the full formulas. R_out is read with a test current and the
input shorted, and the gain at low frequency, signed. The input pole is read on an input network
whose C_gd is driven at the hand formula's own Miller gain (g_m (r_o ∥ R_L) for the common
source, g_m1 / g_m2 for the cascode), with no load capacitance, which is the assumption that the
formula makes. The figures of `ngspice -b` on each deck are given below.

| circuit | figure | ngspice | hand (full) | difference |
|---|---|---|---|---|
| common source | R_out | 40.00 kΩ | 40.00 kΩ | 0 |
| | gain | -30.000 V/V | -30.000 V/V | 0 |
| | input pole | 1.42102 GHz | 1.42103 GHz | 0.00 % |
| cascode | R_out | 2.480 MΩ | 2.480 MΩ | 0 |
| | gain against g_m1 (R_out ∥ R_L) | -58.095 V/V | -59.048 V/V | -1.61 %, a listed miss |
| | gain against cascode_gm (R_out ∥ R_L) | -58.095 V/V | -58.095 V/V | 0.00 % |
| | input pole | 2.94732 GHz | 2.94731 GHz | 0.00 % |

The document's gain g_m1 (R_out ∥ R_L) leaves out the part of M1's signal current that flows
into r_o1 instead of through M2, about 1 / (g_m r_o) = 1.6 % here, so the deck's gain misses it
by more than the test's 1 %. The test stays in as an expected failure and is listed in
signoff/pending (nipstack:miss:cascode_gain_formula), and cascode_gm, which holds that current,
agrees with the deck exactly. Note that each deck also prints the whole stage's own input pole,
which the tests do not hold: 1.252 GHz for the common source, 12 % under the Miller value,
because the output node's own pole is not negligible, and 2.919 GHz for the cascode, whose gain
from the gate to M1's drain is 1.90 with R_L = 40 kΩ rather than 1.
