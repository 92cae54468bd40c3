Design review
=============

1. Review table
---------------

The plan of nipstack, with its layout library and its first block, the cascode bias generator,
was reviewed before any work was filed. That review, Design review of the architecture, found
the twelve failing cases R1 to R12, and the plan was changed for each. The second review of the
plan (issue 7) adds case 1 as R13, and its study is given in section 3. R14 to R16 were found on
commit 03a79b3 by using the library as a new user would (issue 9). R17 to R20 are the failing
cases of issue 12, repaired in commit 1677595. R23 is the plan's review of commit a2c66b3, and
R29 the bad inputs that it found, both repaired in issue 18. R24 is the plan's case of a
start-up bench that could not fail, met by the bench start_full in issue 19, and R30 to R32 the
cases that the cascoded core of issue 19 raised. R26 and R28 are the plan's cases on the LEF and
the GDS, met in issue 20 with the second floorplan, and R33 to R35 the cases that floorplan
raised. R25 and R27 are the plan's cases on the faults, met in issue 21, R36 the case that
the faults' runs raised, and R37 a false state that CI met on two cores. A case of the second review that
did not hold is not entered here, and the closing note of its issue says so. The plan's review of
the next release numbers its cases R29 to R33, numbers this table had already given to its own
cases, so they stand here as P29 to P32 (issue 26) and P33 (issue 27); R38 and R39 are the guard's refusal of a
power cut and the missing recovery row, found by probes of commit a3d8bc0 and repaired in the same
issue.

Severity is high where the block would miss its rows or a row or fault could pass with the
block broken, medium where a check, a budget or the time of CI comes out wrong, and low where
only the order of work or the documents are at fault. The last column names only what was run,
and a row with no run names the step of the order of work (nipstack: architecture, section 10)
that will bring its test.

The findings, with their severity, fix and cover, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 31 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A dead reference passed the start-up rows. settle_us was measured against the current at
       the end of the run. With the start-up device deleted the legs end at about 0.3 pA, so
       every leg was already at 90 %, settle_us came out 0 and no_startup could never be
       caught.
     - high
     - A leg whose final current is under 2 uA has not started, and its settle_us is the whole
       time after the ramp. settle.py (now nipstack/bench/settle.py) measures it so for ramp_1us
       and ramp_1ms. no_startup is aimed at startup_1us and is not built yet (step 7).
     - tests/test_settle.py (34 tests): legs ending at 1.99 and 2.01 uA, crossings 49.9 and
       50.1 us after the ramp, a second crossing after a fall, unequal legs in both orders, and
       missing or garbled files. ``blocks/cascode_bias/studies/no_startup.sh`` ran ramp_check on
       a copy without the kick device at tt, 27 °C, 3.3 V (commit 22836ac): every leg ended at
       8.1 pA and settle_us came out 200 us against the 50 us row (doc/cascode_bias.md, 3.7).
   * - R2
     - The V_CAS replica could not set its own V_DS. A copy of the mirror device with its gate
       on vbn is saturated at any V_DS ≥ V_ov1 and sets a current, not a voltage. Its drain
       floats by about 0.7 V per 1 % of PMOS-to-NMOS mismatch, against 0.33 V of slack at
       ss_rlow, 125 °C.
     - high
     - A self-cascode replica is used. The copy's gate is on vcas, so it works in triode, and it
       is sized for V_DS - V_DSAT ≥ 100 mV at both ends of the current. The copy is 2.2/5.3 um
       under a 2.2/1 um cascode, against the legs' 13.2/5.3 um unit.
     - The study bench margins, ``signoff sim signoff/cascode_bias.toml margins --schematic``
       at 81 points: the least mirror margin is 110 mV (fs_rhigh, -40 °C, 2.97 V) and the least
       cascode margin at 0.8 V is 243 mV (sf_rlow, 125 °C, 3.63 V) (doc/cascode_bias.md, 3.2).
   * - R3
     - Mismatch sizing took too small an A_VT. The kit's A_VT for nfet_g5v0d10v5 is 8.2 mV·um,
       and a Monte Carlo of 200 pairs of 20/2.5 (50 um²) gave σ(ΔI/I) of 1.65 % at 27 °C and
       1.97 % at -40 °C, over budget once the ±13 % spread of a 30-sample σ is added.
     - high
     - Each leg's mirror device has at least 250 um² of gate. The unit is chosen, and the test
       cells' StackedPair has a mirror device of 10 × 6.5 um = 65 um², so a leg of four units
       has 260 um².
     - The rows mirror_n_mismatch_01 to _03 of ``signoff run signoff/primitives.toml`` (issue
       3), 30 samples of mirror_n after extraction at tt, -40 °C, gave σ of 1.088, 1.010 and
       1.087 % against 1.2 % (doc/mirror_array.md). The block's legs have 279.8 um² of gate
       each; the 10 /V bound on g_m/I_D was dropped by the plan's later review (R21), and the
       area follows from the worst g_m/I_D, 16.9 /V, which asks 265 um². ``signoff run
       signoff/cascode_bias.toml`` gave σ of at most 1.09, 0.95 and 1.15 % for legs 1 to 3
       after extraction (sf_rhigh, -40 °C, 30 samples at each of 27 points), against 2 %, and
       1.17 % from the hand formula there (doc/cascode_bias.md, 3.5 and 4).
   * - R4
     - Shorting one cascode unit was no clear catch. A leg of four units with one cascode
       shorted keeps three cascoded units beside one bare unit, about 19 to 28 MΩ, within a few
       % of the 20 MΩ row.
     - high
     - short_cascode straps the middle node of every unit of leg 0 to OUT0, so R_out falls to a
       few MΩ. StackedPair already draws the contacted middle node this needs
       (``contact_mid=True``). The fault is not built yet.
     - tests/test_stacked_pair.py::test_contacted_middle_node_has_its_contact_and_port covers
       the contacted middle node. The fault has not run yet and comes in step 7.
   * - R5
     - Uncontacted middle nodes would break LVS. A dummy drawn without its middle contact
       extracts as two devices, neither with D = G = S, so neither is dropped. Four series pairs
       with four middle nets cannot merge into one device with nf or m.
     - medium
     - Every unit is one series pair with its own middle net in both views, and a dummy's middle
       node is contacted and strapped to the rail. MirrorArray draws its dummies so (issue 3).
     - tests/test_stacked_pair.py::test_spice_lists_the_devices_drawn, and the lvs check of
       ``signoff run signoff/primitives.toml``, which gave "stack_n: 2 devices and 4 ports
       match", "stack_p: 2 devices and 4 ports match" and "mirror_n: 34 devices and 8 ports
       match", its 17 units listed and its 5 dummies dropped (doc/primitives.md).
       tests/test_mirror_array.py holds the template's units to the layout's.
   * - R6
     - Pending rows under N/A checks fail the run. With no layout yet, drc, lvs and pex are N/A,
       and a pending row under which nothing fails is itself a failure, so the locked rows would
       turn CI red.
     - medium
     - The project's copy of the pending list holds exactly what fails now, and rows come back
       from the locked list when their check first runs. ``signoff/pending`` is the locked list
       less the two rows whose parts now pass (nipstack:primitive:stacked_pair and
       nipstack:primitive:guard_ring). No cascode_bias configuration runs yet, so no
       cascode_bias row is read.
     - ``signoff lock`` gave "0 pending rows are not on the locked list", and ``signoff run
       signoff/primitives.toml`` ends in SIGNOFF PASS.
   * - R7
     - A fault added before its row passes could not be listed. signoff answers "list
       cascode_bias:faults:NAME as pending", and the locked list had no such row.
     - medium
     - The rows cascode_bias:faults:short_cascode, vcas_copy_width, no_startup and
       no_guard_ring were added to the locked list, and the four stay on the pending list.
     - No fault has run yet; the faults come in step 7. Until then signoff/cascode_bias.toml
       lists no [[fault]], so its faults check is not applicable and the four
       cascode_bias:faults rows would fail as rows under which nothing fails. They are off the
       project's copy, and the rows nipstack:fault:NAME hold the four faults open.
   * - R8
     - The overhead budget counted three branches of four. MP1/MN1, MP2/MN2, the
       reference-stack copy and the V_CAS copy are four, and the reference current is 1.79
       times its typical value at ss_rlow, 125 °C (probe, kit corners).
     - medium
     - The budget is 2 uA a branch, which gives 4 × 3.6 + 1 ≈ 15.4 uA at the worst corner,
       against 25 uA. The block runs its four branches at 2.5 uA, and the start-up draws at
       most 0.63 uA, so its own estimate is 4 × 2.5 × 1.6 + 0.6 ≈ 16.6 uA.
     - The dc bench in ``signoff run signoff/cascode_bias.toml``: 16.39 uA at most after
       extraction (ff_rlow, 125 °C, 3.63 V), against 25 uA; over the 15.4 uA of the first
       budget, as the branch current is 2.5 uA.
   * - R9
     - CI on a 2-core machine ran past 60 minutes. With 7 s of model loading a run (measured
       with ``.lib``), 7 corners and faults that start only after every other check, it took
       about 63 minutes.
     - medium
     - Measured again through signoff's own header, a run loads in 0.3 s and a 1.2 ms transient
       of a small beta multiplier takes 2 s, so the budget was mostly loading. Nine corners are
       kept at full PVT, no_startup runs on the 200 us ramp, the primitives take at most 100
       runs, and the time is budgeted by phase (about 33 minutes on 2 cores).
     - ``bash .ci/run`` on a clean clone took 26 s on two cores for what exists (section 2).
       Each issue's closing note gives the wall time.
   * - R10
     - Tests ran before the files they read. The Verilog-A comparison reads an extracted
       netlist that only signoff writes, and the symbol test needs a .xschem folder that CI's
       empty HOME lacks.
     - medium
     - ``make check`` is to run ``signoff extract`` before pytest, and the symbol test is to
       make its own HOME. Neither is needed yet, because no test reads an extracted netlist or
       runs xschem.
     - Nothing has run yet. Step 8 brings both.
   * - R11
     - The order of work did not fit three-hour issues. The first step held four modules and
       two primitives in two kinds, and the layout step held every row and four faults.
     - low
     - The work is cut into steps of about three hours, with the faults in an issue of their
       own and the views split.
     - Issue 2 held step 1 alone (library core, StackedPair, GuardRing).
   * - R12
     - R_out from a DC sweep is below the solver's resolution. At 20 MΩ, 10 mV moves the
       current by 5 ppm.
     - medium
     - R_out is 1 / Re(Y) at 1 Hz from an AC analysis at the operating point.
     - ``blocks/primitives/benches/rout_n.sp`` and ``rout_p.sp``. In ``signoff run
       signoff/primitives.toml`` the n stack gave 1,922 to 4,470 MΩ over 18 runs. The block's
       dc bench reads each leg's R_out at 2.0 and 0.8 V the same way: after extraction, at
       least 274.9 MΩ and 96.0 MΩ over 81 points (``signoff run signoff/cascode_bias.toml``),
       and at tt, 27 °C, 3.3 V the schematic's 404.7 MΩ lies 0.3 % over (g_m2 + g_mb2) r_o2 r_o1
       of the four units from their own operating point (doc/cascode_bias.md, 3.3).
   * - R13
     - vcas_copy_width could not fail the compliance row. A V_CAS set too high puts the
       cascode in triode at 0.8 V, but the mirror device stays saturated, so compliance stays
       under 0.5 % against its 2 % limit (section 3).
     - high
     - A binding row of the project's own, rout_08, asks each leg's small-signal R_out at
       OUT = 0.8 V to be at least 20 MΩ at every corner and DC condition of the locked rout
       row. vcas_copy_width is aimed at rout_08, and the locked compliance row stays as it is.
       The rule is in the block's description, ``blocks/cascode_bias/README.md``.
     - The study on one unit's schematic (section 3) shows rout_08 catching the fault with a
       factor of 2.7 to spare. On the block, ``signoff run signoff/cascode_bias.toml`` holds
       rout_08 after extraction at every point, 96.0 MΩ at least (fs_rlow, 125 °C, 3.63 V). In
       ``signoff run signoff/cascode_bias.toml`` at commit ec8a6e7 the fault, the copy cut to
       0.8 um (tests/faults/vcas_copy_width.patch), fails rout_08 at 12 points at 125 °C, 7.12
       MΩ at least, while compliance stays at 0.073 % (doc/cascode_bias.md, 7.2).
   * - R14
     - The GuardRing failed m1.5 at its four corners at one size in five (issue 9: 8 of 40
       StackedPair test cells of random legal sizes, both decks). The ring painted its mcon as
       strips into the corners, and Magic cut them on its own 0.36 um pitch, so for some lengths
       the last cut had only m1.4's 0.03 um of metal 1 on two adjacent edges.
     - high
     - The ring draws every mcon cut as its own square, the horizontal sides' cuts m1.5 short
       of the metal-1 loop's ends and the vertical sides' cuts ct.2 clear of them, for every
       size.
     - The eight failing sizes as ring_case1 to ring_case8 and the sweeps ring_sweep_p and
       ring_sweep_n (72 box sizes each, through one mcon pitch) in ``signoff run
       signoff/primitives.toml`` (doc/primitives.md). The same cells with the old ring failed
       m1.5 and met1.5 on all ten. tests/test_ring_cuts.py places the cuts as Magic does and
       holds each to m1.4 and m1.5.
   * - R15
     - Bad input was accepted or refused in Python's own words (issue 9). w or l of NaN gave
       "cannot convert float NaN to integer", w = 1e6 um and l = 1e4 um were accepted and would
       only fail in ngspice with no model, and contact_mid = "no" drew a contacted middle node.
     - medium
     - A size must be finite and within the largest length and width that the kit's model
       bins cover, read from the kit's models_fet.spice (20.2 um and 1010 um for both
       devices), and contact_mid must be a bool. Each refusal is a ValueError that names the
       parameter, the value and the bound.
     - tests/test_rules.py, tests/test_kit.py and tests/test_stacked_pair.py, with a case at
       and just past each bound.
   * - R16
     - ``magic.build`` with a relative folder failed (issue 9). Magic ran inside the folder and
       was given the script's path relative to the project's root.
     - low
     - The folder is resolved before Magic starts.
     - tests/test_magic.py::test_relative_folder_builds.
   * - R17
     - Layouts beyond the latch-up reach were drawn (issue 12). Magic's full rules ask for every
       n diffusion within 15 um of a p-tap contact (LU.2) and every p diffusion within 15 um of
       an n-tap contact (LU.3), and the KLayout deck has no such rule. An array of three rows of
       10 um units left its middle row out of the ring's reach, and a StackedPair of w = 32 um,
       l = lc = 15 um left the diffusion between its gates out of reach, yet both were accepted
       and passed LVS.
     - high
     - An array places the ring that GuardRing.around will draw and, where a row is out of
       reach, draws tap strips of the rail's kind between rows, or between columns when the rows
       are taller than about 28.5 um. The strips are mirrored about the array's middle, so a
       common centroid keeps its centroid, and a pattern that no strip brings within reach is
       refused. A StackedPair that no tap outside it can reach is refused with a ValueError that
       names LU.2 or LU.3. At l = lc = 15 um the widest accepted is w = 28.52 um for both kinds.
       The reach is worked out for the default ring of 0.29 um only, and an array takes strips
       between rows or between columns, never both.
     - The issue's arrays (mirror_lu_n, diffpair_lu_p), two arrays with strips between columns
       (mirror_lu_wide_n, diffpair_lu_wide_p) and the widest stacks (stack_lu_n, stack_lu_p)
       passed DRC and LVS in ``signoff run signoff/primitives.toml`` on commit 1677595, which
       ended in SIGNOFF PASS. Built without their strips, or 5 nm wider with the refusal left
       out, the same cells failed LU.2 or LU.3 in Magic's full rules (MirrorArray and the
       guard-ring check, section 6, DiffPair, section 5, and StackedPair and GuardRing test
       cells, section 6). The strips cost 2.3, 0, 18.3 and 10.7 um² of the four arrays' GDS
       bounding boxes, at most 1.1 %. tests/test_latchup.py (41 tests) accepts 28.52 um and
       refuses 28.525 um for both kinds. The issue's accepted stack of w = 26 um is covered by
       that test alone.
   * - R18
     - Bad input still passed or crashed (issue 12). The 226 bad inputs of
       tests/test_bad_input.py, run against commit 485ae6d, gave 48 accepted (among them a
       GuardRing box of 5 × 5 nm and two nets on one port index) and 6 AttributeErrors from
       GuardRing.around given something other than a Cell. 85 more were refused in words that
       lacked the parameter, the value or the rule, such as "unhashable type: 'list'".
     - medium
     - The public constructors and Cell's box, path, label and use check every argument's
       type, finiteness, grid and bounds before any view is written, and refuse with a
       ValueError that names the parameter, the value and the rule. A GuardRing box must be at
       least 0.27 um inside each way (difftap.3), and an array's rail must be a plain net name
       that is none of the array's own ports. GuardRing's width and pitch and ResArray's l have
       no upper bound, and numpy integers are refused.
     - tests/test_bad_input.py, 226 bad inputs and 19 tests at the limits, all 245 passed on
       commit 1677595.
   * - R19
     - ``make`` failed on a distribution's python3 (issue 12). Debian's python3 (3.13.5 here)
       is externally managed and refuses ``pip install``, and the fault's build ran
       ``python3 -m nipstack``, which need not be the interpreter that holds the project.
     - medium
     - ``make`` makes a virtual environment in build/venv with $(PYTHON) and installs the
       project there, editable. Every target and the fault's build run ``build/venv/bin/python
       -m`` from the root. ``.ci/run`` installs python3-venv with apt-get where ensurepip is
       missing.
     - ``bash .ci/run`` on clean clones of commit 1677595 with an empty HOME passed with the
       usual PATH (python 3.11.7) and with PATH cut to the system folders (Debian python
       3.13.5), 1053 tests passed and SIGNOFF PASS in both (section 2). The apt-get step did not
       run, because this machine's python3 already has its venv package.
   * - R20
     - The figures page could name a commit its run was not made on (issue 12). doc/figures.py
       wrote HEAD at the time the page was written, so a run of an uncommitted tree, or of an
       older commit, was published under HEAD's hash.
     - low
     - doc/figures.py compares the sha256 of each input in report.json with HEAD's file and
       refuses, naming the file that differs. It also refuses a report without inputs and an
       input that git neither holds nor ignores as built. The configuration and the pending
       list, which report.json does not hash, are held to HEAD as they stand when the page is
       written. The Makefile and the rest of the tree that a fault run copies are not hashed,
       and are not held.
     - tests/test_figures.py (25 tests, all passed on commit 1677595). The primitives' run on a
       clean clone of commit 1677595 gave a page that names 1677595.

   * - R23
     - The benches took a false operating point without a word (the plan's review of commit
       a2c66b3). The mc bench solved each sample's operating point afresh from nodesets, and 3
       of the 810 fixed-seed samples (fs_rlow, 27 °C, samples 1 and 20; ss_rhigh, 27 °C, sample
       8) sat at a state with vbp near -4.7 V and every leg near 660 uA. A fresh-seed run held
       another with vr at 23.7 kV and the legs near 0.6 uA. Their mismatch figures looked
       normal, so the sigma rows took them in.
     - high
     - Every bench reaches its state from the unpowered state on a supply ramp, and the AC and
       margins operating points hold the run's state through 1 Ω pins (doc/cascode_bias.md,
       6.2). guard.py (now nipstack/bench/guard.py) checks every labelled net within -0.3 V and
       the supply + 0.3 V at every time point, vr under 1 V, each leg within 2 to 40 uA in dc,
       line and mc, the pins' current and the free vbn of a held state, and prints no figure
       from a run outside them, so signoff voids it.
     - tests/test_guard.py (73 tests): each net at -0.29 and -0.31 V and at the supply + 0.29
       and + 0.31 V, vr at 0.99 and 1.01 V, a leg at 1.99, 2.01, 39.9 and 40.1 uA, the two false
       states as seen, unequal excursions in both orders, and missing or garbled files. Two
       whole runs of ``signoff run signoff/cascode_bias.toml`` at commit b03b682 voided no run
       of the 1,080 (counted as runs whose guard.py failed), where the old mc bench gave 3 false
       samples of 810 with the same seeds on the same build. Fresh seeds (``--seed 2027``, 300
       samples at each of three points) are counted in doc/cascode_bias.md, 6.3.
   * - R24
     - A start at full supply forced by the ramp benches' .ic could not fail (the plan's review
       of commit a2c66b3). With VDD at 3.3 V from t = 0, .ic vbp = 0 turns every PMOS copy on,
       so the .ic itself is the kick: with no_startup applied, leg 0 reached 9.95 uA by 1 us.
     - high
     - The bench start_full (blocks/cascode_bias/benches/start_full.sp) and the project's row
       startup_full start at full supply from the off state forced by .ic: vbp and vbpc at
       VDD, vbn, vcas, vbr, vr and vst at 0 V. The row runs at every corner, -40 and 125 °C,
       2.97 and 3.63 V (36 points). blocks/cascode_bias/studies/no_startup.sh runs the copy with
       tests/faults/no_startup.patch (both kick devices deleted) through the same bench as its
       negative case.
     - ``signoff run signoff/cascode_bias.toml`` at commit f1fddfa: startup_full 0.097 to
       0.273 us after extraction. no_startup.sh at commit f1fddfa: settle_us 200 us at all 36
       points, every leg at 7.9 to 58.4 pA, under the 2 uA of the locked definition.
   * - R25
     - short_cascode barely fails rout, and the mechanism check was 30 times off (the plan's
       review). With the cascode shorted, leg 0's mirror devices stand at V_DS = V_OUT, and
       r_o1 at the clean leg's 0.29 V is about 30 times lower than at 2.0 V.
     - medium
     - The margins bench reads r_o1 / 4 from two copies of a leg unit at the run's vbn, at 2.0
       and at 0.8 V. A second entry, short_cascode_08, plants the same patch and fails rout_08;
       the points where the rout entry passes are listed (doc/cascode_bias.md, 7.1).
     - ``signoff run signoff/cascode_bias.toml`` at commit ec8a6e7: short_cascode fails rout at
       54 of 81 points (13.72 MΩ at least) and passes at 27 (20.93 to 23.50 MΩ, rhigh corners
       and tt, all at -40 or 27 °C); short_cascode_08 fails rout_08 at all 81 (4.33 to 10.93
       MΩ). Against r_o1 / 4 of the margins run at ec8a6e7, the extracted figures lie 0.1 to 1.0
       % over at 2.0 V and 0.8 to 1.6 % over at 0.8 V, point by point.
   * - R26
     - Magic's LEF is smaller than the GDS (the plan's review of commit a2c66b3). `lef write`
       gave SIZE 194.805 BY 43.375 from ORIGIN 0 0, while the GDS box ran from (-0.275,
       -0.275), since hvi grows past the rings on GDS output; a neighbour abutted to the LEF
       would sit 0.275 um inside the block's hvi.
     - medium
     - nipstack.magic.write_lef sets the top cell's FIXED_BBOX to the extent of the GDS just
       written (read with the klayout module) before `lef write -pinonly`, and refuses a LEF
       whose box differs from it by more than 5 nm. The LEF is committed under lef/ and held
       equal to the built one by signoff's rebuilt check.
     - tests/test_lef.py (24 tests): OpenROAD reads the kit's technology LEF and the block's;
       the built LEF agrees with the GDS, and copies short of the GDS box by 10 nm, of Magic's
       own box, missing, cut or garbled, or with a pin swapped, missing, added, off its net or
       off its layer fail. ``signoff run signoff/cascode_bias.toml`` at commit 1383c48: lef
       and rebuilt pass, SIZE 113.470 BY 57.995.
   * - R27
     - The faults were to be patched against code that the next two steps rewrote (the plan's
       review): a patch that no longer applies is a crash, and a crash is no catch.
     - medium
     - The faults came after the cascoded core and the second floorplan (issue 21), each patch
       made against that code; no_startup.patch was made again for the new core row.
       vcas_copy_width is cut to 0.8 um, the widest of the copy_width study that brings rout_08
       under 10 MΩ at its lowest point.
     - ``signoff run signoff/cascode_bias.toml`` at commit ec8a6e7: all six faults caught
       (faults 6 of 6), SIGNOFF PASS; every patch applies to that commit.
   * - R28
     - Two builds of one commit gave two GDS hashes (the plan's review), since Magic writes the
       time into the GDS header; a datasheet's check of its run's commit could not rest on the
       GDS.
     - medium
     - The GDS is written with `gds datestamp 0` under TZ=UTC, and nipstack.magic rewrites the
       modification dates, which Magic 8.3 takes from the clock whatever the stamp, to the same
       stamp; a GDS whose dates are not the stamp, or which is cut, is refused.
       doc/cascode_bias_datasheet.py refuses a working tree whose inputs differ from HEAD,
       compares every committed input's hash with the named commit, and rebuilds that commit in
       a temporary worktree to compare the GDS, netlist and LEF hashes (issue 23).
     - tests/test_reproducible.py (5 tests): the block built twice gives one GDS hash and one
       LEF hash, in any time zone; a GDS without the stamp and a cut GDS are refused. Two clean
       clones of commit 064184f built the GDS de9b76a1... tests/test_datasheet.py (18 tests): a
       missing or garbled report, a row missing, an input hash of another commit, an input edited
       in the tree and a GDS hash that differs from the rebuild fail.
   * - R29
     - Bad inputs still accepted (issue 18). A common-centroid MirrorArray took its reference
       2.5 columns off the centre, since only the legs' digits were checked, and nothing
       bounded ResArray's l (100 mm), a GuardRing's box (100 mm square, 4.6 M lines of Tcl),
       its width, its contact pitch (1e5 um left one contact a side) or a pattern's length
       (20,000 units).
     - medium
     - The reference must stand as near the centre as its unit count allows (exactly on it but
       for half a row or column where the count cannot reach it). A ring's box side is at most
       2,000 um, twice the widest device the kit's models bin, its width at most 2 um, and its
       licon pitch at most 1.66 um, so that no stretch of the ring runs over the 2 um without
       licon that the ring check allows, far inside LU.2's 15 um. ResArray's l is at most
       500 um (the kit's res_xhigh_po models set no lmax) and a pattern holds at most 1,000
       units. Each refusal names the parameter, the value and the bound or rule.
     - tests/test_bounds.py (42 tests), each bound just inside and just past, the review's
       cases, and the ring check run on rings at the pitch bound (1.66 um passes, 1.68 um
       fails); the Tcl of every test cell and of the block was byte-identical before and after
       (compared for all 52 cells).
   * - R30
     - The cascoded PMOS mirror's kick let the power-up ramp land on a false state (issue 19,
       seen while the circuit was drawn). With vbpc kicked by a 0.42/4 um device and ngspice's
       default trtol of 7, about 15 of about 2,000 schematic ramp runs over the corners were
       refused by the guard: vbr rose 1 V over the supply within the ramp, and vr then went to
       about 20 kV, the resistor's false branch. The counts are of the guard's refusals in
       exploration runs of the project's benches on uncommitted netlists.
     - high
     - trtol = 1 in [spice] of signoff/cascode_bias.toml, so that each step follows the
       truncation error more closely, and the cascodes' kick made weak (R31).
       (doc/cascode_bias.md, 6.4)
     - ``signoff run signoff/cascode_bias.toml`` at commit f1fddfa: no run of the 1,116 of the
       block's rows refused by the guard (SIGNOFF OPEN, the spec check 12 of 12).
   * - R31
     - The cascodes' kick coupled the start-up node over the supply (issue 19). In start_full,
       with the cascodes' kick at 0.42/4 um, vcas rose to 1.7 V within 50 ns and vst stood
       0.3 V over the supply at fs_rlow, -40 °C, 3.63 V, through the gate-drain capacitance of
       the sense and pull-up devices, whose gates are on vbn; the guard refused the run.
     - medium
     - The cascodes' kick is 0.42/10 um, weaker than the mirror's 0.42/4 um
       (blocks/cascode_bias/design.py, KICK_CASCODE).
     - ``signoff run signoff/cascode_bias.toml`` at commit f1fddfa: startup_full met at all 36
       points with every net within the guard's bounds.
   * - R32
     - A kick on vbp alone does not start the cascoded mirror (issue 19). With vbpc at VDD every
       PMOS cascode stays off whatever vbp does, so the core keeps a zero-current state that
       the mirror's kick cannot leave: the legs stayed under 2 uA and settle_us came out 200 us
       in the schematic exploration runs with no cascodes' kick.
     - high
     - A second kick device (Xkickc) on vbpc, gated by vst as the first is.
       tests/faults/no_startup.patch deletes both, so the fault's copy cannot start through
       either.
     - ``signoff run signoff/cascode_bias.toml`` at commit f1fddfa: startup_1us, startup_1ms
       and startup_full met at every point; no_startup.sh at commit f1fddfa fails every point
       of start_full (R24).
   * - R33
     - The start-up's small devices had no room for their risers under the core's row (issue
       20). Every pin needs a metal-3 column of its own, 0.7 um clear of the others, and the
       row's 21 pins left five single slots between them, against the nine pins of the sense
       and kick devices; the layout code raised "no place under the core's row".
     - low
     - The small devices stand stacked in a column at the row's right (kick over the cascodes'
       kick, the sense device over both), each moved right in 50 nm steps until its pins clear
       every other riser. The core region is 40.0 um wide against 48.3 um in one row.
     - ``signoff run signoff/cascode_bias.toml`` at commit 1383c48: DRC and LVS pass, every
       row holds after extraction.
   * - R34
     - Two rows of regions on one channel let risers from both sides meet (issue 20). A riser
       that falls from the upper row and one that rises from the lower row closer than the
       metal-3 pitch overlap on metal 3 unless the upper one's track lies above the lower one's;
       the first router refused every riser above its track, so it could not serve two rows.
     - high
     - nipstack.route.channel takes risers from both sides and refuses a riser inside the
       channel, two risers of one side closer than the pitch, and a close pair across whose
       upper track is not above the lower; order_tracks orders the tracks from the close pairs
       and refuses a cycle or a net that meets itself. The block moves its upper row right
       until an order exists. The tracks stand 0.65 um apart so that such a pair's via2 pads on
       adjacent tracks keep met3.2's 0.3 um.
     - tests/test_cascode_bias.py: a riser 5 nm inside the channel and 5 nm outside it, a falling
       riser's metal 3, a close pair at M3_PITCH - 5 nm with the tracks in both orders and at
       M3_PITCH, the preferred order kept and bent, a cycle, one net from both sides, an
       unknown net; the staircase's exits. DRC of the block passes in the run at commit
       1383c48.
   * - R35
     - The project's LEF check failed the block's correct LEF (issue 20). The outputs are drawn
       wholly inside the legs' mirrored subcell, and the check, which traced the GDS with its
       hierarchy through KLayout's net tracer, read each OUT pin as off its net. Traced flat,
       the same GDS and LEF pass; why the hierarchical trace missed was not studied.
     - medium
     - nipstack.checks.lef traces a flattened copy of the GDS.
     - tests/test_lef.py::test_block_lef_agrees_with_its_gds on the block at commit 1383c48,
       whose OUT pins lie in the turned subcell.
   * - R36
     - A held solve of the dc bench landed on a false state, on the clean block as well (issue
       21). The pins do not make the solve unique on the extracted netlist: at sf_rhigh, 125 °C,
       3.63 V of the fault short_cascode, ngspice's default solve put the resistor's body at 53 V,
       on its false branch, with the pins carrying up to 70 mA; with gmin stepping from the
       start, the clean block's held solve at sf_rlow, 27 °C, 3.3 V did the same (74 mA), in the
       run of commit 401480d. The guard refused both, so the rows errored.
     - high
     - The dc and margins benches check each held solve in the deck by the guard's bounds and
       solve it once more by gmin stepping where it fails; the AC that follows runs under the
       same options (doc/cascode_bias.md, 6.2).
     - The fault's point, run by ``signoff sim`` on the fault's copy: the retry holds the state,
       and the AC's device currents equal the checked solve's to six digits (keepopinfo, a run
       outside the project's benches). ``signoff run signoff/cascode_bias.toml`` at commit ec8a6e7: no run refused,
       SIGNOFF PASS.
   * - R37
     - A power-up ramp still jumped onto the resistor's false branch, once, and CI went red at
       random (issue 22). CI on two cores at commit 064184f refused ramp_1ms at tt, 27 °C,
       2.97 V: at 0.34 ms, with the supply at 1.01 V, vbr, vbp, vcas and vst stood over 2 V and
       vr went to 23.6 kV. The same deck run outside signoff, on one and on two threads, and the
       runs of that commit on eight and six cores, did not jump.
     - high
     - Every bench's transient is checked in the deck by the guard's bounds, and a run that
       leaves them is run again with a step ten times shorter; guard.py judges the run that
       stands (doc/cascode_bias.md, 6.4).
     - CI on a clean clone at commit 0f984d2, eight cores: green (822 s). The same point of
       ramp_1ms jumped again there; the deck ran it a second time with the shorter step, which
       stayed within the rails (vr 54 mV at most) and settled at 0 us. The retry path, forced in
       a copy of the dc bench's deck at tt, 27 °C, 3.3 V (its threshold on vr made negative),
       ran both transients and gave R_out 411.14 MΩ against 411.13 MΩ without it.
   * - P29
     - A PMOS input pair with a cascoded PMOS tail has no headroom with its inputs at VDD / 2
       (the plan's review of the next release, R29). At 2.97 V, -40 °C and sf, one input
       device's V_SG is 1.31 V (40/1) or 1.23 V (200/1) at 12.5 uA with the body on its source,
       which leaves the tail 0.14 to 0.35 V against the 0.39 V that two devices with 100 mV
       margins need.
     - high
     - The inputs' common mode is 1.2 V in every row of folded_cascode_ota, the slew step runs
       between 0.6 and 1.4 V, and the tail is a single long PMOS device, the pair in its own
       nwell with the body on its common source (locked table and the plan, section 11.3).
     - Not run yet: the OTA's saturation-margin check at the 81 points, step 17 of the order of
       work (issue 30).
   * - P30
     - CI had no room for the chain (the plan's review of the next release, R30). The present
       content took 2,124 s on two cores at commit abd2824, and the three blocks and the chain
       need about 38 minutes more against CI's 60.
     - medium
     - The mc bench takes its sample at an operating point that the guard's bounds accept and
       falls back to the supply ramp only where they refuse it (3 of 810 samples); the dc bench
       reads compliance on one ramp of all four legs and R_out at 0.8 V in one held state; the
       200 us start-up benches bound their step at 1 us and ramp_1ms at 5 us, where the
       truncation error already holds the steps short through every start (doc/cascode_bias.md,
       sections 3.4 and 6.2). Every figure moved within its noise (largest: compliance 0.0045
       points, sigma 0.0002 points).
     - CI on clean clones held to two cores (section 2): 1,275 s at f8cf4bf and 1,298 s at
       5412267 against 2,124 s at abd2824; the 1,200 s asked is not shown, since the same runs
       of one ngspice deck took 0.52 s at the start of the session and 0.57 to 1.16 s during the
       last measurement (section 2).
   * - P31
     - The chain does not hold the amplifiers' g_m constant (the plan's review of the next
       release, R31). At ff_rhigh and sf_rhigh, -40 °C the chain gives 6.5 uA where the OTA was
       characterised at 10 uA, so an OTA that meets 10 MHz there gives 6.5 to 8.1 MHz.
     - medium
     - The OTA is sized for a GBW of at least 15.4 MHz at its worst standalone point (the plan,
       section 11.3); the chain's table is set from the generator's own current.
     - Not run yet: the OTA's ac bench at its 81 points, step 17 of the order of work (issue 30).
   * - P32
     - The cascode stage's supply lands on its limit (the plan's review of the next release,
       R32). A 20 uA load and three bias branches at 1:1 copies of IBIAS give 50.0 uA against a
       limit of 50.
     - medium
     - The bias branches run at a quarter of IBIAS, about 27.5 uA in all (the plan, section
       11.2).
     - ``signoff sim signoff/cascode_cs_stage.toml ac swing --schematic -j 3`` on commit
       8f6f607 (the block of d5af23a): the supply row at its 81 points on the schematic, worst
       27.76 uA at ff, 125 °C, 3.63 V against 50 (doc/cascode_cs_stage.md, section 3).
   * - P33
     - A swing taken within 6 dB of the gain's peak cannot reach 1.8 V (the plan's review of the
       next release, R33). With ideal wide-swing cascode gates at ff, 125 °C, 2.97 V, a cascode
       stage stays within 6 dB of its peak over 0.40 V of output and at or above 40 dB over
       1.95 V, and its gain falls fastest at that corner.
     - high
     - The swing row is the width of OUT where the small-signal gain stays at or above 40 dB,
       still at least 1.8 V, and the hot fast corner is the gain row's hardest point; the
       stage's cascodes and load are 4 um long.
     - ``signoff sim signoff/cascode_cs_stage.toml ac swing --schematic -j 3`` on commit
       8f6f607: the swing row at its 81 points, worst 1.997 V at ss, 125 °C, 2.97 V, and the
       gain's worst 87.08 dB at ff, 125 °C, 2.97 V (doc/cascode_cs_stage.md, sections 3 and 5).
   * - R38
     - The guard refused a physical state when the supply collapsed (probe of commit a3d8bc0,
       issue 26). With the supply cut to 0 V for 5 us, every leg came back exactly and vr stayed
       under 0.08 V, but vbn, vcas and vbr held 0.43 to 0.85 V of charge over the supply of 0 V,
       past the bound of the instant's supply + 0.3 V, so all three probe runs were refused.
     - medium
     - The upper bound is the highest supply of the run up to each point + 0.3 V; the lower
       bound, the vr bound and the legs' bounds stay (guard.py, since moved to nipstack/bench/).
     - tests/test_guard.py: a power cut at each supply passes, a net 0.299 V over the run's
       highest supply passes and 0.301 V fails, a rising supply keeps its own bound, and the
       false resistor state after a cut and the false states of R23 fail. The 36 runs of
       recover in ``signoff run signoff/cascode_bias.toml`` on the tree of 402258d pass the
       guard with vbn up to 0.80 V over a supply of 0 V.
   * - R39
     - No row held the block's recovery from a brown-out or a power cut (issue 26). A chip's
       supply dips and returns, and a bias generator that stays dead or returns slowly starves
       every block it feeds; no bench ran a second start after the block had run.
     - medium
     - The project's row recover: the supply dips to 1.0 V for 20 us and later is cut to 0 V
       for 5 us (1 us edges), and every leg must be back at 90 % of its final current within
       50 us of each return, at the 36 points of startup_full (doc/cascode_bias.md, 3.8).
     - ``signoff run signoff/cascode_bias.toml`` on the tree of 402258d: 0 to 1.49 us (sf_rhigh,
       -40 °C, 2.97 V); tests/test_recover.py (20 tests) holds recover.py's reading.
   * - R40
     - Documents said the mc nodesets avoid false states; line was read on a rising supply
       (issue 37).
     - medium
     - Advice narrowed; the line bench holds each supply.
     - ``signoff sim signoff/cascode_bias.toml line`` on 6be0886's tree: 0.0316 %/V.

2. CI time
----------

The wall time of CI on a clean clone is given below for each machine.

.. list-table::
   :header-rows: 1
   :widths: 46 12 24 18

   * - Run
     - Machine
     - Wall time of ``bash .ci/run``
     - Of which ``make check``
   * - Clean clone at commit a88eef8 (issue 2), empty HOME, 2026-12-25
     - 8 cores
     - 20 s
     - 14 s
   * - The same, held to two cores with ``taskset -c 0,1``
     - 2 cores
     - 26 s
     - 21 s
   * - Clean clone at commit 047bdf2 (issue 9), empty HOME, 2026-12-25
     - 8 cores
     - 38 s
     - 37 s
   * - The same, held to two cores with ``taskset -c 0,1``
     - 2 cores
     - 45 s
     - 45 s
   * - Clean clone at commit 271879d (issue 3), empty HOME, 2026-12-25
     - 8 cores
     - 61 s
     - 61 s
   * - The same, held to two cores with ``taskset -c 0,1``
     - 2 cores
     - 75 s
     - 75 s
   * - Clean clone at commit 3729992 (issue 4), empty HOME, 2026-12-25
     - 8 cores
     - 68 s
     - 67 s
   * - The same, held to two cores with ``taskset -c 0,1``
     - 2 cores
     - 80 s
     - 79 s
   * - Clean clone at commit a87c600 (issue 5), empty HOME, 2026-12-25
     - 8 cores
     - 74 s
     - 74 s
   * - The same, held to two cores with ``taskset -c 0,1``
     - 2 cores
     - 99 s
     - 99 s
   * - Clean clone at commit d37912f (issues 9, 3, 4, 5 with res_pair and the ring check in
       ``make check``), empty HOME, 2026-12-25
     - 8 cores
     - 87 s
     - 87 s
   * - The same, held to two cores with ``taskset -c 0,1``
     - 2 cores
     - 118 s
     - 118 s
   * - Clean clone at commit 1677595 (issue 12), empty HOME, python3 3.11.7 of the usual PATH,
       2026-12-25, the machine shared with other runs (load average 8 to 11)
     - 8 cores
     - 128 s
     - 128 s
   * - The same with PATH cut to the system folders, Debian python3 3.13.5
     - 8 cores
     - 132 s
     - 132 s
   * - Clean clone at commit 2c81c8e (issues 13 to 15: the block's schematic, layout and every
       row after extraction in ``make check``), empty HOME, 2026-12-25
     - 8 cores
     - 225 s, of which 100 s in the block's spec check
     - 225 s
   * - Clean clone at commit c26a550, held to two cores with ``taskset -c 0,1``
     - 2 cores
     - 501 s, of which 341 s in the block's spec check
     - 500 s
   * - Clean clone at commit 4167cf4, empty HOME, usual PATH (python3 3.11.7)
     - 8 cores
     - 220 s
     - 220 s
   * - The same with PATH cut to the system folders, Debian python3 3.13.5
     - 8 cores
     - 221 s
     - 221 s
   * - Clean clone at commit abd2824 (issues 18 to 21: cascoded core, second floorplan, six
       faults), empty HOME, held to two cores with ``taskset -c 0,1``
     - 2 cores
     - 2,124 s (35.4 min), of which 1,274 s in the block's spec check and 635 s in its faults
     - 2,124 s
   * - Clean clone at commit 064184f (issue 22 and the hand engine: symbol, Verilog-A model and
       their tests), empty HOME
     - 8 cores
     - 889 s (14.8 min), of which 323 s in the block's spec check and 327 s in its faults
     - 889 s
   * - The same, held to two cores with ``taskset -c 0,1``
     - 2 cores
     - 2,036 s (33.9 min), red: one ramp_1ms run refused by the guard (R37)
     - 2,036 s
   * - Clean clone at commit 36cd541 (the datasheet), empty HOME, held to six cores with
       ``taskset -c 2-7``
     - 6 cores
     - 919 s (15.3 min)
     - 919 s
   * - Clean clone at commit f8cf4bf (issue 26: mc from an operating point, one compliance ramp,
       shorter start-up steps, the recover row), empty HOME, held to two cores
     - 2 cores
     - 1,275 s (21.3 min), of which 612 s in the block's spec check and 398 s in its faults
     - 1,275 s
   * - Clean clone at commit 2b3ca22 (make check builds once, the ring faults without a rebuild,
       dc's held solves from nodesets), held to two cores, helpers' runs on the other cores
     - 2 cores
     - 1,293 s, of which 664 s in the spec check and 362 s in the faults
     - 1,293 s
   * - Clean clone at commit 5412267 (the knee bench from nodesets), held to two cores, the
       reference mc run taking 0.57 to 1.16 s against 0.52 s earlier
     - 2 cores
     - 1,298 s (21.6 min), of which 620 s in the spec check, 397 s in the faults, 131 s in
       pytest
     - 1,298 s
   * - Clean clone at commit ff0ec85 (issue 27: cascode_cs_stage's schematic rows in ``make
       check``), held to two cores, the reference mc run taking 0.57 to 1.04 s
     - 2 cores
     - 1,444 s (24.1 min), of which cascode_bias's spec 678 s and faults 402 s, cascode_cs_stage's
       spec 143 s (162 runs on the schematic), pytest 102 s
     - 1,444 s

The plan (nipstack: architecture, section 8) budgets about 300 core-seconds for the primitives'
phase, which holds the DRC, LVS, extraction and benches of every primitive in 100 runs at most.
With all five primitives, 26 test cells, 97 ngspice runs and one fault, that phase's spec check
took 54 s on two cores in the run of commit c26a550. The plan budgets about 2,100 core-seconds
for the block's spec phase (1,080 runs); on the extracted netlist its 1,080 runs took 341 s on
two cores, about 680 core-seconds, since the benches load the kit through signoff's own header
and solve with KLU. The block's faults are not built yet and the plan budgets about 700
core-seconds for them. CI took 8.4 minutes on two cores against its limit of 60, and the plan's
table puts the whole, faults included, at about 33 minutes.

At commit abd2824 the block's spec phase holds 1,116 runs, each from a supply ramp (issue 18),
on a cascoded core and a second floorplan whose extraction holds 3,459 wiring resistors, and it
took 1,274 s on two cores. The six faults took 635 s more, since each spec fault runs its row at
81 points in one thread. CI took 35.4 minutes on two cores, against the 60 allowed. A whole
``signoff run signoff/cascode_bias.toml`` at commit ec8a6e7 took 676 s on eight cores (60.5
core-minutes).
At commit 5412267 (issue 26) the block's spec phase holds 1,152 runs and took 620 s on two
cores, of which mc 369 s (810 runs from an operating point, 0.91 core-seconds each), dc 75 s,
ramp_1ms 75 s, ramp_1us 59 s, recover 41 s, start_full 27 s and line 21 s, counted from the run
folders' times. The six faults took 397 s, the primitives' whole run about 160 s, and pytest
131 s. Against the 2,124 s of abd2824 the spec phase is 654 s shorter and the faults 238 s; the
1,200 s that issue 26 asks is missed by 98 s in this measurement. The machine's speed moved
during the session: one reference run of the mc deck, timed every two minutes on a core of its
own during the last measurement, took 0.57 to 1.16 s, against 0.52 s on the same machine two
hours earlier, so the three two-core measurements of this issue (1,275, 1,293 and 1,298 s at
f8cf4bf, 2b3ca22 and 5412267, with less work at each) moved with the machine more than with the
project. cascode_cs_stage's two benches on the schematic took 143 s of the run of ff0ec85 on two
cores, against the 6 minutes that the plan (section 8.1) gives the stage with its faults; its
extracted runs and faults are not built yet. A row is added to the table at each issue.

3. Compliance with a V_CAS set too high (R13)
---------------------------------------------

3.1 Case
~~~~~~~~

A V_CAS copy device cut narrow raises V_CAS. At OUT = 0.8 V the cascode then works in triode,
but the mirror device under it keeps about 0.8 V across it and stays in saturation, so the
leg's current moves only by the mirror device's own r_o between 0.8 and 2.0 V. With long mirror
devices that is far under the 2 % of the compliance row. The fault passes, its pending row can
never be cleared, and a real V_CAS error of this kind is unseen. The plan (nipstack:
architecture, section 6.4) had aimed vcas_copy_width at the locked compliance row.

3.2 Run
~~~~~~~

One n unit of the legs (stack_n, with a 10/6.5 um mirror device under a 10/1 um cascode) was
simulated on its schematic at ss_rlow, 125 °C, where the plan's current per unit is highest
(18 uA a leg, 4.5 uA a unit). A reference unit at OUT = 2.0 V sets the shared mirror gate by a
servo. The unit under test has its cascode gate raised by dV_CAS over the nominal, which is
0.4 V above the mirror gate, and its drain is swept from 0.8 to 2.0 V. The bench is
``blocks/primitives/benches/vcas_high_n.sp``, and the command below was run on commit 073215e,
2026-12-25.

::

   signoff sim signoff/primitives.toml vcas_high_n --schematic --corner ss_rlow --at temp=125 --at iunit=4.5e-6

The figures of the sweep are given below for each rise of the cascode gate.

==========  ===========  ===========  ==============  ================  ===================
dV_CAS (V)  I at 2.0 V   V(M) at      V(M) at 0.8 V   compliance (%)    R_out at 0.8 V,
            (uA)         2.0 V (V)    (V)             (limit 2)         one unit (MΩ)
==========  ===========  ===========  ==============  ================  ===================
0           4.500        0.443        0.439           0.050             190
0.2         4.542        0.595        0.588           0.026             165
0.4         4.559        0.749        0.719           0.055             29.0
0.6         4.569        0.904        0.772           0.178             15.6
0.8         4.576        1.062        0.785           0.311             14.4
1.0         4.581        1.221        0.790           0.422             14.3
==========  ===========  ===========  ==============  ================  ===================

A leg is four such units in parallel, so its R_out at 0.8 V is a quarter of the last column. It
is 47 MΩ with V_CAS right, 7.3 MΩ with V_CAS 0.4 V high and 3.6 MΩ with it 1.0 V high.

3.3 Reading
~~~~~~~~~~~

The compliance figure stays under 0.5 % even with V_CAS 1.0 V too high, four times inside its
2 % limit, so the case holds. The mirror device's own r_o, (1.22 - 0.79) V over 0.42 % of
4.5 uA, is about 23 MΩ a unit. R_out at 0.8 V falls by a factor of 6.5 as soon as V_CAS is
0.4 V high. A row of at least 20 MΩ a leg at 0.8 V therefore catches the fault there with a
factor of 2.7 to spare, while the right V_CAS passes it by a factor of 2.3. These margins are
from one unit's schematic, and the block's own margin is to be measured on its extracted
netlist. At 2.5 uA a unit (the typical current) the same sweep gave compliance of 0.02 to
0.36 % and R_out at 0.8 V of 547 MΩ with V_CAS right, down to 30 MΩ a unit.
