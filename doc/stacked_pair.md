# StackedPair and GuardRing test cells (stack_n, stack_p)

## 1. Circuit

The test cells stack_n and stack_p each hold one unit of the bias generator's legs inside its
guard ring. The unit is a mirror device M1, w/l = 10/6.5 um (65 um² of gate), under a cascode
M2 of 10/1 um, on one diffusion strip, and its middle node M is not contacted. Four units give
260 um² of mirror gate a leg, over the 250 um² that row R3 of the design review
(doc/design_review.rst) asks for.

    D ── M2 (10/1, gate G2) ── M ── M1 (10/6.5, gate G1) ── S

S is VSS in the n unit and VDD in the p unit, and the body is tied to the ring.

The bench (blocks/primitives/benches/rout_n.sp, rout_p.sp) holds D at its voltage with 1 V of
AC on it. An integrating servo sets G1 for 2.5 uA at the operating point and is open at 1 Hz.
G2 is 0.4 V above G1 in the n unit and below it in the p unit. R_out is 1 / Re(Y) at 1 Hz, as
row R12 of the design review asks.

## 2. Rows

The project's own rows for the test cells are kept in signoff/primitives.toml and are listed
below.

| row | figure | measures | limit | corners and conditions |
|---|---|---|---|---|
| stack_n_rout | rout_n.rout_mohm | R_out of one n unit at D = 2.0 V, 2.5 uA | ≥ 80 MΩ | nine locked corners, -40 and 125 °C, 3.3 V |
| stack_p_rout | rout_p.rout_mohm | R_out of one p unit at D = VDD - 2.0 V, 2.5 uA | ≥ 80 MΩ | the same |

A leg of the bias generator is four units in parallel and the leg's locked row is
R_out ≥ 20 MΩ, so one unit must give 80 MΩ. The unit's current of 2.5 uA is its share of a
10 uA leg.

## 3. Hand value against simulation

Cascode circuits, section 2.2, gives the output resistance with the cascode's body effect.

    R_out = r_o1 + r_o2 + (g_m2 + g_mb2) r_o1 r_o2

The formula was checked at one point against the AC figure, from the devices' own operating
point in the n unit at tt, 27 °C, on the schematic. The bench is rout_hand_n, and the command
`signoff sim signoff/primitives.toml rout_hand_n --schematic --corner tt --at temp=27` was run
on commit 72df33e, 2026-12-25. Its figures are given below.

| quantity | value |
|---|---|
| r_o1 (M1 at V_DS = 0.41 V) | 5.64 MΩ |
| r_o2 | 9.00 MΩ |
| g_m2, g_mb2 | 46.5 uS, 15.0 uS |
| full formula, 5.64 + 9.00 + 61.4 uS × 5.64 MΩ × 9.00 MΩ | 3,129 MΩ |
| approximate g_m2 r_o2 r_o1 (no body effect) | 2,355 MΩ |
| AC simulation, same run | 3,115 MΩ (0.996 of the full formula) |

The AC figure agrees with the full formula within 0.5 %, which rules out a factor of 2 or a
sign slip in the bench. A wrong sign of the current gave -3,147 MΩ on the p bench while the
bench was being written. Note that r_o1 is low because M1 sits at V_DS = 0.41 V, near its
saturation edge. The block's V_CAS sets that margin (row R2 of the design review).

## 4. Every corner after extraction

The least R_out of each row over the 18 runs of `signoff run signoff/primitives.toml` is given
below. The run's date, commit and every figure are in doc/primitives.md.

| row | least over 18 runs | where | limit | margin |
|---|---|---|---|---|
| stack_n_rout | 1,922 MΩ | fs_rlow, 125 °C | 80 MΩ | × 24 |
| stack_p_rout | 2,284 MΩ | sf_rlow, 125 °C | 80 MΩ | × 28 |

## 5. Layout

The unit's strip runs along x from the S contact through G1 (length l), M and G2 (length lc)
to the D contact. The widths that the rules set along the strip are given below.

| piece | width | set by |
|---|---|---|
| S contact | 0.265 um | licon.5a 0.04 + licon.1 0.17 + licon.11 0.055, over poly.7's 0.25 |
| M | 0.25 um, or 0.28 um when contacted | the larger of poly.2 and poly.7 |

G1's poly contact lies below the strip and G2's above it. Each is kept clear of the diffusion
by licon.14 (0.19 um) in the n unit or by licon.9 + psdm.5a (0.235 um) in the p unit, with
licon.8a's 0.08 um of poly beyond it. Each terminal carries li, mcon and a metal-1 rectangle.
A short metal-1 column grows to m1.6's 0.083 um², and the least-size cells need 5 nm more at
each end.

The ring's tap lies at the least legal distance from the unit, layer by layer
(nipstack/primitives/guard_ring.py). The distances for the 10/6.5/1 unit are given below.

| side | n unit in p ring | p unit in n ring |
|---|---|---|
| left, right | 0.37 um, n diffusion to p tap (difftap.15b) | 0.27 um, p diffusion to n tap (difftap.3) |
| top, bottom | 0.235 um, poly contact to p tap (licon.9 + psdm.5a) | 0.19 um, poly contact to n tap (licon.14) |

The ring has 0.29 um of tap, which is a 0.17 um licon with licon.5c's 0.06 um on each side. Its
contacts lie at a 0.34 um pitch (licon.1 + licon.2) under li 0.17 um wide, and metal 1 0.23 um
wide lies over its mcon cuts. The n ring's nwell lies difftap.19's 0.33 um outside the tap.

GuardRing refuses a ring past the bounds below with a ValueError that names the parameter, the
value and the bound.

| parameter | largest | reason |
|---|---|---|
| width | 2 um | one licon row runs down the middle of the tap, so its edges stay within 1 um of it |
| pitch | 1.66 um | at a corner the rows of two sides stand up to a pitch plus 0.34 um apart, and the ring check (nipstack.checks.guard_rings) allows 2 um of ring without licon |
| box side | 2,000 um | twice the widest device the kit's models bin (1,010 um) |

At a pitch of 1.66 um the ring check measures at most 1.99 um without licon over every box size
of one pitch, and the exact limit at widths of 0.29 and 0.5 um is 1.675 um. LU.2 and LU.3, at
15 um from a contact, ask far less.

The ring draws each mcon cut as its own 0.17 um square at a 0.36 um pitch (ct.1 + ct.2). An
mcon strip would be cut by Magic on that pitch, centred with the residue split between the
ends, and the metal-1 loop covers a strip's end by only m1.4's 0.03 um, so at one ring size in
six the last cut of a horizontal side met less than m1.5's 0.06 um on two adjacent edges. The
cuts of the horizontal sides therefore stop 0.06 um short of the loop's ends, and those of the
vertical sides stay 0.19 um (ct.2) clear of them. The eight cells ring_case1 to ring_case8 hold
the eight failing sizes of issue 9, and ring_sweep_p and ring_sweep_n each hold 72 rings whose
box grows by 5 nm a ring from 2 um, through one whole mcon pitch and so also the 0.34 um licon
pitch. With the strips (the ring of commit 03a79b3 under this issue's test cells),
`signoff run signoff/primitives.toml --only drc` failed m1.5 (KLayout) and met1.5 (Magic) on all
ten of those cells and passed the four earlier ones. With the squares the whole run passes
(doc/primitives.md). tests/test_ring_cuts.py places the cuts as Magic's squares-grid does and holds
every cut to m1.4 and to both decks' readings of m1.5, for the eight cases and for every
residue at ring widths of 0.29, 0.3, 0.35 and 0.5 um.

The outside of each ring and the area that signoff reports are given below. The least-size
cells hold a 0.42/0.5 device under a 0.42/0.5 device, with the middle node contacted, and are
checked by DRC and LVS only.

| cell | ring outside (um) | area from signoff (um²) |
|---|---|---|
| stack_n | 9.60 × 11.77 | 124.13 |
| stack_p | 9.40 × 11.77, nwell 10.06 × 12.43 | 125.05 |
| stack_n_min | | 9.75 |
| stack_p_min | | 10.23 |

## 6. Latch-up reach

A StackedPair has diffusion between its two gates that no tap inside the cell can reach, so the
nearest tap is a ring outside it at the least legal distance. Magic's full rules ask that every
n diffusion lie within 15 um of a p-tap contact (LU.2) and every p diffusion within 15 um of an
n-tap contact (LU.3), counted from the contact's centre along x and along y. A point of the
middle diffusion is therefore reached when it lies within 15 um of the ring's left or right
contact row along x, or of its bottom or top row along y. The constructor places the ring that
GuardRing.around would draw and refuses a stack whose middle diffusion is out of reach, with a
ValueError that names the rule, the sizes and the reach:

    n stack w = 32 um, l = 15 um, lc = 15 um: its diffusion between the gates lies 15.905 um
    from the nearest p-tap contact outside the strip, beyond the 15 um reach of LU.2

Along y the contact rows lie 0.74 um beyond the strip's edge in both kinds: 0.17 um of poly
contact, 0.19 um (licon.14) and 0.235 um (licon.9 and psdm.5a) on its two sides, and 0.145 um
from the tap's inner edge to the contact's centre. Along x the middle lies l + 1.03 um (n) or
l + 0.93 um (p) from the left contact row, the tap standing 0.37 um (difftap.15b) or 0.27 um
(difftap.3) off the diffusion, and as far from the right one with lc in place of l, each
0.03 um more with the middle contacted. A Device has no diffusion between gates and is never
refused. The limits are given below.

| case | n stack | p stack |
|---|---|---|
| widest w at l = lc = 15 um | 28.52 um | 28.52 um |
| longest of the shorter gate, l or lc, when w is over 28.52 um | 13.97 um | 14.07 um |

The two test cells stack_lu_n and stack_lu_p hold the widest stack at l = lc = 15 um of each
kind in its ring. Both passed DRC and LVS in `signoff run signoff/primitives.toml --only drc,lvs`
on the working tree of this issue, over commit 485ae6d, with 1,004.0 um² (n) and 1,007.7 um² (p)
from signoff, and again in the whole run, which ended in SIGNOFF PASS. Built 5 nm wider with the refusal left out, they failed LU.2 and LU.3 in Magic's
full rules in `signoff run signoff/primitives.toml --only drc`, each with one marker at the
middle diffusion, so the refusal sits at the rule's own limit. tests/test_latchup.py holds both
widths for each kind, and both orders of l and lc at the limit along x.
