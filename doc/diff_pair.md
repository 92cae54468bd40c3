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
