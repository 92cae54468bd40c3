# ResArray of res_xhigh_po (res_array)

## 1. Circuit

A ResArray places res_xhigh_po units of one of the kit's widths (0.35, 0.69, 1.41, 2.85 or
5.73 um) and one length side by side. A pattern names, left to right, the resistor each unit
belongs to by a capital letter, or a dummy by D, and every pattern starts and ends with a
dummy. The units of one resistor are joined `series` at a time into strings, which snake
bottom, top, bottom, and its strings lie in parallel between its ends NAME_P and NAME_N. Every
junction is a port of the subcircuit, so a bench can read each unit. A dummy has both heads
strapped to the rail and is listed in the template with both ends on the rail, so the two views
hold the same devices.

The refusals are given below, each with a message that names the parameter or the pattern.

| refused | example |
|---|---|
| a width that is not one of the kit's | w = 0.345 or 0.355 um |
| a length under the kit's least, 0.5 um, or over 500 um, the library's own bound since the kit's models set none | l = 0.495 um, l = 500.005 um |
| a resistor whose unit count is not a whole number of strings | `D AAA D` with series = 2 |
| a character that is not a capital letter | `D AA1A D` |
| a pattern without a dummy at each end, with no resistor, or empty | `AAAA D`, `D D`, `""` |
| a pattern of over 1,000 units, dummies counted | 20,000 units |
| a series count that is not a whole number of 1 or more | 0, 2.0, True |

## 2. Layout

Each body runs along y as the kit's uhrpoly, drawn 0.16 um shorter than l because Magic adds
0.16 um to the body when it extracts the device. An xpc head of 2.16 um (licon.1c + li.5) lies
at each end, so that Magic cuts its 0.19 × 2.0 um slot contact along y. Beyond each head, li
carries an mcon, and a metal-1 pad runs out to the via of the unit's m2 track. The tracks lie
below and above the array, and nets whose units do not overlap in x share a track. Units stand
at a pitch of w + 0.65 um. The p ring is placed 0.48 um from the bodies and heads, the spacing
that the kit's own resistor generator keeps to its substrate guard ring.

The test cell res_array holds eight 0.35 × 10 um units in series (`D AAAAAAAA D`) in its p
ring. Its ports are A_P, A_N, the junctions A_1 to A_7, and VSS. It is 11.0 × 17.4 um, 206.5 um²
(`signoff run signoff/primitives.toml`), and it passed DRC, LVS (10 devices, dummies included)
and extraction, which reads every unit back as sky130_fd_pr__res_xhigh_po_0p35 with l = 10.

A second test cell, res_pair, holds two matched resistors A and B of 0.69 × 4 um units
interleaved as `D ABBA BAAB D`, each two strings of two units in parallel, so that both
resistors are centred on the array and the tracks are shared between nets that do not overlap.
It is checked by DRC, LVS and extraction only (10 devices, 201.5 um²).

## 3. Total resistance

The hand value of one unit is taken from the kit's model of res_xhigh_po, whose narrow units
lose width to the edges and to current crowding.

    w_eff  = w - 0.056 um - 0.0672 (0.69 um - w)        = 0.27115 um
    R_unit = r_s (l - 0.0592 um) / w_eff (1 + tc1 dT + tc2 dT²) + 2 R_head
    R_head = 188.2 ohm um / (w_eff + 1.41 um)           = 111.9 ohm

With r_s = 2,000 ohm/sq at tt, tc1 = -2.47e-3 /K and tc2 = 2.7e-6 /K² from 25 °C, one unit at
27 °C gives 2,000 × 9.9408 / 0.27115 × 0.99507 + 224 = 73,185 ohm, and eight give 585.5 kΩ.
The plain value, units × sheet × l / w plus the kit's 188.2 ohm a head, is 8 × (57,143 + 376)
= 460.2 kΩ, 21 % under. The difference is the narrow unit's effective width, 0.271 um against
0.35 um.

The bench blocks/primitives/benches/tt27.sp forces 1 uA from A_P to A_N and prints the total
against the hand value. The results are given below, from `signoff sim signoff/primitives.toml
tt27 --corner tt --at temp=27 --samples 0` on the extracted netlist.

| figure | value |
|---|---|
| R_total, extracted | 590.06 kΩ |
| R_hand | 585.48 kΩ |
| error (row res_array_total, limit ±2 %) | +0.78 % |
| plain value | 460.15 kΩ |

The remaining 0.8 % is the wiring that extraction adds and the body's voltage coefficient,
which the hand value leaves out.

## 4. Mismatch

The kit's model gives a body's mismatch as 4.64 %·um / √(w l), 2.48 % for a 0.35 × 10 um unit.
The heads add 6.3 %·um^½ / √w of 224 ohm, under 0.05 % of the unit. Two units therefore differ
by √2 × 2.48 % = 3.51 % (one sigma). The row res_array_mismatch holds one sigma of
100 (R_4 - R_3) / R_3, for the two middle units, to 4.5 %, which leaves the hand value the
±13 % spread of a 30-sample sigma with margin. The Monte Carlo of `signoff run
signoff/primitives.toml` (30 samples, tt, 27 °C, doc/primitives.md) gave 2.73 %. The rows of
res_array run in the deck tt27 beside the two differential pairs (doc/diff_pair.md, section
4), and with res_array alone in its deck the same row gave 3.31 %.
