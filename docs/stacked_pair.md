# Design note: StackedPair and GuardRing test cells (stack_n, stack_p)

## Rows (the project's own, signoff/primitives.toml)

| row | figure | limit | corners, conditions |
|---|---|---|---|
| stack_n_rout | rout_n.rout_mohm: R_out of one n unit at D = 2.0 V, 2.5 uA | ≥ 80 MΩ | nine locked corners, -40 and 125 °C, 3.3 V |
| stack_p_rout | rout_p.rout_mohm: R_out of one p unit at D = VDD - 2.0 V, 2.5 uA | ≥ 80 MΩ | the same |

Why 80 MΩ: a leg of the bias generator is four units in parallel, and the leg's locked row is
R_out ≥ 20 MΩ; 2.5 uA is a unit's share of a 10 uA leg.

## Circuit

One unit: mirror device M1, w/l = 10/6.5 um (65 um² of gate), under cascode M2, 10/1 um, on
one diffusion strip; the middle node M is not contacted. Four units give 260 um² of mirror
gate a leg, over the 250 um² that design-review row R3 asks for.

    D ── M2 (10/1, gate G2) ── M ── M1 (10/6.5, gate G1) ── S = VSS (n) or VDD (p); body on the ring

Bench (blocks/primitives/benches/rout_n.sp, rout_p.sp): D held at its voltage with 1 V of AC;
an integrating servo sets G1 for 2.5 uA at the operating point and is open at 1 Hz; G2 is
0.4 V above G1 (n) or below it (p). R_out = 1 / Re(Y) at 1 Hz (design-review row R12).

## Hand value against simulation, at one point

Cascode circuits, section 2.2, with the cascode's body effect:
R_out = r_o1 + r_o2 + (g_m2 + g_mb2) r_o1 r_o2.

From the devices' own operating point, n unit, tt, 27 °C, schematic (bench rout_hand_n, command
`signoff sim signoff/primitives.toml rout_hand_n --schematic --corner tt --at temp=27` on commit
72df33e, 2026-12-25):

| quantity | value |
|---|---|
| r_o1 (M1 at V_DS = 0.41 V) | 5.64 MΩ |
| r_o2 | 9.00 MΩ |
| g_m2, g_mb2 | 46.5 uS, 15.0 uS |
| full formula: 5.64 + 9.00 + 61.4 uS × 5.64 MΩ × 9.00 MΩ | 3,129 MΩ |
| approximate g_m2 r_o2 r_o1 (no body effect) | 2,355 MΩ |
| AC simulation, same run | 3,115 MΩ (0.996 of the full formula) |

The AC figure agrees with the full formula within 0.5 %, which rules out a factor of 2 or a
sign slip in the bench (a wrong sign of the current gave -3,147 MΩ on the p bench while it
was written). r_o1 is low because M1 sits at V_DS = 0.41 V, near its saturation edge; the
block's V_CAS sets that margin (design-review row R2).

## After extraction: every corner

`signoff run signoff/primitives.toml` (figures in docs/primitives.md, with the run's date and
commit):

| row | least over 18 runs | where | limit | margin |
|---|---|---|---|---|
| stack_n_rout | 1,922 MΩ | fs_rlow, 125 °C | 80 MΩ | × 24 |
| stack_p_rout | 2,284 MΩ | sf_rlow, 125 °C | 80 MΩ | × 28 |

## Layout

Strip along x: S contact (0.265 um: licon.5a 0.04 + licon.1 0.17 + licon.11 0.055, over
poly.7's 0.25) | G1 (l) | M (0.25 um, max of poly.2 and poly.7; 0.28 um when contacted) | G2
(lc) | D contact. G1's poly contact lies below the strip, G2's above, each licon.14 (0.19 um,
n) or licon.9 + psdm.5a (0.235 um, p) clear of the diffusion, with licon.8a's 0.08 um of poly
beyond it. Each terminal carries li, mcon and a metal-1 rectangle; a short column grows to
m1.6's 0.083 um² (the least-size cells need 5 nm more at each end).

The ring's tap lies at the least legal distance from the unit, layer by layer
(nipstack/primitives/guard_ring.py); for the 10/6.5/1 unit:

| side | n unit in p ring: what sets it | p unit in n ring: what sets it |
|---|---|---|
| left, right | n diffusion to p tap, difftap.15b, 0.37 um | p diffusion to n tap, difftap.3, 0.27 um |
| top, bottom | poly contact to p tap, licon.9 + psdm.5a, 0.235 um | poly contact to n tap, licon.14, 0.19 um |

Ring: 0.29 um of tap (a 0.17 um licon with licon.5c's 0.06 um each side), contacts at a
0.34 um pitch (licon.1 + licon.2), li 0.17 um wide over them, metal 1 0.23 um wide over an
mcon strip; the n ring's nwell lies difftap.19's 0.33 um outside the tap.

| cell | ring outside (um) | area from signoff (um²) |
|---|---|---|
| stack_n | 9.60 × 11.77 | 124.13 |
| stack_p | 9.40 × 11.77, nwell 10.06 × 12.43 | 125.05 |
| stack_n_min, stack_p_min (0.42/0.5 under 0.42/0.5, middle contacted) | | 9.75, 10.23 |
