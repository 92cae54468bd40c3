# DiffPair (diffpair_n, diffpair_p)

## 1. Circuit

A DiffPair holds the two sides A and B of a differential pair, each a set of units of one
Device, on a shared source S, with an optional tail device below and dummies at both ends of
every row. A pattern row holds one character a unit: A or B for a side, T for a unit of the
tail and D for a dummy. Each A unit has its drain on DA and its gate on GA, each B unit its
drain on DB and its gate on GB. The tail units, in rows of their own below the pair, have
their drain on S, their gate on TAIL and their source on the rail B, and the dummies have every
node on B, so LVS drops them and the template lists none. The placement and wiring are those of
MirrorArray (nipstack/primitives/unit_array.py), with the B units flipped in y so that their
gates land on the line above the strips, which keeps one gate line for each side in every row.

The refusals are given below, each with a message naming the pattern or the parameter.

| refused | example |
|---|---|
| unequal counts of A and B | `D ABBAA D` |
| with common_centroid, a side whose centroid over the pair rows is not their centre | `D ABAB D` |
| a character that is not A, B, T or D; a row without dummy ends; rows of unequal length; an empty row | `D ABCA D`, `ABBA D` |
| a tail row above a pair row, or tail and pair units in one row | `D TTTT D / D ABBA D` |
| a pattern of over 1,000 units, dummies counted | 20,000 units |
| a unit that is not a Device, or of a size the Device refuses | a StackedPair; l = 0.45 um; w = inf |
| a strip too narrow for its four tracks (B, S, DA, DB) | w = 1 um |

## 2. Test cells

The two test cells of signoff/primitives.toml are given below. Both passed DRC, LVS and
extraction in `signoff run signoff/primitives.toml` (doc/primitives.md).

| cell | unit | pattern | ports | devices (LVS) | area from signoff |
|---|---|---|---|---|---|
| diffpair_n | Device n, 5/1 um | `D AB BA D / D BA AB D / D TTTT D`, 2-D common centroid, tail row below | DA, DB, GA, GB, S, TAIL, VSS | 12 | 326.9 um² (15.5 × 19.8 um with its p ring) |
| diffpair_p | Device p, 5/1 um | `D ABBA D`, 1-D common centroid | DA, DB, GA, GB, S, VDD | 4 | 116.7 um² (15.7 × 7.5 um with its n ring and nwell) |

## 3. Offset

The offset is the differential input at which the two drain currents are equal. The bench
(blocks/primitives/benches/tt27.sp) holds both drains with ideal sources (2.5 V for the n pair,
0.8 V for the p pair), feeds S with an ideal 10 uA, sets the inputs about a common mode of 1.5 V
(n) and 1.8 V (p), sweeps the differential input over ±40 mV in 0.1 mV steps and reads the
crossing. The n pair's tail units are held off, so the offset is the pair's own.

By hand, threshold mismatch alone gives σ(V_os) = √2 A_VT / √(W L), with W L the gate area of
one side and A_VT = 8.2 mV·um for nfet_g5v0d10v5 and 12 mV·um for pfet_g5v0d10v5:

    diffpair_n:  sqrt(2) x 8.2 mV um / sqrt(4 x 5 x 1 um^2) = 2.59 mV
    diffpair_p:  sqrt(2) x 12 mV um  / sqrt(2 x 5 x 1 um^2) = 5.37 mV

The project's rows set each limit at the hand value plus 30 % for the spread of a 30-sample
sigma, whose standard error is 13 %. The Monte Carlo results (30 samples, tt, 27 °C, extracted
netlists, `signoff run signoff/primitives.toml`, doc/primitives.md) are given below.

| row | sigma, 30 samples | hand | limit |
|---|---|---|---|
| diffpair_n_offset | 2.26 mV | 2.59 mV | 3.4 mV |
| diffpair_p_offset | 5.08 mV | 5.37 mV | 7.0 mV |

Both lie within one standard error of a 30-sample sigma under the hand value.

## 4. Runs

The rows of res_array and of both pairs share one deck, tt27, so that each Monte Carlo run
serves every row at tt and 27 °C. The primitives' configuration runs 97 ngspice runs in all:
36 for the stacks' R_out, 30 for mirror_n's mismatch at -40 °C, and 31 for tt27 (the nominal
run for res_array_total and 30 samples). Note that a sample's draw depends on every device in
the deck, so adding a cell to the deck changes the samples of the others. Moving res_array's
mismatch row into tt27 moved its 30-sample sigma from 3.31 % to 2.73 %, which is within the
spread of such an estimate.

## 5. Tap strips (LU.2, LU.3)

A DiffPair draws the tap strips of MirrorArray (MirrorArray and the guard-ring check, section 6)
wherever its ring alone leaves diffusion over 15 um from a tap contact: n tap in the ring's nwell
for a p pair, p tap for an n pair, between rows, or between columns when the rows are too tall.
The strips are mirrored about the middle, so the sides keep their common centroid. The two test
cells of this section and the cost of their strips are given below. The area without strips is
that of the GDS that Magic writes from the same cell with the strips left out.

| cell | unit, pattern | strips | pitch added a strip | area with strips | area without |
|---|---|---|---|---|---|
| diffpair_lu_p | Device p, 10/5 um, `D ABBA D / D BAAB D / D ABBA D` | 2, between rows | none (row pitch 11.63 um) | 1,416.3 um² (39.66 × 35.71 um) | 1,416.3 um² |
| diffpair_lu_wide_p | Device p, 30/4 um, `D ABBA BAAB D` | 1, between columns 4 and 5 | 0.33 um (unit pitch 5.03 to 5.36 um) | 1,755.9 um² (54.11 × 32.45 um) | 1,745.2 um² (53.78 × 32.45 um) |

A pair row has a gate line on each side of its strips, so its rows already stand 1.63 um apart
in diffusion. A strip there lies 0.67 um from the diffusion on each side and costs no pitch.
Between columns the strip lies 0.27 um (difftap.3) from the p diffusion on each side.

Both cells passed DRC and LVS in `signoff run signoff/primitives.toml --only drc,lvs` on the
working tree of this issue, over commit 485ae6d, and again in the whole run, which ended in
SIGNOFF PASS. Built with the strips left out, they failed
LU.3 in Magic's full rules in `signoff run signoff/primitives.toml --only drc`, with 2 markers on
the middle row of diffpair_lu_p and 10 across the middle columns of diffpair_lu_wide_p.
diffpair_n and diffpair_p are in reach of their rings and take no strip, and their Tcl and
netlists are unchanged.
