# The project's design-review table

One row for each finding of the design review (`../shared/design-review.md`), with the test or
run that shows its fix holds, or the step of the order of work (architecture section 10) that
will bring it. "Shown by" names only what was run; a row with no run says which step brings it.
The cases of the second review (issue 7) are in `doc/design_review.rst`.

| # | finding | where it stands | shown by, or brought by |
|---|---|---|---|
| R1 | A dead reference passed the start-up rows | not built: the ramp benches come with the block's schematic | step 5: ramp_1us and ramp_1ms with the locked settle_us definition, and the ramp bench's tests just under and over 2 uA and 90 % at 50 us |
| R2 | The V_CAS replica could not set its own V_DS | not built | step 5: the self-cascode replica, and a bench that prints each leg's V_DS - V_DSAT margin |
| R3 | Mismatch sizing took too small an A_VT | unit chosen: the test cells' StackedPair has a mirror device of 10 × 6.5 um = 65 um², so a leg of four units has 260 um², over the 250 um² of the fix | `blocks/primitives/design.py` (UNIT); the Monte Carlo of the mirror array comes in step 2, the block's in step 5 |
| R4 | Shorting one cascode unit was no clear catch | not built | step 7: short_cascode straps the middle node of every unit of leg 0 to OUT0; StackedPair already draws the contacted middle node it needs (`contact_mid=True`, tests/test_stacked_pair.py::test_contacted_middle_node_has_its_contact_and_port) |
| R5 | Uncontacted middle nodes would break LVS | built for one unit: one series pair with its own middle net in both views | tests/test_stacked_pair.py::test_spice_lists_the_devices_drawn; `signoff run signoff/primitives.toml` lvs: "stack_n: 2 devices and 4 ports match", "stack_p: 2 devices and 4 ports match" (docs/primitives.md). Dummies with strapped middle nodes come with MirrorArray, step 2 |
| R6 | Pending rows under N/A checks fail the run | held: `signoff/pending` is the locked list less the two rows whose parts now pass (nipstack:primitive:stacked_pair, nipstack:primitive:guard_ring); no cascode_bias configuration runs yet, so no cascode_bias row is read | `signoff lock`: "0 pending rows are not on the locked list"; `signoff run signoff/primitives.toml` ends in SIGNOFF PASS |
| R7 | A fault added before its row passes could not be listed | held: the four cascode_bias:faults rows stay on the pending list | `signoff/pending` |
| R8 | The overhead budget counted three branches of four | not built | step 5: the dc bench's overhead_ua against the 15.4 uA budget |
| R9 | CI on a 2-core machine ran past 60 minutes | measured for what exists: 26 s on two cores (table below) | `.ci/run` on a clean clone; each issue's closing note gives the wall time |
| R10 | Tests ran before the files they read | not needed yet: no test reads an extracted netlist or runs xschem | step 8: `make check` runs `signoff extract` before pytest; the symbol test makes its own HOME |
| R11 | The order of work did not fit three-hour issues | held: this is step 1 alone (library core, StackedPair, GuardRing) | issue 2 |
| R12 | R_out from a DC sweep is below the solver's resolution | held: R_out is 1 / Re(Y) at 1 Hz from an AC analysis at the operating point | `blocks/primitives/benches/rout_n.sp`, `rout_p.sp`; in `signoff run signoff/primitives.toml` the n stack gave 1,922 to 4,470 MΩ over 18 runs |

## CI time

| run | machine | wall time of `bash .ci/run` | of which `make check` |
|---|---|---|---|
| clean clone at commit a88eef8 (issue 2), empty HOME, 2026-12-25 | 8 cores | 20 s | 14 s |
| the same, held to two cores with `taskset -c 0,1` | 2 cores | 26 s | 21 s |

Architecture section 8 budgets about 300 core-seconds for the primitives' phase (DRC, LVS,
extraction and benches of every primitive, 100 runs at most); with two primitives and 36
bench runs it takes a few seconds of `signoff run` so far. The table grows a row each issue.
