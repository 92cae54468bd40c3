# cascode_bias: description of the block (not built yet)

The block is specified by the locked table, `signoff/cascode_bias.limits.toml`, and planned in
`../shared/architecture.md`, section 6. Nothing of it is built yet; its open items are the
`cascode_bias:` and `nipstack:block:cascode_bias` rows of `signoff/pending`. This page holds the
rules that the project has added to the plan since, each with the case that brought it.

## Rows of the project's own, to be written into signoff/cascode_bias.toml with the block

| row | figure | limit | corners and conditions | why |
|---|---|---|---|---|
| rout_08 | dc.rout08_mohm: each leg's small-signal R_out at OUTk = 0.8 V, others at 2.0 V, by AC (1 / Re Y at low frequency) | at least 20 MΩ | every corner, temp -40, 27, 125 °C by vdd 2.97, 3.3, 3.63 V, as the locked rout row | second review, case 1 (doc/design_review.rst): a V_CAS set too high leaves the compliance row met, since the mirror device stays saturated; R_out at 0.8 V falls by a factor of 6.5 a unit once V_CAS is 0.4 V high |

## Faults

| fault | fails | change from the plan |
|---|---|---|
| vcas_copy_width | spec:rout_08 | the plan aimed it at spec:compliance, which one unit's run shows it cannot fail (compliance under 0.5 % with V_CAS 1.0 V high, ss_rlow, 125 °C); the compliance row itself stays |
