# cascode_bias: cascode bias generator

cascode_bias sinks four matched currents of 10 uA from a 3.3 V supply, each through a cascode,
so that every leg keeps a high output resistance down to 0.8 V. A beta multiplier on
res_xhigh_po sets the current, a self-cascode replica sets the cascode gate voltage V_CAS, and
a start-up circuit lifts the reference out of its zero-current state. Every device is a
thick-oxide g5v0d10v5 transistor or a res_xhigh_po resistor drawn by nipstack's primitives, and
the netlist and the layout come from the same parts in `blocks/cascode_bias/design.py`. The
limits are those of the locked table, `signoff/cascode_bias.limits.toml`, and the project's own
row rout_08 of `signoff/cascode_bias.toml`.

## 1. Ports

The subcircuit's ports are listed below in their order.

| port | direction | function |
|---|---|---|
| VDD | supply | 2.97 to 3.63 V |
| VSS | ground | substrate and every p ring |
| OUT0 to OUT3 | sink | 10 uA each at 0.8 to 2.4 V, cascode drains |

The inner nets below are labelled in the top cell, so that benches probe them and the ramp
benches' `.ic` reaches them on the extracted netlist.

| net | function |
|---|---|
| vbn | gate of every leg's mirror device, drain of the reference stack |
| vcas | gate of every cascode, drain of the replica |
| vbp | gate of the PMOS mirror, drain of MN2 |
| vbr | gate and drain of MN1 |
| vr | source of MN2, top of R |
| vst | start-up node, gate of the kick device |

## 2. Circuit

The beta multiplier holds MN1 and MN2, K = 4 copies of MN1 with R in their common source, and a
PMOS mirror whose diode MP2 carries MN2's current. The PMOS mirror also feeds the core's MN1
(MP1), the reference stack (MP3) and the replica (MP4), each with two units of one common-centroid
array. The reference stack is one unit of the legs' array, wired wide-swing: its mirror gate is
on its cascode's drain, so its mirror device sees the same V_DS as every leg's. Each leg holds
four units in parallel, and the sixteen leg units and the reference stand in one 2-D
common-centroid array with dummies at both ends (pattern `D 0123 R 3210 D / D 3210 D 0123 D`).

The replica is a StackedPair of its own with both gates and its drain on vcas. Its lower device,
the copy, works in triode, and its upper device is diode-connected, so that V_CAS = V_DS,copy +
V_GS2,replica. A leg's cascode stands at the same V_CAS, so a leg's mirror device sees
V_DS1 = V_DS,copy + V_GS2,replica - V_GS2,leg. The copy's width sets this V_DS.

The start-up is a CMOS inverter of vbn, a weak p stack (0.42/20 under 0.42/20 um, both gates on
vbn) over the sense device, whose output vst drives the kick device. While the reference is
off, vbn is at 0 V, vst follows VDD and the kick device pulls vbp down, which turns the PMOS
mirror on. Once the legs' mirror runs, the sense device holds vst at a few mV and the kick device
is off; only the p stack's current remains.

The sizes and the operating point of each device at tt, 27 °C, 3.3 V, legs at 2.0 V, are given
below (schematic; an operating point of `build/cascode_bias/cascode_bias.spice` run by hand
with the kit's models, outside the project's benches; the netlist then differed from commit
5550105 only in the kick device, 1/1.2 um, which is off at this point).

| part | primitive | W/L (um) | units | I_D (uA) | V_DS (V) | V_DSAT (V) | g_m/I_D (1/V) | region |
|---|---|---|---|---|---|---|---|---|
| leg mirror device | StackedPair n | 13.2/5.3 | 4 a leg | 2.48 | 0.293 | 0.128 | 11.8 | saturated, moderate inversion |
| leg cascode | same | 13.2/1 | 4 a leg | 2.48 | 1.707 | 0.068 | 18.9 | saturated, weak inversion |
| reference stack | same | 13.2/5.3, 13.2/1 | 1 | 2.48 | 0.291, 0.624 | 0.128, 0.069 | 11.8 | as a leg's |
| replica copy | StackedPair n | 2.2/5.3 | 1 | 2.47 | 0.204 | 0.319 | 3.6 | triode |
| replica cascode | same | 2.2/1 | 1 | 2.47 | 1.000 | 0.121 | 12.5 | saturated (diode) |
| MP1 to MP4 | MirrorArray of Device p | 4/8 | 2 each | 1.24 a unit | 1.39 to 2.47 | 0.325 | 4.9 | saturated, strong inversion |
| MN1 | Device n | 16/2 | 1 | 2.49 | 0.833 | 0.075 | 16.5 | saturated (diode), moderate inversion |
| MN2 | Device n | 16/2 | 4 | 0.61 each | 1.859 | 0.050 | 18.8 | saturated, weak inversion |
| R | ResArray, res_xhigh_po | 0.35 x 3.1 | 1, dummy each side | | | | | 22.65 kΩ |
| p stack (pull-up) | StackedPair p | 0.42/20, 0.42/20 | 1 | 0.32 | 0.35, 2.94 | | | triode under saturated |
| sense | Device n | 5/1.2 | 1 | 0.32 | 0.006 | | | triode |
| kick | Device n | 0.42/4 | 1 | 0 | 1.915 | | | off |

## 3. Sizing

Each figure below names its run. "margins" is the study bench
`blocks/cascode_bias/benches/margins.sp`, run as `signoff sim signoff/cascode_bias.toml margins
--schematic --at temp=-40,27,125 --at vdd=2.97,3.3,3.63` (81 points) at commit 5550105.

### 3.1 Reference current

The leg current is four units of the reference stack's current, so I_ref = 2.5 uA. The core runs
MN1 at W/L = 8 and 2.5 uA, in moderate inversion. Near weak inversion the current follows
n U_T ln K / R and rises with temperature only as U_T / R does, while in strong inversion it
follows 1 / (K' R²), and K' and R both fall as the temperature rises. An exploration run outside
the project's benches (not committed) of a core in strong inversion, MN1 2/8 um with R 12 um
long, spread the leg current by 4.3 times over the corners and temperatures at 3.3 V, against
2.4 times for this design.

The square law of Cascode circuits gives I_ref = 2 (1 - 1/√K)² / (K' (W/L)₁ R²). At tt, 27 °C,
3.3 V the margins bench reads K' = 72.0 uA/V² (the slope of √I_D of a 16/2 nfet between V_GS =
1.8 and 2.2 V), R = 22.65 kΩ (V_R over MN2's current) and W/L = 8:
2 × 0.25 / (72.0e-6 × 8 × 22.65e3²) = 1.69 uA. The weak-inversion form n U_T ln K / R, with n =
2.35 from MN1's own g_m/I_D, gives 3.71 uA. The simulation gives 2.49 uA, between the two (0.68
and 1.49 times it), as a core in moderate inversion must. Over the 81 points the ratios stay
within 0.53 to 0.93 and 1.42 to 1.58.

### 3.2 V_CAS and the saturation margins (R2, R21)

The replica sets V_DS1 = V_DS,copy + V_GS2,replica - V_GS2,leg. At tt, 27 °C, 3.3 V:
0.204 + 1.000 - 0.911 = 0.293 V, and the simulation reads 0.293 V. The copy's width, 2.2 um,
was chosen from an exploration run outside the project's benches (not committed) over the nine
corners at -40 and 125 °C: 2.5 um left 96 mV of
mirror margin at fs_rhigh, -40 °C, 2.97 V, and 2.0 um left 212 mV of cascode margin at 0.8 V at
sf_rlow, 125 °C, 3.63 V, against 237 mV for 2.2 um.

The margins V_DS - V_DSAT over the 81 points are given below (margins run).

| margin | least | where | at least |
|---|---|---|---|
| leg mirror device, OUT at 2.0 V | 110.2 mV | fs_rhigh, -40 °C, 2.97 V | 100 mV |
| leg mirror device, OUT at 0.8 V | 108.2 mV | fs_rhigh, -40 °C, 2.97 V | 100 mV |
| leg cascode, OUT at 2.0 V | 1.441 V | sf_rlow, 125 °C, 3.63 V | 100 mV |
| leg cascode, OUT at 0.8 V | 243.0 mV | sf_rlow, 125 °C, 3.63 V | 100 mV |

V_CAS against analysis.vcas_min(V_th2, V_ov1, V_ov2) = V_th2 + V_ov1 + V_ov2: at tt, 27 °C, 3.3 V,
0.923 + 0.118 - 0.012 = 1.029 V, against V_CAS = 1.204 V, 175 mV above the bound. Over the 81
points V_CAS stands 125 to 257 mV above it. The issue asked for at most 200 mV above, and the 27
points at 125 °C stand 219 to 257 mV above. The mirror margin grows with the current from 110 mV
cold to 258 mV hot, and no copy width or cascode length in that exploration (ten sizes) brought the
spread under 128 mV while keeping 100 mV cold. This is listed as `nipstack:miss:vcas_bound_hot`.

### 3.3 Output resistance (rout, rout_08, R12)

R_out of a leg is four units in parallel, each g_m2 r_o2 r_o1 with the cascode's body effect,
(g_m2 + g_mb2) r_o2 r_o1 (Cascode circuits, section 2.2). At tt, 27 °C, 3.3 V the margins bench
gives 403.5 MΩ from the devices' own g_m, g_mb and g_ds, against 404.7 MΩ by AC (-0.3 %); without
the body effect the formula gives 301.0 MΩ. Over the 81 points the hand value with the body
effect lies 0.1 to 0.6 % under the AC value. The rows ask 20 MΩ at 2.0 V and at 0.8 V.

### 3.4 Compliance

With the mirror device held at its V_DS by the cascode, a leg's current moves with V_OUT only
through R_out: 1.2 V over 279 MΩ is 4.3 nA, 0.04 % of 10 uA, against the row's 2 %. The dc bench
ramps each leg from 0.8 to 2.0 V in 1 ms and reads the largest deviation from the end value;
a 1 pF output draws 1.2 nA at that rate, 0.01 % of a leg. At tt, 27 °C, 3.3 V the schematic
gives 0.043 % by the ramp (schematic run of section 7) against 0.041 % by a DC sweep in 10 mV
steps (the dc bench as it stood at commit 5f23d2d), and 1.2 V / 404.7 MΩ / 9.94 uA = 0.030 % by
hand from R_out at 2.0 V alone, which falls to 154 MΩ at 0.8 V; the ramp reads 0.002 % high,
the output's charging current.

### 3.5 Mismatch (R3)

σ(100 (I_k - I_0) / I_0) = √2 (g_m/I_D) A_VT / √(W L) of one leg, A_VT = 8.2 mV·um, W L = 4 ×
13.2 × 5.3 = 279.8 um². The largest g_m/I_D of the 81 points is 16.86 /V at sf_rhigh, -40 °C,
2.97 V, which gives √2 × 16.86 × 8.2 mV·um / 16.73 um = 1.169 %. The gate area that the R3 rule
asks there is (√2 × 16.86 × 8.2 / 1.2)² = 265.4 um², under the 279.8 um² drawn and over the
250 um² floor. The Monte Carlo rows are in section 4.

### 3.6 Overhead (R8)

The generator draws four branches at I_ref and the start-up's p stack. At tt, 27 °C, 3.3 V:
4 × 2.49 + 0.32 = 10.28 uA, against 10.21 uA by the dc bench. The branches carry 2.5 uA, not the
2 uA of the R8 budget, so the worst corner's estimate is 4 × 2.5 × 1.6 + 0.6 = 16.6 uA rather
than 15.4 uA; the dc bench gives 16.56 uA at ff_rlow, 125 °C, 3.63 V, against the row's 25 uA.

### 3.7 Start-up (R1)

The p stack's static current, the start-up's whole draw once the reference runs, is 0.16 to
0.63 uA over the 81 points (margins run; the most at ff_rhigh, -40 °C, 3.63 V), against the
1 uA allowed. The sense device is 5/1.2 um, W/L 4.2 against the leg unit's 2.5, so it sinks 1.7
units' current at vbn and always overpowers the p stack.

Without the kick device the reference does not start. `blocks/cascode_bias/studies/no_startup.sh`
builds a copy of HEAD with `tests/faults/no_startup.patch` applied and runs the bench ramp_check
at tt, 27 °C, 3.3 V: at commit a23d80b every leg ended at 8.1 pA, under the 2 uA of the locked
definition, and settle_us came out 200 us, the whole run after the ramp, against the 50 us row.

Two readings of one run check settle_us. ramp_check adds ngspice's own `meas` of each leg's last
rise through 90 % of its final current to the ramp_1us deck: at tt, 27 °C, 3.3 V it read the
crossing at 0.891 us, before the ramp's end at 1 us, so settle_us is 0 by both readings
(`signoff sim signoff/cascode_bias.toml ramp_check --schematic --corner tt --at temp=27 --at
vdd=3.3`, commit 5550105). No point of the corners settles late enough for the two readings to
differ by more than nothing; settle.py's own tests hold its interpolation (tests/test_settle.py).

## 4. Results over corners

Every row holds at every point on the extracted netlist, and the two stretch rows miss. The
table below gives each row's worst value on the schematic and after extraction, with its point
and the margin to the limit. The schematic column is `signoff sim signoff/cascode_bias.toml dc
line mc ramp_1us ramp_1ms --schematic --out build/signoff/cascode_bias.schematic` and the
extracted column `signoff run signoff/cascode_bias.toml` (SIGNOFF OPEN, every figure in
doc/cascode_bias_figures.md), both at commit 5550105.

| row | limit | schematic, worst | extracted, worst | where (extracted) | margin (extracted) |
|---|---|---|---|---|---|
| rout | ≥ 20 MΩ | 278.7 MΩ | 274.9 MΩ | fs_rlow, -40 °C, 3.63 V | 13.7 times |
| rout_08 | ≥ 20 MΩ | 98.0 MΩ | 96.0 MΩ | fs_rlow, 125 °C, 3.63 V | 4.8 times |
| compliance | ≤ 2 % | 0.082 % | 0.087 % | fs_rhigh, -40 °C, 2.97 V | 1.91 points |
| overhead | ≤ 25 uA | 16.56 uA | 16.39 uA | ff_rlow, 125 °C, 3.63 V | 8.6 uA |
| mismatch_01 | σ ≤ 2 % | 1.101 % | 1.089 % | sf_rhigh, -40 °C | 0.91 points |
| mismatch_02 | σ ≤ 2 % | 1.005 % | 0.951 % | sf_rhigh, -40 °C | 1.05 points |
| mismatch_03 | σ ≤ 2 % | 1.125 % | 1.154 % | sf_rhigh, -40 °C | 0.85 points |
| startup_1us | ≤ 50 us | 0.053 us | 0.156 us | ss_rlow, 125 °C, 2.97 V | 49.8 us |
| startup_1ms | ≤ 50 us | 0 us | 0 us | every point | 50 us |
| area | ≤ 20,000 um² | | 8,515 um² | | 11,485 um² |
| current (stretch) | 7.5 to 12.5 uA | 6.54 to 16.18 uA | 6.50 to 16.05 uA | ss_rhigh, -40 °C, 2.97 V; fs_rlow, 125 °C, 3.63 V | missed |
| line (stretch) | ≤ 1 %/V | 4.33 %/V | 4.36 %/V | fs_rhigh, -40 °C | missed |

Extraction moves only startup_1us by more than 10 %, from 0.053 to 0.156 us, 0.3 % of its
limit. The extracted netlist adds 665 fF of wiring capacitance and 1,514 wiring resistors (the
run's pex item). The capacitance does it: the same point extracted with capacitance alone
(`signoff sim signoff/cascode_bias.toml ramp_1us --corner ss_rlow --at temp=125 --at vdd=2.97
-D parasitics=c`, run on the tree of commit fe53940) settles in
0.156 us, as with R and C.

The mismatch rows hold with about 0.9 points to spare at the worst of 27 estimates. The hand
value at the worst point, 1.17 % (section 3.5), lies within the spread of the three legs'
estimates there, 0.95 to 1.15 %. The histogram of that point is given below
(doc/img/cascode_bias_mismatch.png, made by `python3 doc/cascode_bias_plots.py` from the
extracted run).

![mismatch](img/cascode_bias_mismatch.png)

The current spreads 2.5 times over the corners and temperatures, against 1.67 times for the
stretch row. R's own corners move it by ±15 % and U_T / R by 1.7 times from -40 to 125 °C
(section 3.1), so a plain beta multiplier misses; the row is listed as
`nipstack:stretch:current`. Line sensitivity misses because MN2's drain and the PMOS copies'
drains follow VDD with no cascode: at tt, 27 °C MN2 stands at V_DS = 1.86 V against MN1's
0.83 V, and its drain-induced shift of V_th moves the core's current. A cascoded PMOS mirror
is the next release's PMOS-source bias tree; the row is listed as `nipstack:stretch:line`.

The plots below show leg 0's current against its output voltage at the nine corners (schematic,
27 °C, 3.3 V, `signoff sim signoff/cascode_bias.toml iv --schematic`) and the start-up at the
slowest point of startup_1us (extracted run).

![iv](img/cascode_bias_iv.png)

![start-up](img/cascode_bias_startup.png)

## 5. Layout

The block is four ringed regions side by side under a routing channel. From left to right they
hold the resistor, the core and the start-up's n devices, the PMOS mirror with the start-up's
p stack above it, and the legs' array with the replica turned on end at its left, inside the
same p ring (R22). Each pin rises on metal 3 from a via stack, or from a metal-2 staircase that
spreads an array's columns to the metal-3 pitch, to its net's metal-2 track in the channel.
VDD and VSS are tracks of the channel and their rings rise to them; OUT0 to OUT3 run on metal 2
to the cell's right edge. DRC (the KLayout deck and Magic's full rules), LVS (56 devices and 6
ports) and extraction pass in the run of section 4, and `make check-rings` finds both arrays
inside their rings (the legs' ring 0.59 to 4.49 um from the array's diffusion).

The regions' sizes are given below (the Tcl's own bounding boxes, at commit 8d31d60).

| region | holds | size (um) | area (um²) |
|---|---|---|---|
| resistor | R, a dummy each side, p ring | 4.0 × 10.5 | 42 |
| core | MN1, MN2 (4), sense, kick, p ring | 26.2 × 17.5 | 460 |
| PMOS | MP1 to MP4 (2 each), dummies, p stack, n ring | 57.7 × 14.7 | 848 |
| legs | 16 leg units, the reference, 5 dummies, the replica, p ring | 91.5 × 30.4 | 2,786 |
| block | | 195.1 × 43.6 | 8,515 (GDS bounding box, the area row) |

The devices hold 1,868 um² of gate, 21.9 % of the bounding box, and the legs' array alone
1,414 um². The aim of the issue, 5,000 um², is missed: the channel and the staircases stand
above the tallest region, the legs', and the lower regions leave empty space under the
channel. A second row of regions above the channel would recover most of it.

![layout](img/cascode_bias_layout.png)

The picture is made by `python3 doc/layout_picture.py cascode_bias` from
build/cascode_bias/cascode_bias.gds at commit 8d31d60.

## 6. Hazards

### 6.1 False operating points

The kit's res_xhigh_po body carries a voltage coefficient: its resistance is the sheet value
times 1.1228 - 0.1228 √(1 + (1.304 V E_fac)²), with E_fac = 0.1335 /um for a 0.35 × 3.1 um
body, so it turns negative once about 52 V stand across the body. On that branch the resistor
is a source of power, and ngspice can land on it in one Newton step: a false state with vr at
tens of volts or kilovolts, in which MN2 conducts backwards and the legs carry about 0.5 uA.
It was seen four ways before the benches were changed (section 6.2).

| seen | run | measure taken then |
|---|---|---|
| 1 us ramp, trapezoidal steps, schematic, ff_rhigh, 27 °C, 2.97 V: vr at 19.6 kV | exploration outside the benches | Gear integration, a step of at most 0.1 us (1 ms ramp: 1 us) |
| 1 us ramp, Gear, extracted, ff_rhigh, -40 °C, 2.97 V: vr at 20.5 kV | `signoff run` at commit 774e599 | a weak kick device, 0.42/4 um in place of 1/1.2 um, so the first rush of current is small |
| DC sweep of OUT1, extracted, sf_rhigh, -40 °C, 3.63 V: one point at 917 uA | the same run | compliance read on a 1 ms transient ramp, and itl2 = 200 |
| operating point from the nodesets, extracted, tt, -40 °C, 3.3 V: vr at 45 V | exploration on the netlist of that run | vr = 0.05 V in every bench's nodeset, and line read on a 2 ms supply ramp |

A second false state has nothing to do with the resistor's branch. The operating point of the
mc bench, solved from nodesets on every labelled net, landed in 3 of the 810 samples of
`signoff run` at commit a2c66b3 on a state with vbp at -4.69 V, vr at -6.4 V, the bodies of the
core's n devices near -4 V and every leg near 660 uA. A fresh-seed run of 300 samples at tt,
27 °C in the review of that commit (R23) held 2 such samples, one of each kind. The mismatch of such a sample looks normal (1.43 %
and -0.13 %), so the sigma rows took them in. Under signoff's own ngspice settings the state is
repeatable: sample 1 of the mc bench at fs_rlow, 27 °C, extracted at commit a2c66b3, gave vbp = -4.892 V, vr = -6.666 V and leg 0 at 663.8 uA on
each of three runs, and the same deck with ngspice's default settings gave the powered state
(11.35 uA). No powered circuit reaches either state, since each needs a net far outside the
rails.

### 6.2 How the benches reach the powered state

Every bench now reaches its state the way a powered block does. Each run starts at t = 0 with
the supply at 0 V and every labelled net held at 0 V by `.ic`, a state with no other solution,
since no source is on. The supply then ramps up, and Gear integration with a bounded step
carries the solution from each time point to the next, so that the run follows the block's own
power-up and its start-up circuit. The mc bench reads the legs 20 us after a 1 us ramp. The dc
bench holds the legs at 2.0 V for 20 us after the ramp and then takes each leg in turn down to
0.8 V and back on a 1 ms ramp within the same run. The line bench ramps to 0.9 vdd and then on
to 1.1 vdd in 2 ms.

The AC analyses of R_out and the margins bench's operating points need an operating point,
which ngspice solves afresh. They hold the run's state instead. A 1 Ω pin from a source at the
run's value holds vcas, vbp, vbr, vr and vst. With vbp and vcas fixed the reference stack's
current and so vbn follow, and vbn stays free, because a pin there grounds a path of about 5 pS
from the outputs and reads R_out 0.8 % high. The pins are open (1 TΩ) during the transient.

guard.py (blocks/cascode_bias/benches/) checks every run before any figure is printed. The deck
writes its figures to measured.txt and every labelled net over the whole run to nets.dat, and
guard.py prints the figures only when the state passes the bounds below. A run outside them
prints no figure, so signoff voids it and the row fails. The ramp benches have no bound on the
legs, because a dead reference is a real state that the start-up rows must fail through
settle_us.

| bound | value | benches |
|---|---|---|
| every labelled net, at every time point | -0.3 V to the supply at that point + 0.3 V | all |
| vr, at every time point | under 1 V | all |
| each leg at each measured state | 2 to 40 uA | dc, line, mc, margins |
| each pin's current in a held state | at most 0.01 uA | dc, margins, iv |
| vbn in a held state against the run | within 1 mV | dc, margins, iv |
| each leg's change over the last 5 us | at most 0.01 % | mc |

The held state and the ramp's end agree with the operating point wherever that point is the
powered one. At tt, 27 °C, 3.3 V on the extracted netlist, the old dc bench (free operating
point) and the new one gave R_out of 400.09 to 400.25 MΩ against 400.26 to 400.41 MΩ, R_out at
0.8 V of 153.97 to 154.24 against 154.26 to 154.32 MΩ, overhead of 10.1267 against 10.1268 uA
and compliance of 0.0436 to 0.0461 % against 0.0435 to 0.0461 %. Five Monte Carlo samples of the
mc bench at tt, 27 °C gave the same three mismatch figures by both to five digits. The pins
carried at most 55 pA and vbn moved by under 0.001 mV. These comparisons are runs of the two
decks on one extracted netlist, outside the project's benches (not committed).

The runs of section 7 give the margins to the bounds over all 1,080 runs of the block's rows:
the lowest net stood at -4.3 mV, the highest 0.123 V over the supply (vst at 0.31 ms of the 1 ms
ramp at fs_rlow, -40 °C, 3.63 V, with the supply at 1.11 V and the outputs already at 2.0 V) and
vr at most 0.156 V. The legs of the mc runs lay between 6.12 and 18.10 uA.

### 6.3 False states counted

The false states were counted before and after the change on the extracted netlist of one build
of commit a2c66b3's circuit. Before, a sample is false where the old mc bench's leg 0 lay outside
2 to 40 uA. After, a run is false where guard.py refused it. The fresh seeds are signoff's
`--seed 2027`, 300 samples at each point.

| runs | before (operating point from nodesets) | after (supply ramp, guard) |
|---|---|---|
| CI's fixed seeds, 810 mc samples | 3 (fs_rlow, 27 °C, samples 1 and 20 at 664 and 672 uA; ss_rhigh, 27 °C, sample 8 at 636 uA) | 0 in each of two whole runs of `signoff run`, 1,080 runs each |
| fresh seeds, sf_rhigh, -40 °C | 0 of 300 | 0 of 300 |
| fresh seeds, tt, 27 °C | 1 of 300 (leg 0 at 0.61 uA) | 0 of 300 |
| fresh seeds, ff_rlow, 125 °C | 0 of 300 | 0 of 300 |

The fresh-seed Monte Carlo after the change gives the sigma of each leg against leg 0 below,
with its one-sided 95 % upper bound (chi-square, 299 degrees of freedom, 1.0725 times the
estimate). It is a score and gates nothing.

| point | leg 1 | leg 2 | leg 3 |
|---|---|---|---|
| sf_rhigh, -40 °C | 1.123 % (1.204 %) | 1.131 % (1.213 %) | 1.132 % (1.214 %) |
| tt, 27 °C | 0.798 % (0.856 %) | 0.804 % (0.862 %) | 0.804 % (0.863 %) |
| ff_rlow, 125 °C | 0.536 % (0.575 %) | 0.539 % (0.578 %) | 0.539 % (0.579 %) |

## 7. Runs

The figures of this note come from the runs below.

| run | command | commit |
|---|---|---|
| extracted, every row | `signoff run signoff/cascode_bias.toml` (figures in doc/cascode_bias_figures.md) | 5550105 |
| false states after the change, section 6.3 (twice) | `signoff run signoff/cascode_bias.toml` | b03b682 |
| false states before, section 6.3 | `signoff sim` of the mc bench of commit a2c66b3 on that commit's build, fixed seeds and `--samples 300 --seed 2027` | a2c66b3 |
| fresh seeds after, section 6.3 | `signoff sim signoff/cascode_bias.toml mc --corner CORNER --at temp=T --samples 300 --seed 2027` | 56ce5a3 |
| schematic, every row | `signoff sim signoff/cascode_bias.toml dc line mc ramp_1us ramp_1ms --schematic --out build/signoff/cascode_bias.schematic` | 5550105 |
| margins and hand values | `signoff sim signoff/cascode_bias.toml margins --schematic --at temp=-40,27,125 --at vdd=2.97,3.3,3.63` | 5550105 |
| settle_us against ngspice's meas | `signoff sim signoff/cascode_bias.toml ramp_check --schematic --corner tt --at temp=27 --at vdd=3.3` | 5550105 |
| start-up removed | `bash blocks/cascode_bias/studies/no_startup.sh` | a23d80b |
| I against V_OUT | `signoff sim signoff/cascode_bias.toml iv --schematic` | 5550105 |
| plots | `python3 doc/cascode_bias_plots.py` | a23d80b, whose inputs of the runs equal 5550105's |
| layout picture | `python3 doc/layout_picture.py cascode_bias` | 8d31d60 |
