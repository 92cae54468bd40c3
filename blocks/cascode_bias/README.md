# cascode_bias: cascode bias generator

The block is specified by the locked table, `signoff/cascode_bias.limits.toml`, and signed off
by `signoff/cascode_bias.toml`. `blocks/cascode_bias/design.py` holds its sizes, its circuit
and its layout, and `python -m nipstack build cascode_bias` writes build/cascode_bias/. The
design note is `doc/cascode_bias.md`. The rows still open are those of `signoff/pending`.

## Rows of the project's own

The row below is written into `signoff/cascode_bias.toml` beside the locked ones.

| row | figure | limit | corners and conditions | why |
|---|---|---|---|---|
| rout_08 | dc.rout08_mohm: each leg's small-signal R_out at OUTk = 0.8 V, others at 2.0 V, by AC (1 / Re Y at 1 Hz) | at least 20 MΩ | every corner, temp -40, 27, 125 °C by vdd 2.97, 3.3, 3.63 V, as the locked rout row | second review, case 1 (doc/design_review.rst): a V_CAS set too high leaves the compliance row met, since the mirror device stays saturated; R_out at 0.8 V falls by a factor of 6.5 a unit once V_CAS is 0.4 V high |

## Benches

The benches in `benches/` are listed below; the first five serve rows, the others are studies
run on demand with `signoff sim signoff/cascode_bias.toml NAME --schematic`.

| bench | prints |
|---|---|
| dc | rout_mohm, rout08_mohm, compliance_pct, ileg_ua (one a leg), overhead_ua |
| line | line_pct_per_v, one a leg |
| mc | mismatch_01_pct to _03_pct, one Monte Carlo sample a run |
| ramp_1us, ramp_1ms | settle_us and final_ua (one a leg), by nipstack.bench.settle from the legs' waveforms |
| margins | V_DS - V_DSAT of a leg's devices, V_CAS against its bound, predicted sigma, hand R_out and reference current |
| ramp_check | ramp_1us with ngspice's own measure of each leg's crossing |
| iv | leg 0's current against V(OUT0), for the design note's plot |

## Faults

The faults below are [[fault]] entries of `signoff/cascode_bias.toml`, each planted by a patch of
`tests/faults/` in a copy of the project; the run of commit ec8a6e7 caught all six
(doc/cascode_bias.md, section 7).

| fault | fails | change from the plan |
|---|---|---|
| short_cascode | spec:rout | as planned; it passes at 27 of 81 points, so short_cascode_08 plants the same patch |
| short_cascode_08 | spec:rout_08 | added (plan's review, R25) |
| vcas_copy_width | spec:rout_08 | the plan aimed it at spec:compliance, which it cannot fail (compliance 0.073 % with the copy cut to 0.8 um); the compliance row itself stays |
| no_startup | spec:startup_1us | as planned; both kick devices go |
| no_guard_ring | the command `make rings` | as planned, the legs' p ring |
| no_guard_ring_pmos | the command `make rings` | added: the PMOS array's n ring |

`studies/no_startup.sh` runs ramp_check and start_full on a copy of HEAD without the kick
devices, and `studies/copy_width.py` chose the cut of vcas_copy_width.

## Symbol

`cascode_bias.sym` is the block's xschem symbol. Its pins are in the `.subckt`'s port order, and
`spice_primitive` keeps xschem from writing a `.subckt` of its own. `tests/test_symbol.py`
netlists `tests/cases/cascode_bias_symbol/tb_symbol.sch` and runs the legs through the symbol
and directly.
