# nipstack

nipstack is a library of layout primitives for the sky130 thick-oxide devices
(sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5 at 3.3 V,
sky130_fd_pr__res_xhigh_po), built around the cascode. Each primitive is one Python parameter
object that writes two views, a Jinja2 SPICE subcircuit (`.spice()`) and the Magic Tcl that
draws it (`.tcl()`). The first block, a cascode bias generator with four 10 uA sink legs, is
built from the primitives alone and meets every binding row of its specification after R and C
extraction (section 3.1). The plan is `../shared/architecture.md`, and the open items are
listed in `signoff/pending`.

## 1. The two commands

On a fresh machine with the tools of section 2, two commands are run from the project's root.

    make          # makes build/venv and installs the project there (once), then builds every layout and netlist into build/
    make check    # builds, runs pytest, then `signoff run` on every configuration, and prints signoff/pending

The project's Python is a virtual environment in build/venv, because a distribution's python3
is externally managed and refuses pip. `make` makes it with the first python3 on PATH and
installs the project into it, editable, with the test extras of `pyproject.toml` from PyPI.
`make PYTHON=/path/to/python3` makes it with that interpreter instead, and remakes it when
another interpreter made it. A Debian python3 needs the python3-venv package for this.
`make clean` removes build/, the environment included.

After a change to a block's layout, `make lef` copies the LEF just built (build/lef/NAME.lef)
over the committed one in lef/, which is then committed with the change. The rebuilt check of
`signoff run` fails while the two differ.

Every target runs `build/venv/bin/python -m ...` from the project's root, and so does the
fault's build in `signoff/primitives.toml`. The path is relative, so that a fault run uses the
environment in signoff's copy of the project. With `-m` the root comes first on sys.path, ahead
of the editable install, and a fault run imports the copy's own (patched) sources.

`.ci/run` installs python3-venv with apt-get where it is missing, runs `make check`, and fails
when a `signoff run` ends in SIGNOFF FAIL or SIGNOFF ERROR.

## 2. Tools the project needs

The project uses the tools below as the machine has them installed.

| tool | for |
|---|---|
| `signoff` | the project's sign-off: DRC (KLayout deck and Magic's full rules), LVS (Magic and netgen), extraction (R and C), the benches at every corner, faults and views. **Only a last line of `SIGNOFF PASS` is signed off.** SIGNOFF OPEN means that all that failed is on `signoff/pending`. |
| Magic, netgen, ngspice, KLayout | drawing (Magic in batch), and the checks that `signoff` runs |
| OpenROAD | reading a block's LEF over the kit's technology LEF (nipstack/checks/lef.py, tests/test_lef.py) |
| xschem | netlisting a schematic that places the block's symbol (tests/test_symbol.py) |
| OpenVAF | compiling the block's Verilog-A model into OSDI for ngspice, in `make` |
| patch | planting a fault's patch in a test's copy |
| the sky130A kit in `$PDK_ROOT` | Magic's tech file and rcfile, the models in `libs.tech/combined/` (their bins also bound the sizes a primitive accepts), and the technology LEF `libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef` |
| Python 3.10 or newer, with its venv module | the environment build/venv, into which `make` installs Jinja2 (templates), the klayout module (GDS extent of a LEF, geometry checks) and pytest (tests) from `pyproject.toml` |
| git | the commit that doc/figures.py names for a run, and its tests |

## 3. What is built

The primitives built so far and their test cells are listed below.

| primitive | module | test cells | signed off by |
|---|---|---|---|
| StackedPair (kind n, p; w, l, lc; middle node contacted or not) | nipstack/primitives/stacked_pair.py | stack_n, stack_p; stack_n_min, stack_p_min (least sizes, middle contacted; DRC and LVS only); stack_lu_n, stack_lu_p (w = 28.52 um at l = lc = 15 um, the widest that the ring alone keeps in latch-up reach; DRC and LVS only) | signoff/primitives.toml |
| Device (kind n, p; w, l): one transistor, the unit of a plain mirror | nipstack/primitives/device.py | the units of mirror_p and of the four `_lu_` arrays | signoff/primitives.toml |
| MirrorArray (a StackedPair or Device unit; pattern rows of leg digits, R for the reference, D for dummies; interdigitated or 2-D common centroid) | nipstack/primitives/mirror_array.py | mirror_n (four legs of four stacks and a reference, common centroid, p ring, Monte Carlo bench); mirror_p (PMOS mirror of four outputs, interdigitated, n ring; DRC and LVS only); mirror_lu_n (three rows of 10/5 um units, two tap strips between rows), mirror_lu_wide_n (one row of 30/4 um units, one tap strip between columns; both DRC and LVS only) | signoff/primitives.toml |
| DiffPair (a Device unit; pattern rows of A, B, T for the tail and D dummies; 1-D or 2-D common centroid; shared source, optional tail below) | nipstack/primitives/diff_pair.py | diffpair_n (2-D common centroid over a tail row, p ring); diffpair_p (ABBA, n ring); offset Monte Carlo of both; diffpair_lu_p (three rows of 10/5 um p units, two tap strips between rows), diffpair_lu_wide_p (one row of 30/4 um p units, one tap strip between columns; both DRC and LVS only) | signoff/primitives.toml |
| ResArray (a kit width 0.35 to 5.73 um, l; pattern of resistor letters and D dummies; units joined series then parallel) | nipstack/primitives/res_array.py | res_array (eight 0.35 × 10 um units in series, dummy ends, p ring, every junction a port; total and Monte Carlo bench); res_pair (two resistors of 0.69 × 4 um units interleaved, two strings of two each; DRC and LVS only) | signoff/primitives.toml |
| GuardRing (kind p in the substrate, kind n in its nwell) | nipstack/primitives/guard_ring.py | the rings of every test cell; ring_case1 to ring_case8 (eight stacks whose rings once failed m1.5); ring_sweep_p, ring_sweep_n (72 rings each, the box 2 um and up in 5 nm steps through one whole mcon pitch; DRC and LVS only) | signoff/primitives.toml |

A primitive refuses, with a ValueError that names the parameter, the value and the rule, what
the kit cannot draw or simulate. Sizes must be finite, on the 5 nm grid and within the least
sizes of the rules and the largest that the kit's model bins cover (read from
`libs.tech/combined/continuous/models_fet.spice`), and contact_mid must be a bool. The
constructors and Cell's drawing calls refuse in the same way, before any view is written, a
wrong type, NaN, a coordinate off the grid, a GuardRing box under 0.27 um inside (difftap.3) and
a rail that is not a plain net name or is one of the array's own ports.

Magic's full rules ask for every n diffusion within 15 um of a p-tap contact (LU.2) and every p
diffusion within 15 um of an n-tap contact (LU.3). Where the ring alone would leave diffusion
out of that reach, MirrorArray and DiffPair draw tap strips of the rail's kind between rows, or
between columns when the rows are taller than about 28.5 um, mirrored about the array's middle
so that a common centroid keeps its centroid. A StackedPair whose diffusion between its gates
no tap outside it can reach is refused with a message that names LU.2 or LU.3. The six `_lu_`
test cells hold both to Magic's full rules, with the strips adding at most 1.1 % to an array's
area.

`make check-rings` builds and runs the project's own layout check (nipstack/checks/guard_rings.py)
on every built GDS; `make rings` runs the check alone on what is built, as `make check` and the
faults' copies do after their own builds. It passes only where a closed, contacted tap ring of
the right kind surrounds each mirror array, since extraction carries no substrate coupling. The
fault no_ring_mirror_n of signoff/primitives.toml draws mirror_n without its ring and must make
`make rings` fail. `make signoff` builds and runs every configuration; `make configs` runs them
on what is built.

nipstack/analysis.py holds the hand formulas of the cascode (gain, output resistance, Miller
capacitance, input pole, the V_CAS bound and square-law sizing), held by tests/test_analysis.py
to the worked example of Cascode circuits, section 2.3, and to a small-signal ngspice deck of
the same stages (doc/analysis.md).

The block's datasheet is doc/cascode_bias_datasheet.md, generated by
`build/venv/bin/python doc/cascode_bias_datasheet.py` from the last `signoff run`; the next
release's blocks are listed in `signoff/pending`.

The figures of the test cells come from `signoff run signoff/primitives.toml`.
`doc/primitives.md` gives the run, its commit and every figure, and `doc/stacked_pair.md` and
`doc/mirror_array.md`, `doc/res_array.md` and `doc/diff_pair.md` are the design notes with the
hand values beside the simulations.

| row (project's own) | limit | worst measured after extraction | where |
|---|---|---|---|
| stack_n_rout: R_out of one n stack at D = 2.0 V, 2.5 uA | ≥ 80 MΩ | 1,922 MΩ | fs_rlow, 125 °C, 3.3 V |
| stack_p_rout: R_out of one p stack at D = VDD - 2.0 V, 2.5 uA | ≥ 80 MΩ | 2,284 MΩ | sf_rlow, 125 °C, 3.3 V |
| mirror_n_mismatch_01 to _03: one sigma of 100 (I_k - I_0) / I_0, 30 samples | ≤ 1.2 % | 0.946 % (leg 2) | tt, -40 °C, 3.3 V |
| res_array_total: total resistance against the hand value | within ±2 % | +0.78 % | tt, 27 °C, 3.3 V |
| res_array_mismatch: one sigma of 100 (R_4 - R_3) / R_3, 30 samples | ≤ 4.5 % | 2.73 % | tt, 27 °C, 3.3 V |
| diffpair_n_offset, diffpair_p_offset: one sigma of the input offset, 30 samples | ≤ 3.4 mV, ≤ 7.0 mV | 2.26 mV, 5.08 mV | tt, 27 °C, 3.3 V |

### 3.1 The cascode bias generator

cascode_bias (blocks/cascode_bias/design.py) sinks four 10 uA cascode legs at 3.3 V from a
beta multiplier on res_xhigh_po, with a self-cascode replica for V_CAS and a start-up circuit.
It is built from the primitives alone: the legs and the reference stack are one 2-D
common-centroid MirrorArray, the PMOS mirror another, of cascoded units, and the core, the replica, the resistor
and the start-up are StackedPair, Device and ResArray cells. nipstack/route.py runs their pins
on metal 3 to a metal-2 channel between two rows of ringed regions, and every port leaves on
metal 2 at the cell's left edge. doc/cascode_bias.md is the design
note. `signoff run signoff/cascode_bias.toml` gives the rows below after R and C extraction at
the nine corners, -40, 27 and 125 °C and 2.97, 3.3 and 3.63 V (doc/cascode_bias_figures.md).

| row | limit | worst after extraction | where |
|---|---|---|---|
| rout: R_out of each leg at 2.0 V | ≥ 20 MΩ | 281.5 MΩ | fs_rlow, -40 °C, 2.97 V |
| rout_08 (project's own): R_out of each leg at 0.8 V | ≥ 20 MΩ | 104.0 MΩ | fs_rlow, 125 °C, 3.3 V |
| compliance | ≤ 2 % | 0.090 % | fs_rhigh, -40 °C, 2.97 V |
| overhead | ≤ 25 uA | 19.40 uA | ff_rlow, 125 °C, 3.63 V |
| mismatch_01 to _03: one sigma, 30 samples | ≤ 2 % | 1.28 % (leg 2) | sf_rhigh, -40 °C |
| startup_1us, startup_1ms | ≤ 50 us | 0.23 us, 0 us | ss_rlow, 125 °C, 2.97 V |
| startup_full (project's own): from the off state at full supply | ≤ 50 us | 0.27 us | ss_rlow, 125 °C, 2.97 V |
| recover (project's own): after a brown-out to 1.0 V and after a power cut | ≤ 50 us | 1.49 us | sf_rhigh, -40 °C, 2.97 V |
| area | ≤ 20,000 um² | 6,581 um² | |
| current (stretch) | 7.5 to 12.5 uA | 6.10 to 15.20 uA, missed | |
| line (stretch) | ≤ 1 %/V | 0.032 %/V, met | sf_rhigh, -40 °C |

Every bench but mc reaches its state from the unpowered block on a supply ramp; mc takes an
operating point from nodesets where it lies within the guard's bounds and falls back to the
ramp, saying so in its log, where it does not. The guard (nipstack/bench/guard.py) prints a
run's figures only when every labelled net stayed within 0.3 V of the rails (the upper one the
highest supply of the run so far), vr under 1 V and each leg between 2 and 40 uA, since ngspice
can land on states that no powered block reaches (doc/cascode_bias.md, section 6). The block's open items,
each with its reason, are those of `signoff/pending`: the stretch row current, out of reach for a beta multiplier on this resistor
(doc/cascode_bias.md, section 3.1). Six planted faults (tests/faults/, the [[fault]] entries of
signoff/cascode_bias.toml) show that the run sees a shorted cascode at 2.0 and at 0.8 V, a cut
V_CAS replica, a missing start-up and either array without its guard ring (doc/cascode_bias.md,
section 7).

The block has an xschem symbol, blocks/cascode_bias/cascode_bias.sym, and a Verilog-A model at
tt, blocks/cascode_bias/cascode_bias.va, which `make` compiles with openvaf into
build/cascode_bias/cascode_bias.osdi. blocks/cascode_bias/model/fit.py fits the model's
parameters from the extracted netlist, and compare.py and tests/test_model.py hold it to the
extracted block within 2 % (leg current), 25 % (R_out), 5 % (overhead) and 0.1 V (knee) at -40,
27 and 125 °C. The model's legs and supply current turn on with VDD as the extracted block's do
on a 10 ms supply ramp: against VDD from 0 to 3.63 V they stay within 2 % of the final current
wherever the block is within 10 % of it, and reach 90 % within 0.1 V of the block's VDD
(doc/cascode_bias.md, section 8).

### 3.2 The block's LEF

`python -m nipstack build NAME` writes a LEF for a block whose top cell bears the block's name,
NAME.lef beside its GDS and a copy in build/lef/ (a study build with `--out` leaves build/lef/
alone). Magic writes it with `lef write -pinonly`, so each pin is the label of a port, every other
piece of metal is an obstruction and the labelled inner nets are no pins. The macro's box is the
extent of the GDS, which is larger than Magic's own box by the hvi layer grown past the rings on
GDS output (0.275 um at the rings' edges of cascode_bias). Each pin takes its direction and
use from its port's name, as the table below gives.

| port name | DIRECTION | USE |
|---|---|---|
| VDD..., VPWR, VCC | INOUT | POWER |
| VSS..., VGND, GND | INOUT | GROUND |
| OUT... | OUTPUT | SIGNAL |
| IN... | INPUT | SIGNAL |
| any other | INOUT | SIGNAL |

`python -m nipstack.checks.lef LEF GDS --spice NETLIST` has OpenROAD read the LEF over the kit's
technology LEF, and fails a macro whose box is more than 5 nm off the GDS extent, whose pins
differ from the ports in name or in the .subckt line's order, or whose pin misses its label's
metal, lies off its net or has the wrong direction or use. Whether all metal lies under a PIN or
OBS is left to signoff's lef check.

## 4. Layout of the repository

The folders and main files are given below.

| path | holds |
|---|---|
| nipstack/rules.py | the thick-oxide rules the generators draw to, under the kit's rule names, in nm |
| nipstack/analysis.py | hand analysis of the cascode, pure Python |
| nipstack/kit.py | the largest length and width of each device's model bins, read from the kit |
| nipstack/tcl.py | the Magic Tcl writer (Cell: box, path, label, port, use); every coordinate on the 5 nm grid |
| nipstack/route.py | a block's routing: via stacks, the staircase that spreads an array's columns, the metal-2 channel |
| nipstack/magic.py | runs Magic in batch; a Magic error, a missing tool or a missing output is an error; GDS with a fixed date stamp, and a block's LEF |
| nipstack/spice.py, nipstack/templates/ | the Jinja2 environment (StrictUndefined) and the SPICE templates |
| nipstack/primitives/ | one module a primitive, and unit_array.py, the placement and wiring that MirrorArray and DiffPair share |
| nipstack/checks/guard_rings.py | the ring check of `make check-rings` |
| nipstack/checks/lef.py | the LEF check: OpenROAD reads the LEF, and its box, pins and obstructions are compared with the GDS |
| nipstack/bench/ | the post scripts every block's benches share, each run as `python -m nipstack.bench.NAME`: guard.py (the state check, given the block's nets and bounds), settle.py and recover.py (the legs' settling), wrdata.py (the reader of ngspice's wrdata tables) |
| lef/ | the blocks' committed LEFs (lef/cascode_bias.lef), copied from build/lef/ by `make lef` |
| blocks/primitives/ | the test cells (design.py) and their benches |
| blocks/cascode_bias/ | the block: design.py (sizes, circuit, layout), benches/, studies/ |
| signoff/ | the configurations, the locked limits (copy of `../shared/lock`) and `pending` |
| doc/ | design notes (stacked_pair.md, mirror_array.md, diff_pair.md, res_array.md, analysis.md, cascode_bias.md), the figures of the runs written by doc/figures.py (primitives.md, cascode_bias_figures.md), the block's plots and layout picture in doc/img/ (doc/cascode_bias_plots.py, doc/layout_picture.py) |
| doc/design_review.rst | the design-review table, one row a finding with its severity, fix and the test or run that covers it |
| tests/ | pytest; tests/cases/ (inputs written here), tests/fixtures/ (files from elsewhere), tests/faults/ (planted-fault patches) |

`python -m nipstack build primitives` writes build/primitives/ with each test cell's netlist
(CELL.spice), its Tcl, the .mag of every cell it uses, and CELL.gds, and `python -m nipstack
build cascode_bias` writes the block's into build/cascode_bias/. Nothing under build/ is
committed. Magic writes every GDS with a fixed date stamp, so one commit always builds to one GDS
hash.
