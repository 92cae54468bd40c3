# MirrorArray and the guard-ring check (mirror_n, mirror_p)

## 1. Circuit

A MirrorArray places identical units of one StackedPair (a cascoded mirror) or one Device (a
plain mirror) row by row from a pattern. Each unit of leg k has its drain on OUTk, a reference
unit has its drain on REF, and every unit shares the mirror gate (G1, or G of a device), the
cascode gate (G2) and the source rail S. A dummy is the same unit with its middle node
contacted, and all of its nodes are strapped to S, so that LVS drops both of its devices. The
template lists every unit as one instance of the unit's subcircuit, so each series pair keeps
its own middle net, and it lists no dummy.

A pattern row holds one character a unit: a digit for a leg, R for a reference unit and D for a
dummy, with spaces only for the reader. Every row starts and ends with a dummy and all rows are
of one length. The refusals are given below, each with its message naming the pattern.

| refused | example |
|---|---|
| a character that is not a leg digit, R or D | `D 0123 Q 3210 D` |
| a leg digit at or beyond `legs`, or a leg with no unit | leg 4 with legs = 4; leg 3 missing |
| rows of unequal length | 11 and 12 units |
| an empty row | `""` or spaces only |
| a row without a dummy at each end | `0123 R 3210 D` |
| with common_centroid, a leg whose centroid is not the array's centre | `D 1023 R 3210 D / D 3210 D 0123 D` |
| with common_centroid, a reference not as near the array's centre as its units can stand (half a row off for one unit over two rows) | `D R 0110 D D` |
| a pattern of over 1,000 units, dummies counted | 20,000 units |
| a strip too narrow for its m2 tracks | w = 2.35 um with six tracks |

## 2. Test cells

The two test cells of signoff/primitives.toml are listed below.

| cell | unit | pattern | ports | area from signoff |
|---|---|---|---|---|
| mirror_n | StackedPair n, mirror 10/6.5 um, cascode 10/1 um | `D 0123 R 3210 D / D 3210 D 0123 D`, 2-D common centroid | OUT0 to OUT3, REF, G2, G1, VSS | 2,414.2 um² (100.6 × 23.3 um with its p ring) |
| mirror_p | Device p, 10/4 um | `D 0123 R 3210 D`, interdigitated | OUT0 to OUT3, REF, G, VDD | 717.3 um² (59.2 × 12.1 um with its n ring and nwell) |

In mirror_n each leg has four units, 260 um² of mirror gate, as design-review row R3 asks, and
the reference unit stands at the centre of the upper row with a dummy below it. Both cells
passed DRC (KLayout deck and Magic's full rules), LVS (34 and 9 devices, dummies dropped) and
extraction in `signoff run signoff/primitives.toml` (doc/primitives.md).

## 3. Layout

The placement and wiring are UnitArray's (nipstack/primitives/unit_array.py), which DiffPair
shares. Units stand side by side in x at a pitch of the strip's length plus 0.5 um, which clears
difftap.15a (0.3 um) and keeps 0.28 um of metal 1 (m1.3ab) beside any wide dummy strap. Over
the strips run m2 tracks for S, each leg and REF at a 0.4 um pitch, and each unit takes a via
from its S column and from its D column to its own track. Each row has one m2 line for each
gate, below the strip for G1 and above it for G2, on which every unit but the dummies takes a
via from its gate head. All of these lines leave the row to the right, where one m1 column a
net joins the rows and carries the port. The first dummy of each row is strapped in metal 1 to
the ring, which makes the ring the rail.

A via is painted as Magic's 0.26 um contact area, whose 0.15 um cut lies 0.055 um inside it
(via.4a, m2.4). Every m1 and m2 line that takes a via is 0.26 um wide and runs 0.085 um past
its last via (via.5a, m2.5). A dummy's nodes are joined by a strap across its columns at the
S track and by each gate head bent onto the nearer column, so no piece of its metal 1 is over
3 um wide. The pitches of the two test cells are given below.

| cell | unit pitch in x | row pitch in y | tracks | gate lines |
|---|---|---|---|---|
| mirror_n | 8.81 um | 11.54 um | S, OUT0 to OUT3, REF at 4.0 to 6.0 um over the strip | G1 at -0.29 um, G2 at 10.29 um |
| mirror_p | 5.03 um | 11.28 um | the same | G below the strip |

## 4. Mismatch

The project's rows on mirror_n hold one sigma of 100 (I_k - I_0) / I_0, k = 1, 2, 3, to 1.2 %,
the true sigma that design-review row R3 allows once the ±13 % spread of a 30-sample estimate is
taken off the locked 2 %. The rows run at tt and -40 °C, where g_m/I is greatest, on the
extracted netlist, with the legs at 2.0 V, the reference wired wide-swing and fed 2.5 uA, and
the cascode gates 0.4 V above the mirror gates (bench blocks/primitives/benches/mismatch_n.sp).

Threshold mismatch alone gives, for four 10 × 6.5 um mirror devices a leg,

    sigma(I_k - I_0) / I_0 = sqrt(2) (g_m / I_D) A_VT / sqrt(4 W L)
                           = 1.414 × 12.18 /V × 8.2 mV um / 16.12 um = 0.876 %

with A_VT = 8.2 mV·um (the kit's mismatch parameter for nfet_g5v0d10v5) and g_m/I_D read from
the schematic at the same point (bench mismatch_hand_n, `signoff sim signoff/primitives.toml
mismatch_hand_n --schematic --corner tt --at temp=-40`; 9.82 /V and 0.706 % at 27 °C). The
Monte Carlo results, from `signoff run signoff/primitives.toml` (doc/primitives.md), are given
below.

| row | sigma, 30 samples | hand, A_VT alone | limit | margin |
|---|---|---|---|---|
| mirror_n_mismatch_01 | 0.942 % | 0.876 % | 1.2 % | 0.26 % |
| mirror_n_mismatch_02 | 0.946 % | 0.876 % | 1.2 % | 0.25 % |
| mirror_n_mismatch_03 | 0.885 % | 0.876 % | 1.2 % | 0.31 % |

The simulated sigma lies 1 to 8 % over the threshold term, within the mobility term and the
13 % standard error of a 30-sample sigma. The same rows gave 1.088, 1.010 and 1.087 % on the
first layout of this cell, whose rows stood 60 nm closer: the extracted devices came in another
order and drew other samples, which shows the spread of the estimate. Note that g_m/I_D at -40 °C is 12.2 /V here,
over the 10 /V that row R3 sets for the block's legs, so the block's unit must run at a larger
overdrive than this test cell (a shorter mirror device at the same area, or more current a
unit) to keep its margin at the other corners.

## 5. The guard-ring check

Extraction carries no substrate coupling, so a missing ring is seen only by
`make check-rings`, which runs nipstack/checks/guard_rings.py on every GDS that the build
writes. It finds each placement of a cell named `nip_mirror_*`, takes that array's diffusion
and its kind from the implant over it, and passes the array only where one merged tap shape of
the right kind (p+ outside nwell around an NMOS array, n+ in nwell around a PMOS array) closes
around all of that diffusion, carries licon on each of its four sides with no 2 um of its
centre line without one, holds no other array, and lies within 5 um of the array's diffusion
on every side. A miss prints "no guard ring around", the cell's name and the reason, and
exits 1. A missing or garbled file, or no mirror array in any file given, exits 2.

On the build of this issue the check gave "ring ok" for both arrays, at 0.37 to 3.27 um
(mirror_n) and 0.27 to 2.87 um (mirror_p) from the diffusion. The fault no_ring_mirror_n of
signoff/primitives.toml patches a copy of design.py so that mirror_n is drawn without its ring,
and signoff's faults check passed on it: `make check-rings` failed and printed "no guard ring
around".

## 6. Tap strips (LU.2, LU.3)

Magic's full rules ask that every n diffusion outside a gate lie within 15 um of a p-tap contact
(LU.2), and every p diffusion within 15 um of an n-tap contact (LU.3), counted from the contact's
centre along x and along y. The KLayout deck has no such rule. The ring's contact rows reach
15 um into the array, so an array of three rows of 10 um units leaves its middle row out of
reach, and LVS passes on it all the same.

UnitArray therefore places the ring that GuardRing.around will draw and tests each row's
diffusion against the ring's four contact rows. Where a row is out of reach, a tap strip of the
rail's kind is drawn in the gap between rows: p tap in the substrate in an n array, n tap in the
ring's nwell in a p array. A strip is a side of the ring laid straight, 0.29 um of tap with
licon, li, mcon and metal 1. It runs from the first column to 0.14 um (m1.2) short of the
right-hand port columns, and the test cell ties its metal 1 to the ring's left side as it ties
the first dummies. Each strip keeps the distances that GuardRing.around keeps from each layer of
the rows on either side, and the gap is widened by the same amount wherever a strip goes.
Strips are placed in pairs mirrored about the middle of the array, the fewest that reach, so
the rows stay symmetric and a common-centroid pattern keeps its centroid.

A strip above and below a row reaches the middle of that row's diffusion only while half the
unit's width and the clearance to the strip's contact centre come within 15 um. With gate
contacts on both sides of the row that clearance is 0.74 um, as for a stack alone (StackedPair
and GuardRing test cells, section 6), which allows w ≤ 28.52 um. Taller rows take strips between columns instead, tied to the ring's bottom and top
sides. Magic draws hvntm 0.185 um (hvntm.3) around n diffusion and cuts it 0.185 um off each side
of a p tap, so the n diffusion on the two sides of a p strip between columns must stand
0.7 + 2 × 0.185 = 1.07 um apart (hvntm.2). A pattern that no set of strips brings within reach
is refused with a message naming the rule.

The test cells of this section and the cost of their strips are given below. The area without
strips is that of the GDS that Magic writes from the same cell with the strips left out.

| cell | unit, pattern | strips | pitch added a strip | area with strips | area without |
|---|---|---|---|---|---|
| mirror_lu_n | Device n, 10/5 um, `D 0110 D / D 1001 D / D 0110 D`, legs 0 and 1 | 2, between rows | 0.03 um (row pitch 11.23 to 11.26 um) | 1,344.8 um² (38.85 × 34.615 um) | 1,342.5 um² (38.85 × 34.555 um) |
| mirror_lu_wide_n | Device n, 30/4 um, `D 0101 1010 D` | 1, between columns 4 and 5 | 0.57 um (unit pitch 5.03 to 5.60 um) | 1,718.4 um² (53.54 × 32.095 um) | 1,700.1 um² (52.97 × 32.095 um) |

In mirror_lu_n a strip lies 0.37 um (difftap.15b) above the diffusion of the row below it and
0.6 um below that of the row above, whose G poly contact needs 0.235 um to the tap (licon.9 and
psdm.5a). The strip so needs 1.255 um between the two rows' diffusion where the row pitch
leaves 1.23 um, and the gap grows by 30 nm. The wide array's strip lies 0.39 um from the
diffusion on each side, set by hvntm.2.

These cells passed DRC and LVS in `signoff run signoff/primitives.toml --only drc,lvs` on the
working tree of this issue, over commit 485ae6d, and again in the whole run, which ended in
SIGNOFF PASS. Built with the strips left out, the same two
cells failed LU.2 in Magic's full rules in `signoff run signoff/primitives.toml --only drc`, with
2 markers on the middle row of mirror_lu_n and 10 across the middle columns of
mirror_lu_wide_n. The same pattern with its first two rows only needs no strip. mirror_n and
mirror_p are in reach of their rings and take no strip, and their Tcl and netlists are byte for
byte those of the build before this change, so their signed-off figures stand. The ring check
gave "ring ok" on mirror_lu_n and mirror_lu_wide_n, 0.37 to 1.67 um from the diffusion, because
the strips stand apart from the ring's tap and leave its opening one rectangle.
