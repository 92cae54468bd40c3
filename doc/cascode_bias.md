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
| vbp | gate of the PMOS mirror devices, drain of MN2's cascodes and of the diode's cascode |
| vbpc | gate of every PMOS cascode, drain of the cascode bias branch |
| vbr | gate and drain of MN1 |
| vr | source of MN2, top of R |
| vst | start-up node, gate of both kick devices |

## 2. Circuit

The beta multiplier holds MN1 and MN2, K = 4 copies of MN1 with R in their common source, and a
PMOS mirror whose diode MP2 carries MN2's current. The PMOS mirror also feeds the core's MN1
(MP1), the reference stack (MP3) and the replica (MP4), each with two units of one common-centroid
array. Every unit of that array is a StackedPair, a mirror device under a cascode, with all the
cascode gates on vbpc; the diode is wired wide-swing, its mirror gate vbp on its cascode's drain.
Each MN2 device stands under a cascode of its own with its gate on vcas. With these cascodes no
branch that sets a current has a drain that follows VDD, which is what the line row asks
(section 3.9).

The cascode bias branch makes vbpc: a copy of MN1 (Xmnb, gate on vbr) sinks I_ref from a weak p
diode (Xmpb, 1/5 um), so that vbpc = VDD - V_SG of that diode. A PMOS copy's mirror device then
stands at V_SD = V_SG,diode - V_SG,cascode, which is V_DSAT plus 156 mV or more at every point
(section 3.2). The branch adds I_ref to the overhead.

The reference stack is one unit of the legs' array, wired wide-swing: its mirror gate is on its
cascode's drain, so its mirror device sees the same V_DS as every leg's. Each leg holds four
units in parallel, and the sixteen leg units and the reference stand in one 2-D common-centroid
array with dummies at both ends (pattern `D 0123 R 3210 D / D 3210 D 0123 D`).

The replica is a StackedPair of its own with both gates and its drain on vcas. Its lower device,
the copy, works in triode, and its upper device is diode-connected, so that V_CAS = V_DS,copy +
V_GS2,replica. A leg's cascode stands at the same V_CAS, so a leg's mirror device sees
V_DS1 = V_DS,copy + V_GS2,replica - V_GS2,leg. The copy's width sets this V_DS.

The start-up is a CMOS inverter of vbn, a weak p stack (0.42/20 under 0.42/20 um, both gates on
vbn) over the sense device, whose output vst drives two kick devices. While the reference is
off, vbn is at 0 V and vst follows VDD. The kick device (0.42/4 um) pulls vbp down, which turns
the PMOS mirror devices on, and the cascodes' kick (0.42/10 um) pulls vbpc down, which turns the
PMOS cascodes on. Both are needed: with vbpc at VDD the cascodes stay off whatever vbp does
(section 6.4). Once the legs' mirror runs, the sense device holds vst at a few mV and both kick
devices are off; only the p stack's current remains.

The devices are given below. The margins of section 3.2 give each one's bias over the 81
points.

| part | primitive | W/L (um) | units | function |
|---|---|---|---|---|
| leg mirror device, leg cascode | StackedPair n, in the legs' MirrorArray | 13.2/5.3 under 13.2/1 | 4 a leg | sinks 2.5 uA a unit at tt, 27 °C |
| reference stack | the same unit | 13.2/5.3 under 13.2/1 | 1 | sets vbn, wide-swing |
| dummies of the legs' array | the same unit | 13.2/5.3 under 13.2/1 | 5 | ends and middle of the rows |
| replica | StackedPair n | 2.2/5.3 under 2.2/1 | 1 | sets vcas |
| MP1 to MP4 | StackedPair p, in the PMOS MirrorArray | 4/8 under 4/1 | 2 each, 4 dummies | PMOS mirror, cascoded; MP2 the diode |
| MN1 | Device n | 16/2 | 1 | the core's diode |
| MN2 | StackedPair n | 16/2 under 16/1.5 | 4 | the core's K devices, cascoded |
| R | ResArray, res_xhigh_po | 0.35 x 3.1 | 1, a dummy each side | 22.65 kΩ at tt, 27 °C |
| cascode bias sink | Device n (Xmnb) | 16/2 | 1 | a copy of MN1 |
| cascode bias diode | Device p (Xmpb) | 1/5 | 1 | sets vbpc |
| p stack (pull-up) | StackedPair p | 0.42/20 under 0.42/20 | 1 | the start-up inverter's load |
| sense | Device n | 5/1.2 | 1 | the start-up inverter's input |
| kick | Device n | 0.42/4 | 1 | pulls vbp down while the reference is off |
| cascodes' kick | Device n (Xkickc) | 0.42/10 | 1 | pulls vbpc down while the reference is off |

## 3. Sizing

Each figure below names its run. "margins" is the study bench
`blocks/cascode_bias/benches/margins.sp`, run as `signoff sim signoff/cascode_bias.toml margins
--schematic --at temp=-40,27,125 --at vdd=2.97,3.3,3.63 --out build/signoff/margins19` (81
points) at commit f1fddfa.

### 3.1 Reference current and its spread (stretch row current)

The leg current is four units of the reference stack's current, so I_ref = 2.5 uA. The core runs
MN1 at W/L = 8 and about 2.4 uA, in moderate inversion. Near weak inversion the current follows
n U_T ln K / R and rises with temperature only as U_T / R does, while in strong inversion it
follows 1 / (K' R²), and K' and R both fall as the temperature rises.

The square law gives the beta multiplier's I_ref = 2 (1 - 1/√K)² / (K' (W/L)₁ R²), where K is the
ratio of MN2's width to MN1's. At tt, 27 °C,
3.3 V the margins bench reads K' = 72.0 uA/V² (the slope of √I_D of a 16/2 nfet between V_GS =
1.8 and 2.2 V), R = 22.65 kΩ (V_R over MN2's current) and W/L = 8:
2 × 0.25 / (72.0e-6 × 8 × 22.65e3²) = 1.69 uA. The weak-inversion form n U_T ln K / R, with n =
2.32 from MN1's own g_m/I_D, gives 3.68 uA. The simulation gives 2.35 uA, between the two (0.72
and 1.56 times it), as a core in moderate inversion must. Over the 81 points the ratios stay
within 0.58 to 0.95 and 1.53 to 1.62.

The stretch row asks 7.5 to 12.5 uA a leg at every point, a spread of 1.67 times. At its best a
beta multiplier follows U_T / R: U_T rises 1.71 times from -40 to 125 °C (233 to 398 K), and R's
own corners move it by ±15 %, 1.35 times, so a core in weak inversion spreads about 1.71 × 1.35 =
2.31 times, and a core in strong inversion more, since K' falls about as T^-1.5 as well. The
issue asked for three attempts; each is given below with its run.

| attempt | core | leg current, least to most | most / least | run |
|---|---|---|---|---|
| 1 | the built core, MN1 16/2 um, R 3.1 um, moderate inversion | 6.14 to 15.34 uA (extracted), 6.17 to 15.47 uA (schematic) | 2.50 | `signoff run signoff/cascode_bias.toml`, commit f1fddfa |
| 2 | a strong-inversion core, MN1 4/8 um, R 6.355 um | 5.14 to 23.39 uA (schematic) | 4.55 | current_spread.py on the tree of commit f1fddfa |
| 3 | MN1's W/L swept from 1/8 to 128 at 10 uA a leg | least spread at 64/1 um, R 2.855 um: 6.62 to 15.62 uA (schematic) | 2.36 | the same run |

`blocks/cascode_bias/studies/current_spread.py` sets MN1's W/L (MN2, the cascode bias's sink and
the copies follow), finds by secant steps the resistor length that gives 10 uA a leg within 1 %
at tt, 27 °C, 3.3 V, and runs the dc bench at the row's 81 points on the schematic. Its table,
run as `build/venv/bin/python blocks/cascode_bias/studies/current_spread.py`, is given below. It checks no margin of the variants: the strong-inversion cores stand at a V_GS
near 2 V, and MN2's cascode, whose gate is on vcas, squeezes MN2's V_DS there, so their spread
holds a loss of saturation as well as the law above. The row is out of reach at every inversion
level tried, and the weak-inversion bound of 2.31 times says why; no variant was built, and
`nipstack:stretch:current` holds the best figure.

| variant | MN1 W/L (um) | R length (um) | tt, 27 °C, 3.3 V (uA) | least (uA) | most (uA) | most / least |
|---|---|---|---|---|---|---|
| built | 16/2 | 2.955 | 9.935 | 6.502 | 16.379 | 2.519 |
| wl64 | 64/1 | 2.855 | 9.913 | 6.620 | 15.620 | 2.359 |
| wl128 | 64/0.5 | 2.45 | 9.923 | 4.407 | 21.089 | 4.785 |
| wl32 | 32/1 | 2.81 | 9.915 | 6.614 | 15.679 | 2.371 |
| wl2 | 8/4 | 3.775 | 10.007 | 6.021 | 18.764 | 3.117 |
| wl1 | 4/4 | 4.77 | 9.998 | 5.558 | 21.101 | 3.796 |
| wl0p5 | 4/8 | 6.355 | 9.950 | 5.138 | 23.385 | 4.551 |
| wl0p25 | 2/8 | 7.305 | 9.992 | 4.961 | 22.849 | 4.606 |
| wl0p125 | 1/8 | 5.95 | 10.000 | 4.257 | 23.610 | 5.546 |

The table's runs used the design of commit f1fddfa with an earlier, uncommitted form of the
script that stepped on I against R. For wl0p125 that step reached 0.5 um, where the guard voided
the run, so its line comes from a second run of that variant alone with the script as committed
in f1fddfa, which steps on log I against log R; the other lines would step differently but end
within the same 1 % of 10 uA. The built core at 16/2 um with R at 2.955 um (10 uA at tt) spreads as the built
one at 3.1 um (9.41 uA at tt) does, 2.52 against 2.51 times. The 64/0.5 um core, the shortest
channel of the sweep, spreads twice as much as the 64/1 um core; why was not studied.

### 3.2 V_CAS and the saturation margins (R2, R21)

The replica sets V_DS1 = V_DS,copy + V_GS2,replica - V_GS2,leg. At tt, 27 °C, 3.3 V, in an
operating point of commit 5550105's netlist, run outside the project's benches:
0.204 + 1.000 - 0.911 = 0.293 V, and that simulation read 0.293 V; the margins run of commit
f1fddfa reads 0.287 V, the core's current being 6 % lower. The copy's width, 2.2 um,
was chosen from an exploration run outside the project's benches (not committed) over the nine
corners at -40 and 125 °C: 2.5 um left 96 mV of
mirror margin at fs_rhigh, -40 °C, 2.97 V, and 2.0 um left 212 mV of cascode margin at 0.8 V at
sf_rlow, 125 °C, 3.63 V, against 237 mV for 2.2 um.

The margins V_DS - V_DSAT over the 81 points are given below (margins run).

| margin | least | where | at least |
|---|---|---|---|
| leg mirror device, OUT at 2.0 V | 108.5 mV | fs_rhigh, -40 °C, 2.97 V | 100 mV |
| leg mirror device, OUT at 0.8 V | 106.4 mV | fs_rhigh, -40 °C, 2.97 V | 100 mV |
| leg cascode, OUT at 2.0 V | 1.450 V | sf_rlow, 125 °C, 3.63 V | 100 mV |
| leg cascode, OUT at 0.8 V | 251.9 mV | sf_rlow, 125 °C, 3.63 V | 100 mV |
| PMOS mirror devices, MP1 to MP4 (one unit of each) | 156.3 mV (MP2), 157.9 to 158.7 mV (MP1, MP3, MP4) | sf_rhigh, -40 °C, 2.97 V | 100 mV |
| MP2's cascode (drain on vbp) | 183.4 mV | fs_rlow, 125 °C, 3.63 V | 100 mV |
| MP4's cascode (drain on vcas) | 464 mV | fs_rlow, 125 °C, 2.97 V | 100 mV |
| MP3's cascode (drain on vbn) | 926 mV | ss_rlow, 125 °C, 2.97 V | 100 mV |
| MP1's cascode (drain on vbr) | 1.029 V | fs_rlow, 125 °C, 2.97 V | 100 mV |
| MN2 (one of the four) | 157.6 mV | ff_rhigh, -40 °C, 2.97 V | 100 mV |
| MN2's cascode | 912 mV | sf_rlow, 125 °C, 2.97 V | 100 mV |

The diode's cascode, MP2's, has the least room of the new cascodes: its drain is vbp, so its
V_SD is the mirror device's V_SG less the mirror device's V_SD, set by vbpc; 183 mV remain at
fs_rlow, 125 °C, 3.63 V. Each of the new devices keeps the 100 mV that the issue asks at all 81
points.

V_CAS against analysis.vcas_min(V_th2, V_ov1, V_ov2) = V_th2 + V_ov1 + V_ov2: at tt, 27 °C, 3.3 V,
at commit 5550105's operating point 0.923 + 0.118 - 0.012 = 1.029 V, against V_CAS = 1.204 V,
175 mV above the bound; the margins run of commit f1fddfa gives 1.020 V against 1.194 V, 174 mV
above. Over the 81 points V_CAS stands 125 to 255 mV above it. The issue asked for at most 200 mV
above, and the 27 points at 125 °C stand 219 to 255 mV above. The mirror margin grows with the
current from 109 mV cold to 255 mV hot, and no copy width or cascode length in that exploration (ten sizes) brought the
spread under 128 mV while keeping 100 mV cold. This is listed as `nipstack:miss:vcas_bound_hot`.

### 3.3 Output resistance (rout, rout_08, R12)

R_out of a leg is four units in parallel, each g_m2 r_o2 r_o1 with the cascode's body effect,
(g_m2 + g_mb2) r_o2 r_o1 (Cascode circuits, section 2.2). At tt, 27 °C, 3.3 V the margins bench
gives 409.9 MΩ from the devices' own g_m, g_mb and g_ds, against 411.1 MΩ by AC (-0.3 %); without
the body effect the formula gives 305.4 MΩ. Over the 81 points the hand value with the body
effect lies 0.15 to 0.65 % under the AC value (margins run). The rows ask 20 MΩ at 2.0 V and at 0.8 V.

### 3.4 Compliance

With the mirror device held at its V_DS by the cascode, a leg's current moves with V_OUT only
through R_out: 1.2 V over 280 MΩ is 4.3 nA, 0.04 % of 10 uA, against the row's 2 %. The dc bench
takes all four legs from 2.0 to 0.8 V, holds them 20 us and ramps them back to 2.0 V in 1 ms,
and reads each leg's largest deviation from its end value. A 1 pF output draws 1.2 nA at that
rate, 0.01 % of a leg. At tt, 27 °C, 3.3 V the schematic of commit 5550105 gave 0.043 % by the
ramp against 0.041 % by a DC sweep in 10 mV steps (the dc bench as it stood at commit 5f23d2d),
and 1.2 V / 404.7 MΩ / 9.94 uA = 0.030 % from R_out at 2.0 V alone, which falls to 154 MΩ at
0.8 V; the ramp read 0.002 % high, the output's charging current. The schematic run of commit
f1fddfa gives 0.044 % there, and 1.2 V / 411.1 MΩ / 9.41 uA = 0.031 % by the same hand rule.

Up to commit 34c7299 the bench ramped each leg alone, the others at 2.0 V, in four
1 ms ramps one after another. The legs share no net that follows an output: with leg 0 at 0.8 V
for 20 us the labelled nets moved under 1 uV (tt, 27 °C, 3.3 V, extracted). One ramp of all four
legs therefore reads the same figure for a quarter of the ramps. A DC sweep of each leg alone
from the held state (the study bench compliance_sweep, 10 mV steps, every point's pins and vbn
guarded) reads it too, but on the extracted netlist about 40 % of its points fall back to gmin
stepping, and one run takes about 74 s against about 2 s for the whole dc bench, so the ramp
stays. The three readings at 27 °C and 3.3 V are given below, each leg's figure in %, on the
extracted netlist: the four ramps from `signoff run signoff/cascode_bias.toml` on the tree of
6ec6cdc, the one ramp from the same command on the tree of 402258d, and the sweep from
`signoff sim signoff/cascode_bias.toml compliance_sweep --at temp=27 --at vdd=3.3` on that tree.

| corner | four ramps, legs 0 to 3 | one ramp, legs 0 to 3 | DC sweeps, legs 0 to 3 |
|---|---|---|---|
| tt | 0.0448 0.0464 0.0464 0.0476 | 0.0448 0.0448 0.0448 0.0448 | 0.0451 0.0451 0.0451 0.0451 |
| ss_rlow | 0.0384 0.0398 0.0398 0.0408 | 0.0384 0.0383 0.0384 0.0383 | 0.0386 0.0386 0.0386 0.0387 |
| ss_rhigh | 0.0489 0.0507 0.0507 0.0521 | 0.0488 0.0488 0.0488 0.0488 | 0.0491 0.0491 0.0491 0.0491 |
| ff_rlow | 0.0405 0.0417 0.0417 0.0427 | 0.0404 0.0403 0.0404 0.0404 | 0.0406 0.0406 0.0406 0.0406 |
| ff_rhigh | 0.0508 0.0526 0.0526 0.0540 | 0.0507 0.0507 0.0507 0.0508 | 0.0510 0.0510 0.0510 0.0511 |
| sf_rlow | 0.0360 0.0373 0.0373 0.0382 | 0.0360 0.0360 0.0359 0.0360 | 0.0362 0.0362 0.0362 0.0362 |
| sf_rhigh | 0.0448 0.0466 0.0466 0.0480 | 0.0448 0.0448 0.0448 0.0448 | 0.0451 0.0451 0.0451 0.0451 |
| fs_rlow | 0.0429 0.0443 0.0443 0.0453 | 0.0429 0.0428 0.0429 0.0429 | 0.0431 0.0431 0.0431 0.0432 |
| fs_rhigh | 0.0550 0.0568 0.0568 0.0582 | 0.0549 0.0549 0.0549 0.0549 | 0.0552 0.0552 0.0552 0.0553 |

The three agree within 0.0034 points everywhere, against the 0.01 points asked. The four ramps
read legs 1 to 3 up to 0.0033 points higher than leg 0, and the one ramp and the sweeps do not:
in the old bench each later leg's ramp ended later in the run. The sweep reads 0.0003 points over
the one ramp, the same sign and size as the schematic's comparison above. Over the 81 points the
one ramp moves the row's worst figure from 0.0904 to 0.0859 % (fs_rhigh, -40 °C, 2.97 V), and
R_out at 0.8 V, now read with every leg at 0.8 V in one held state, moves by 0.012 % at most.

### 3.5 Mismatch (R3)

σ(100 (I_k - I_0) / I_0) = √2 (g_m/I_D) A_VT / √(W L) of one leg, A_VT = 8.2 mV·um, W L = 4 ×
13.2 × 5.3 = 279.8 um². The largest g_m/I_D of the 81 points is 17.15 /V at ff_rhigh, -40 °C,
2.97 V (margins run), which gives √2 × 17.15 × 8.2 mV·um / 16.73 um = 1.189 %. The gate area that
the R3 rule asks there is (√2 × 17.15 × 8.2 / 1.2)² = 274.6 um², under the 279.8 um² drawn and
over the 250 um² floor. The leg current fell by 6 % with the cascoded core, which moved the
largest g_m/I_D up from 16.86 /V at commit 5550105. The Monte Carlo rows are in section 4.

### 3.6 Overhead (R8)

The generator draws five branches at I_ref (MN1, MN2, the reference stack, the replica and the
cascode bias branch) and the start-up's p stack. At tt, 27 °C, 3.3 V: 5 × 2.352 + 0.322 =
12.08 uA (margins run), against 12.10 uA by the dc bench (schematic run). The worst corner's
estimate is 5 × 2.5 × 1.6 + 0.6 = 20.6 uA; the dc bench gives 19.78 uA at ff_rlow, 125 °C,
3.63 V (19.55 uA extracted), against the row's 25 uA. The bias branch is the 4 uA at the worst
corner that the issue foresaw.

### 3.7 Start-up (R1)

The p stack's static current, the start-up's whole draw once the reference runs, is 0.16 to
0.63 uA over the 81 points (margins run; the most at ff_rhigh, -40 °C, 3.63 V), against the
1 uA allowed. The sense device is 5/1.2 um, W/L 4.2 against the leg unit's 2.5, so it sinks 1.7
units' current at vbn and always overpowers the p stack.

Without the kick devices the reference does not start. `blocks/cascode_bias/studies/no_startup.sh`
builds a copy of HEAD with `tests/faults/no_startup.patch` applied (it deletes both kick devices
from both views) and runs the bench ramp_check at tt, 27 °C, 3.3 V and the bench start_full at
the 36 points of the row startup_full. At commit f1fddfa every leg ended at 8.4 pA in
ramp_check and at 7.9 to 58.4 pA in start_full, under the 2 uA of the locked definition, and
settle_us came out 200 us, the whole run, at every point, against the 50 us row.

start_full (R24) starts at full supply from the off state, forced by `.ic` at t = 0: vbp and
vbpc at VDD, which holds every PMOS device and cascode off, and vbn, vcas, vbr and vr at 0 V.
vst is left free, and with vbn at 0 V it follows VDD as the start-up inverter's output, which is
the physical off state (section 2). The supply itself is on from t = 0. A start from vbp at 0 V
with VDD up would be a kick of its own, so that the bench would pass with no start-up device
(the plan's review, R24); the copy above shows that this bench does not. The row startup_full
runs it at every corner, -40 and 125 °C, 2.97 and 3.63 V, 36 points: every leg settles within
0.080 to 0.226 us on the schematic and 0.097 to 0.273 us after extraction (the slowest at
ss_rlow, 125 °C, 2.97 V). No second stable state of the core showed there: every point of the
clean design reached its powered state, and the guard passed every run.

The cascodes' kick is weaker than the mirror's kick (0.42/10 against 0.42/4 um). With 0.42/4
um it lifted vcas to 1.7 V within 50 ns of a start at full supply, and vst coupled 0.3 V over
the supply at fs_rlow, -40 °C, 3.63 V (section 6.4).

Two readings of one run check settle_us. ramp_check adds ngspice's own `meas` of each leg's last
rise through 90 % of its final current to the ramp_1us deck: at tt, 27 °C, 3.3 V it read the
crossing at 0.891 us, before the ramp's end at 1 us, so settle_us is 0 by both readings
(`signoff sim signoff/cascode_bias.toml ramp_check --schematic --corner tt --at temp=27 --at
vdd=3.3`, commit 5550105). No point of the corners settles late enough for the two readings to
differ by more than nothing; the settle module's own tests hold its interpolation
(tests/test_settle.py).

### 3.8 Recovery from a brown-out and a power cut (row recover)

The project's row recover holds the block through two supply events in one run of the bench
recover. After a 1 us ramp and 20 us of running, the supply dips to 1.0 V for 20 us, comes back,
runs 200 us, is cut to 0 V for 5 us and comes back for another 200 us, every edge 1 us long. The
figure is the longest time from a return of the supply to every leg's last rise through 90 % of
its current at the end of that return's 200 us, with a leg under 2 uA there counted as the whole
200 us, as in the start-up rows (nipstack/bench/recover.py). The row asks 50 us at
-40 and 125 °C by 2.97 and 3.63 V at every corner, the 36 points of startup_full.

At 1.0 V the reference cannot hold its legs, and during the cut the gate nets keep charge over a
supply of 0 V: in the last 4 us of the cut vbn stood at 0.39 to 0.80 V, vcas at 0.36 to 0.80 V
and vbr at 0.22 to 0.70 V over the 36 points, while vr stayed within 1 mV of 0 V. On return the kick devices restart the core from whatever charge
is left, as they do from the off state. After extraction every point recovers within 0 to 1.49
us, the slowest at sf_rhigh, -40 °C, 2.97 V (`signoff run signoff/cascode_bias.toml` on the tree
of 402258d), against 50 us. At tt, 27 °C, 3.3 V the dip's return gives 0 us (the legs are back
within the rising edge) and the cut's return 0.32 us. The guard passed every run: its upper
bound is the highest supply of the run so far (section 6.2), since a gate net may physically
keep its charge above a supply that has been cut.

The copy without the kick devices, run through the bench by
`blocks/cascode_bias/studies/no_startup.sh` (schematic, the 36 points, commit 402258d's tree with
the study's script of this issue), misses the row at every point: recover_us is 59.2 to 200 us.
At all 18 points at -40 °C, and at 4 of the 18 at 125 °C (ss and fs at 2.97 V), it reads 200 us,
the whole window, since a leg ends under 2 uA. At the other 14 points at 125 °C the copy starts
by leakage, as in startup_1us (section 7.3), and comes back after 59.2 to 197.6 us.

### 3.9 Line sensitivity (stretch row line)

A leg's current is four units of the reference stack's, which is MP3's copy of the core's
current. The core's current moves with VDD through the output conductance of every branch that
sets it: MP1 (the core's ratio of MN1 to MN2 currents), MN2 and MP3. Around the loop of the
beta multiplier, d ln I / dV = ((g_ds/I_D)_P1 / (g_m/I_D)_1 + (g_ds/I_D)_N2 / (g_m/I_D)_2) /
(V_R + 1 / (g_m/I_D)_2 - 1 / (g_m/I_D)_1), and MP3 adds its own (g_ds/I_D)_P3 to the leg. The
margins bench reads each g_ds/I_D from the devices' operating points, where a cascoded copy's is
the stack's g_ds/I_D seen at its drain.

Before the second pass (commit 56ce5a3, circuit of a2c66b3, schematic) the hand figure lay 1.27
to 1.35 times over the simulated one: 5.50 against 4.33 %/V at fs_rhigh, -40 °C, the worst
point, and 4.24 against 3.28 %/V at tt, 27 °C. The long PMOS copies' g_ds/I_D of about 0.04 /V
and MN2's drain, 1 V above MN1's, made most of it. The bench then read the 1.0 and 1.1 vdd points on
a rising supply, as described below.

The cascodes of the second pass (commit f1fddfa) cut the figure by about 100 times. The line
bench reads every leg at 0.9, 1.0 and 1.1 vdd with the supply held, 20 us at the first point and
100 us after a 10 us step at each of the others. Against that bench on the schematic (the tree of
commit 6be0886) the hand figure lies 1.17 to 1.26 times over the simulated one at the 27 points:
0.0486 against 0.0406 %/V at ff_rhigh, -40 °C, the worst simulated point, and 0.0273 against
0.0223 %/V at tt, 27 °C. After extraction the line row gives 0.0126 to 0.0316 %/V (sf_rhigh,
-40 °C the most), so the row is met with 31 times to spare and `nipstack:stretch:line` has left
the pending list. The extracted figure is 0.70 to 0.83 times the schematic's at the same point.
The cause of that difference has not been traced.

Until commit 6be0886 the bench read the 1.0 and 1.1 vdd points on a supply rising at 0.33 V/ms.
The bias nodes lag such a ramp, and the reading overstates the static sensitivity that the row
defines. The table below gives the two benches on the same netlists (the tree of 6be0886, the
ramp bench as committed in b5ba9a4), worst leg at each point.

| netlist | ramp bench over held bench, 27 points | sf_rhigh, -40 °C | tt, 27 °C |
|---|---|---|---|
| schematic | 1.06 to 1.08 times | 0.0419 against 0.0393 %/V | 0.0241 against 0.0223 %/V |
| extracted | 1.25 to 1.33 times | 0.0395 against 0.0316 %/V | 0.0225 against 0.0171 %/V |

Holds of 20 and 400 us give the same figure within 0.00002 %/V at sf_rhigh, -40 °C (extracted)
and at ff_rhigh and tt, -40 and 27 °C (schematic), so the 100 us hold leaves the legs settled.

## 4. Results over corners

Every row holds at every point on the extracted netlist, the line row is met, and the current
row misses. The table below gives each row's worst value on the schematic and after extraction,
with its point and the margin to the limit. The schematic column is `signoff sim
signoff/cascode_bias.toml dc line mc ramp_1us ramp_1ms start_full --schematic --out
build/signoff/cascode_bias.schematic` at commit f1fddfa, whose circuit the later commits keep.
The extracted column is `signoff run signoff/cascode_bias.toml` at commit 1383c48, the second
floorplan (SIGNOFF PASS, every figure in doc/cascode_bias_figures.md). The last two columns give
the extracted figures of the one-row floorplan of the cascoded circuit (commit f1fddfa) and of
the first circuit (commit 5550105). The line row's schematic and extracted figures come from the
bench with a held supply on the tree of commit 6be0886, and its last two figures from the earlier
bench, which read the upper supplies on a ramp and overstated the row (section 3.9).

| row | limit | schematic, worst | extracted, worst | where (extracted) | margin (extracted) | f1fddfa | 5550105 |
|---|---|---|---|---|---|---|---|
| rout | ≥ 20 MΩ | 283.3 MΩ | 281.5 MΩ | fs_rlow, -40 °C, 2.97 V | 14.1 times | 279.8 MΩ | 274.9 MΩ |
| rout_08 | ≥ 20 MΩ | 104.2 MΩ | 104.0 MΩ | fs_rlow, 125 °C, 3.3 V | 5.2 times | 102.1 MΩ | 96.0 MΩ |
| compliance | ≤ 2 % | 0.085 % | 0.090 % | fs_rhigh, -40 °C, 2.97 V | 1.91 points | 0.090 % | 0.087 % |
| overhead | ≤ 25 uA | 19.78 uA | 19.40 uA | ff_rlow, 125 °C, 3.63 V | 5.60 uA | 19.55 uA | 16.39 uA |
| mismatch_01 | σ ≤ 2 % | 1.112 % | 1.097 % | sf_rhigh, -40 °C | 0.90 points | 1.006 % | 1.089 % |
| mismatch_02 | σ ≤ 2 % | 1.015 % | 1.281 % | sf_rhigh, -40 °C | 0.72 points | 1.268 % | 0.951 % |
| mismatch_03 | σ ≤ 2 % | 1.141 % | 1.075 % | sf_rhigh, -40 °C | 0.92 points | 1.035 % | 1.154 % |
| startup_1us | ≤ 50 us | 0.115 us | 0.232 us | ss_rlow, 125 °C, 2.97 V | 49.8 us | 0.266 us | 0.156 us |
| startup_1ms | ≤ 50 us | 0 us | 0 us | every point | 50 us | 0 us | 0 us |
| startup_full (project's own) | ≤ 50 us | 0.226 us | 0.270 us | ss_rlow, 125 °C, 2.97 V | 49.7 us | 0.273 us | not run |
| area | ≤ 20,000 um² | | 6,581 um² | | 13,419 um² | 10,011 um² | 8,515 um² |
| current (stretch) | 7.5 to 12.5 uA | 6.17 to 15.47 uA | 6.10 to 15.20 uA | fs_rhigh, -40 °C, 2.97 V; ss_rlow, 125 °C, 3.63 V | missed | 6.14 to 15.34 uA | 6.50 to 16.05 uA |
| line (stretch) | ≤ 1 %/V | 0.041 %/V | 0.032 %/V | sf_rhigh, -40 °C | 0.97 %/V | 0.054 %/V | 4.36 %/V |

Extraction moves startup_1us most, from 0.115 to 0.232 us, 0.5 % of its limit; at commit
fe53940 the same move was traced to the wiring capacitance alone (a run of ramp_1us at ss_rlow,
125 °C, 2.97 V with `-D parasitics=c`). The second floorplan's extraction holds 702 fF and 3,459
resistors of wiring, against 789 fF and 1,906 for the one-row floorplan. The mismatch rows move
by up to 0.27 points between the schematic and the extracted run: each is a sigma of 30 samples, whose own 95 % interval runs
from 0.80 to 1.34 times the estimate (chi-square, 29 degrees of freedom), and the worst of 27
such estimates is what the row reads.

The mismatch rows hold with at least 0.72 points to spare at the worst of 27 estimates. The hand
value at -40 °C, 1.19 % at sf_rhigh and ff_rhigh, 3.3 V (margins run; section 3.5), lies within
the spread of the three legs' estimates at sf_rhigh, 1.08 to 1.28 %, in the run at 1383c48. The histogram of that point is given below
(doc/img/cascode_bias_mismatch.png, made by `build/venv/bin/python doc/cascode_bias_plots.py`
from the extracted run).

![mismatch](img/cascode_bias_mismatch.png)

The current spreads 2.49 times over the corners and temperatures, against 1.67 times for the
stretch row; section 3.1 gives the analysis and the three attempts, and the row is listed as
`nipstack:stretch:current`.

The plots below show leg 0's current against its output voltage at the nine corners (schematic,
27 °C, 3.3 V, `signoff sim signoff/cascode_bias.toml iv --schematic`) and the start-up at the
slowest point of startup_1us (extracted run).

![iv](img/cascode_bias_iv.png)

![start-up](img/cascode_bias_startup.png)

## 5. Layout

The block is four ringed regions in two rows, one on each side of a metal-2 routing channel.
Under the channel stand the legs' array, with the replica turned on end at its right inside the
same p ring (R22), and the resistor. Over it stand the PMOS mirror, with the start-up's p stack
and the cascode bias's p diode beside each other under the array, and the core: MN1, the four
MN2 stacks and the cascode bias's sink in one row, and the kick devices and the sense device
stacked in a column at its right. The upper regions are turned over, so that their pins face the
channel too. The legs' region is mirrored, so that the staircase that spreads its columns to the
metal-3 pitch stands at the cell's left edge, clear of the PMOS region's staircase at the right
of the row above.

Each pin rises or falls on metal 3 from a via stack, or from a staircase, to its net's track in
the channel. A riser from below and a riser from above may stand closer than the metal-3 pitch
only where the upper one's track lies above the lower one's, so that their metal 3 never meets;
nipstack.route.order_tracks orders the nine tracks so, and the upper row is moved right in
50 nm steps until such an order exists (0.6 um for this block). The tracks stand 0.65 um apart,
so that the via2 pads of such a pair on adjacent tracks keep met3.2's 0.3 um.

Every port reaches the cell's left edge on metal 2. VDD and VSS are tracks of the channel that
run on to the edge, and OUT0 to OUT3 leave the legs' staircase on their own jogs, so the channel
holds no output track. The LEF (section 5.1) takes each port's label as its pin.

DRC (the KLayout deck and Magic's full rules), LVS (71 devices and 6 ports) and extraction pass
in the run of section 4, and `make check-rings` at commit 1383c48 finds both arrays inside their
rings (the legs' p ring 0.59 to 4.49 um from the array's diffusion, the PMOS array's n ring 0.27
to 4.20 um). The regions' sizes are given below (the Tcl's own bounding boxes, at commit
1383c48), against the first floorplan's.

| region | holds | size (um) | area (um²) | one row, f1fddfa (um²) |
|---|---|---|---|---|
| resistor | R, a dummy each side, p ring | 4.0 × 10.5 | 42 | 42 |
| core | MN1, MN2 (4 stacks), cascode bias sink; sense and both kicks in a column; p ring | 40.0 × 17.8 | 711 | 858 |
| PMOS | MP1 to MP4 (2 stacks each), 4 dummies, p stack, p diode, n ring | 65.7 × 15.7 | 1,030 | 1,030 |
| legs | 16 leg units, the reference, 5 dummies, the replica, p ring | 91.5 × 30.4 | 2,786 | 2,786 |
| block | | 113.5 × 58.0 | 6,581 (GDS bounding box, the area row) | 10,011 |

The 86 transistors of the extracted netlist hold 2,597 um² of gate with the arrays' dummies,
39.5 % of the bounding box (2,037 um² and 31.0 % without them), against 25.9 % for the one-row
floorplan. The aim of 5,000 um² is missed by 1,581 um², 32 %. The regions alone take 4,569 um².
The channel band, 5.8 um high across the cell, takes 657 um², the legs' staircase 449 um², and
the rest is the space that two rows of unequal width leave: the lower row is 103.4 um wide
against the upper's 113.2 um, and the resistor is 10.5 um high beside the legs' 33.6 um. The
other placements weighed from the regions' sizes, without drawing them, came out wider: the
start-up's column in the resistor's region makes the lower row about 115 um wide, and the core
under the channel beside the legs about 139 um. A smaller block needs smaller regions: the legs'
array alone, 86.7 × 28.8 um, is 2,499 um².

![layout](img/cascode_bias_layout.png)

The picture is made by `build/venv/bin/python doc/layout_picture.py cascode_bias` from
build/cascode_bias/cascode_bias.gds at commit c2324d5, whose layout commit 1383c48 keeps.

### 5.1 LEF

`python -m nipstack build cascode_bias` writes build/lef/cascode_bias.lef with Magic's
`lef write -pinonly`, after it has set the top cell's fixed bounding box to the extent of the
GDS just written. Magic's own box leaves out the hvi layer that grows 0.275 um past the rings on
GDS output (R26), so a LEF of Magic's box would let a neighbour sit inside the block's hvi. The
macro is CLASS BLOCK, ORIGIN 0 0.275, SIZE 113.470 BY 57.995, with the six pins in the
subcircuit's order on metal 2 at the left edge. `make lef` copies it to lef/, and signoff's
rebuilt check holds the committed file equal to the built one.

`python -m nipstack.checks.lef` has OpenROAD read the kit's technology LEF and the block's LEF,
and compares the macro's box with the GDS extent within 5 nm and its pins with the ports, each on
its label's layer and net (tests/test_lef.py, 24 tests: the built LEF, and copies missing, cut,
garbled, short of the GDS box by 10 nm, of Magic's own box, with a pin swapped, missing, added,
off its net or off its layer). The GDS is written with a fixed date stamp, so that one commit
builds to one hash (tests/test_reproducible.py builds the block twice and compares the GDS and
LEF hashes, R28).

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
| operating point from the nodesets, extracted, tt, -40 °C, 3.3 V: vr at 45 V | exploration on the netlist of that run | vr = 0.05 V in every bench's nodeset, and line read on a 2 ms supply ramp (held steps since commit 6be0886) |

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

A user's own analysis meets the same hazard. A probe of commit a3d8bc0 reported a DC sweep of
leg 0 from 0 to 3.3 V on the extracted netlist at tt, 27 °C, under ngspice's default tolerances,
that landed at OUT0 = 0 V on vr at 23.6 kV with leg 1 at 0.64 uA, while every point from 0.01 V
on was sound. The same sweep in 50 mV steps without nodesets, run in this issue under ngspice's
defaults and under the sign-off's settings, stayed on the powered state (vr 54 mV), so which
state a solve finds hangs on its path. A false state shows as vr over 1 V, or as a leg under
2 uA or over 40 uA with its output above 0.3 V. Every bench but mc starts from a supply ramp
with the labelled nets held at 0 V by `.ic` (section 6.2), and every bench checks the state it
reaches before it prints a figure. The mc bench solves from nodesets at the middle of the nets'
range over the corners (vbp at VDD - 1.37 V, vbpc at VDD - 1.9 V, vbn 0.9 V, vcas 1.23 V, vbr
0.81 V, vr 0.058 V and vst 0.01 V). These nodesets do not reach the powered state in every Monte
Carlo sample. In the run of `signoff run signoff/cascode_bias.toml` on the tree of 402258d, 3 of
the 810 samples landed outside the bench's bounds (section 6.2). A solve from them must
therefore be checked by the test above and, where it fails, taken from a supply ramp, as the mc
bench does. blocks/cascode_bias/user_dc.sp sweeps leg 0 from those nodesets and checks every
point, and tests/test_user_dc.py runs it on the extracted block
at tt, 27 °C and finds the powered state at all 34 points (0.1 V steps), OUT0 = 0 V included, and a copy with
its vr bound cut under the powered state's vr (tests/faults/user_dc_vr_bound.patch) names all 34
points false.

### 6.2 How the benches reach the powered state

Every bench now reaches its state the way a powered block does. Each run starts at t = 0 with
the supply at 0 V and every labelled net held at 0 V by `.ic`, a state with no other solution,
since no source is on. The supply then ramps up, and Gear integration with a bounded step
carries the solution from each time point to the next, so that the run follows the block's own
power-up and its start-up circuit. The dc bench holds the legs at 2.0 V for 20 us after the
ramp and then takes all four down to 0.8 V and back on a 1 ms ramp within the same run. The line
bench ramps to 0.9 vdd, then steps to vdd and to 1.1 vdd, and reads the legs at the end of each
hold (section 3.9).

The mc bench is the one exception, for its 810 runs' sake (Design review of the architecture,
R30). It
solves an operating point from nodesets and takes it only where that point lies within the
guard's bounds: every labelled net within -0.3 V and the supply + 0.3 V, vr under 1 V and each
leg between 2 and 40 uA. A point outside them is dropped, the log says so, and the sample is read
at the end of a 1 us supply ramp and 20 us of running, as every sample was before; measured.txt
prints ramp_fallback, 0 or 1. Both false states of section 6.1 lie far outside those bounds. In
the run of `signoff run signoff/cascode_bias.toml` on the tree of 402258d, 3 of the 810 samples
fell back (ff_rlow, -40 °C, samples 20 and 21; ss_rhigh, -40 °C, sample 9), every sigma moved by
0.0002 points at most against the ramp-only run on the tree of 6ec6cdc, and one sample cost 0.52
s of ngspice against 1.28 s (tt, 27 °C, sample 1, one core). In the CI run of ce8e263, 3 samples fell
back as well, not all the same ones (ff_rlow, -40 °C, samples 20 and 21; ss_rlow, -40 °C,
sample 5). tests/test_mc_fallback.py runs the
deck through signoff with a patch that refuses every operating point, and finds each sample's
figures equal by both ways to 0.001 points.

The AC analyses of R_out and the margins bench's operating points need an operating point,
which ngspice solves afresh. They hold the run's state instead. A 1 Ω pin from a source at the
run's value holds vcas, vbp, vbpc, vbr, vr and vst. With vbp and vcas fixed the reference stack's
current and so vbn follow, and vbn stays free, because a pin there grounds a path of about 5 pS
from the outputs and reads R_out 0.8 % high. The pins are open (1 TΩ) during the transient.

The pins do not make the held solve unique on the extracted netlist. The wiring resistors
between the pinned vr label and the resistor's terminals leave room for the resistor's false
branch (section 6.1), and two held solves landed there in the runs of issue 21, each with the
pins carrying up to 74 mA and vbn more than 2 V off the run. ngspice's default solve did so at
sf_rhigh, 125 °C, 3.63 V on the netlist of the fault short_cascode, where the resistor's body
stood at 53 V; a solve by gmin stepping from the start did so at sf_rlow, 27 °C, 3.3 V on the
clean block, in a run of commit 401480d. The dc and margins benches therefore check each held
solve in the deck, by the guard's own bounds (every pin under 0.01 uA, vbn within 1 mV of the
run), and solve it once more by gmin stepping where it fails. The AC analysis that follows
solves the same circuit under the same options and starts from the same state: with ngspice's
keepopinfo, a leg device's current after each of the four AC analyses of the fault's point
equalled the checked solve's to six digits, the retried one among them (a run of that deck
outside the project's benches, not committed). The guard still refuses a held state that both solves miss.

The guard (nipstack/bench/guard.py) checks every run before any figure is printed. The deck
writes its figures to measured.txt and every labelled net over the whole run to nets.dat, and
the guard prints the figures only when the state passes the bounds below, which the post lines
of signoff/cascode_bias.toml give as its arguments. A run outside them
prints no figure, so signoff voids it and the row fails. The ramp benches have no bound on the
legs, because a dead reference is a real state that the start-up rows must fail through
settle_us.

| bound | value | benches |
|---|---|---|
| every labelled net, at every time point | -0.3 V to the highest supply of the run up to that point + 0.3 V | all |
| vr, at every time point | under 1 V | all |
| each leg at each measured state | 2 to 40 uA | dc, line, mc, margins |
| each pin's current in a held state | at most 0.01 uA | dc, margins, iv |
| vbn in a held state against the run | within 1 mV | dc, margins, iv |
| each leg's change over the last 5 us | at most 0.01 % | mc, where it falls back to the ramp |

The held state and the ramp's end agree with the operating point wherever that point is the
powered one. At tt, 27 °C, 3.3 V on the extracted netlist, the old dc bench (free operating
point) and the new one gave R_out of 400.09 to 400.25 MΩ against 400.26 to 400.41 MΩ, R_out at
0.8 V of 153.97 to 154.24 against 154.26 to 154.32 MΩ, overhead of 10.1267 against 10.1268 uA
and compliance of 0.0436 to 0.0461 % against 0.0435 to 0.0461 %. Five Monte Carlo samples of the
mc bench at tt, 27 °C gave the same three mismatch figures by both to five digits. The pins
carried at most 55 pA and vbn moved by under 0.001 mV. These comparisons are runs of the two
decks on one extracted netlist, outside the project's benches (not committed).

The two runs of commit b03b682 (section 7) gave the margins to the bounds over all 1,080 runs of the block's rows:
the lowest net stood at -4.3 mV, the highest 0.123 V over the supply (vst at 0.31 ms of the 1 ms
ramp at fs_rlow, -40 °C, 3.63 V, with the supply at 1.11 V and the outputs already at 2.0 V) and
vr at most 0.156 V. The legs of the mc runs lay between 6.12 and 18.10 uA.

### 6.3 False states counted

The false states were counted before and after the change on the extracted netlist of one build
of commit a2c66b3's circuit. Before, a sample is false where the old mc bench's leg 0 lay outside
2 to 40 uA. After, a run is false where the guard refused it. The fresh seeds are signoff's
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

### 6.4 Power-up of the cascoded mirror

The second pass (section 2) raised three cases, each seen on the schematic while the circuit was
drawn, in exploration runs of the project's benches on uncommitted netlists; the counts below
are those of the guard's refusals in those runs, which are not committed.

| seen | what it was | measure taken |
|---|---|---|
| with vbpc kicked by a 0.42/4 um device and ngspice's default trtol (7), about 15 of about 2,000 ramp runs over the corners were refused by the guard: vbr rose 1 V over the supply within the ramp, and vr then went to about 20 kV | a time step too long for the kick's first rush of current, after which the solution landed on the resistor's false branch (section 6.1) | trtol = 1 in [spice] of signoff/cascode_bias.toml, so that the step follows the truncation error more closely; no ramp run was refused after it, in the exploration runs and in the run of section 4 |
| in start_full, with the cascodes' kick at 0.42/4 um, vcas rose to 1.7 V within 50 ns and vst stood 0.3 V over the supply at fs_rlow, -40 °C, 3.63 V; the guard refused the run | the fast rise of vbn and vcas coupled into vst through the gate-drain capacitance of the sense and pull-up devices, whose gates are on vbn: a physical overshoot of a strong kick, not a numerical one | the cascodes' kick made weaker, 0.42/10 um; the run of section 4 shows every net within the bounds |
| CI on two cores at commit 064184f: the 1 ms ramp at tt, 27 °C, 2.97 V jumped at 0.34 ms (supply 1.01 V) with vbr, vbp, vcas and vst over 2 V and vr to 23.6 kV; the guard refused the run | a numerical jump onto the resistor's false branch; the deck run outside signoff, and the other CI runs of that commit, did not jump | every bench's transient checked in the deck by the guard's bounds and run again with a step ten times shorter where it left them (R37) |
| with vbpc not kicked, the reference did not start: vbpc at VDD holds every PMOS cascode off whatever vbp does, so the core's second zero state outlives the mirror's kick (legs under 2 uA, settle_us 200 us) | a zero-current state of the cascoded mirror that the first kick cannot leave | the cascodes' kick on vbpc; tests/faults/no_startup.patch deletes both kicks, and the copy fails every start-up bench (section 3.7) |

## 7. Faults

Six planted faults show that the sign-off sees the failures that matter. Each is a patch under
tests/faults/ that `signoff run` applies to a copy of the project, whose first lines say that it
is a deliberate test bug, and a [[fault]] entry of signoff/cascode_bias.toml names the row or
the command that must fail. A layout fault is simulated on the netlist extracted from its own
layout. The run of commit ec8a6e7 (`signoff run signoff/cascode_bias.toml`, SIGNOFF PASS) caught
all six, each through the figure it moves and at states that the guard passed; the table below
gives them.

| fault | planted as | fails | figure of the fault (extracted) | clean block (extracted, 1383c48) |
|---|---|---|---|---|
| short_cascode | layout only: the middle node of every unit of leg 0 contacted and strapped on metal 1 to its drain | rout, at 54 of 81 points | leg 0: 13.72 to 23.50 MΩ (ff_rlow, 125 °C, 3.63 V the least) | 281.5 MΩ at least |
| short_cascode_08 | the same patch | rout_08, at all 81 points | leg 0: 4.33 to 10.93 MΩ (fs_rlow, 125 °C, 3.63 V the least) | 104.0 MΩ at least |
| vcas_copy_width | the replica's copy 0.8 um wide in place of 2.2 um, both views | rout_08, at 12 of 81 points, all at 125 °C | 7.12 MΩ at least (ss_rlow, 125 °C, 3.63 V) | 104.0 MΩ at least |
| no_startup | both kick devices deleted, both views | startup_1us, at 54 of 81 points | settle_us 200 us and every leg at 8.7 pA or less at 45 points; 101.6 to 196.6 us at 9 points at 27 °C | 0.232 us at most |
| no_guard_ring | layout only: the legs' array drawn without its p ring | `make rings` | "no guard ring around nip_mirror_stack_n_w13p2_l5p3_lc1_2x11_38c2431c ... no closed ring: no p+ tap outside nwell closes around its diffusion" | both arrays in their rings |
| no_guard_ring_pmos | layout only: the PMOS array drawn without its n ring | `make rings` | "no guard ring around nip_mirror_stack_p_w4_l8_lc1_2x6_e08d998b ... no n+ tap in nwell closes around its diffusion" | both arrays in their rings |

### 7.1 The shorted cascode (R25)

With its cascode shorted, a leg's mirror devices stand at V_DS = V_OUT, so leg 0's R_out falls
to r_o1 / 4 at that bias. The margins bench reads r_o1 from two copies of a leg unit at the run's
vbn, one at 2.0 V and one at 0.8 V: 13.59 to 23.47 MΩ and 4.28 to 10.81 MΩ over the 81 points
(schematic, commit ec8a6e7). The fault's extracted figures lie 0.1 to 1.0 % over the first and
0.8 to 1.6 % over the second, point by point: at tt, 27 °C, 3.3 V, 18.92 MΩ against 18.85 MΩ and
7.56 MΩ against 7.47 MΩ. The plan's review had taken r_o1 at the clean leg's V_DS of 0.29 V,
about 30 times lower.

At 2.0 V the short leaves leg 0 just over the row's 20 MΩ at 27 points, at every supply: tt at
-40 °C (20.93 MΩ), the four rhigh corners at 27 °C (21.32 to 21.41 MΩ) and the four rhigh
corners at -40 °C (23.41 to 23.50 MΩ). The leg's current is lower there, and r_o1 grows as 1/I_D. The rout
entry still fails at the other 54 points, and short_cascode_08 fails at every point, so the pair
sees the short whatever the corner.

### 7.2 The cut replica copy (R13, R27)

`blocks/cascode_bias/studies/copy_width.py` replaces the copy's width on the schematic and runs
the dc and margins benches at the 81 points. Its table, run on the tree of commit fe4e342 with
the script as committed in 401480d, is given below. A narrower copy runs deeper in triode, its
V_DS rises, and with it V_CAS, so that a leg's cascode leaves saturation near 0.8 V. The fault
takes 0.8 um, the widest cut that brings R_out at 0.8 V under 10 MΩ, half the row's limit, at
its lowest point; 1.0 um leaves 14.2 MΩ.

| copy W (um) | least R_out at 0.8 V (MΩ) | where | most compliance (%) | V_CAS (V) | least cascode margin at 0.8 V (mV) |
|---|---|---|---|---|---|
| 2.2 (the design) | 104.18 | fs_rlow, 125 °C, 3.63 V | 0.0855 | 1.088 to 1.374 | 251.9 (sf_rlow, 125 °C, 3.63 V) |
| 1.5 | 96.55 | ss_rlow, 125 °C, 3.63 V | 0.0437 | 1.148 to 1.525 | 138.5 |
| 1.0 | 14.24 | ss_rlow, 125 °C, 3.63 V | 0.0335 | 1.231 to 1.728 | -20.9 |
| 0.8 (the fault) | 6.86 | ss_rlow, 125 °C, 3.63 V | 0.0738 | 1.259 to 1.825 | -86.2 |
| 0.6 | 4.54 | ss_rlow, 125 °C, 3.63 V | 0.2135 | 1.317 to 2.001 | -225.6 |
| 0.5 | 4.34 | ss_rlow, 125 °C, 3.63 V | 0.3216 | 1.364 to 2.149 | -335.4 |
| 0.42 | 4.28 | ss_rlow, 125 °C, 3.63 V | 0.4296 | 1.415 to 2.314 | -453.2 |

Compliance does not fail: at 0.8 um it reaches 0.074 % on the schematic and 0.073 % in the fault's
extracted run, against the row's 2 %. The cascode leaves saturation at 0.8 V, but the mirror
device under it stays saturated, so the leg's current barely moves, as the second review's case 1
(R13) found. The fault fails rout_08 only at 125 °C, where the leg's current and V_DSAT are
highest; at -40 and 27 °C the cut leaves R_out at 0.8 V at 470.7 and 279.4 MΩ at least. After
extraction the lowest point gives 7.12 MΩ, 1.04 times the schematic's. The specification's fault
list expects a cut V_CAS copy to fail compliance, and no copy down to the narrowest does
(0.4296 % at 0.42 um), so this miss is listed in signoff/pending as
nipstack:miss:vcas_copy_width_compliance.

The layout of a replica this narrow needed one change: its columns are too short for two risers
0.7 um apart, so its drain now rises from the end of G1's bridge when that is so (the test
test_layout_routes_a_narrow_replica); the built 2.2 um replica is drawn as before.

### 7.3 The start-up removed (R1, R24)

Without both kick devices the block starts by leakage alone at 125 °C, within 5.0 to 22.7 us of
the ramp's end at all 27 points there, inside the row's 50 us. At nine points at 27 °C (ff, fs,
sf and tt at 3.63 V, ff at 3.3 V) it starts after 101.6 to 196.6 us, and at the other 45 points it does not
start in the 200 us of the run: every leg stays at 8.7 pA or less. The row fails at those 54
points through settle_us. The bench start_full, run by blocks/cascode_bias/studies/no_startup.sh,
gives 200 us at all 36 of its points (section 3.7).

### 7.4 Cost

The faults check took 350 s of the 676 s of the run at commit ec8a6e7 on 8 cores. Each spec fault
runs its one row at all 81 points in a single thread, and the four run side by side.

## 8. Views

### 8.1 Symbol

blocks/cascode_bias/cascode_bias.sym is the block's xschem symbol: VDD on top, VSS at the
bottom and OUT0 to OUT3 on the right, with its pins in the subcircuit's port order. The table
below gives the pins.

| pin | xschem dir | marking |
|---|---|---|
| VDD | inout | supply=power |
| VSS | inout | supply=ground |
| OUT0 to OUT3 | out | current sinks, as the LEF's OUTPUT |

To place it, add blocks/cascode_bias to XSCHEM_LIBRARY_PATH in the xschemrc and include the
block's netlist in the simulation: build/cascode_bias/cascode_bias.spice, the schematic that
`make` writes, or build/extracted/cascode_bias.spice, the extracted one that `signoff extract
signoff/cascode_bias.toml` writes (it empties build/signoff/cascode_bias, the last sign-off
run's folder, unless `--out` names another). The symbol is a `spice_primitive`, so xschem writes
only the instance line (`x1 VDD VSS OUT0 OUT1 OUT2 OUT3 cascode_bias`) and no `.subckt` of its
own. The kit's xschem library is not needed.

The deck must load the kit's combined model library, as the sign-off does:
`.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt` (another corner by its section).
The library under libs.tech/ngspice holds other models, which give 12.0 uA a leg at tt, 27 °C
against 9.41 uA, and take three times as long to read. A deck that solves the block's operating
point or a DC sweep should start it from a supply ramp, or from the nodesets of section 6.1 with
the state checked at every point, as blocks/cascode_bias/user_dc.sp does (a deck to copy).

tests/test_symbol.py (14 tests) netlists tests/cases/cascode_bias_symbol/tb_symbol.sch with
xschem in batch, in a HOME of its own, and compares the instance's pin order with the
`.subckt` line. It then runs that netlist and a deck that instantiates the subcircuit directly
at tt, 27 °C, 3.3 V, each from a supply ramp with the guard's checks, and the four legs agree
to ten digits (9.4132856 uA). A copy of the symbol with OUT0 and OUT1 swapped
(tests/faults/symbol_swapped_pins.patch) fails on the pin order. The legs alone cannot see that
swap, since the four legs carry one current; a VDD and VSS swap fails both ways.

### 8.2 Verilog-A model

blocks/cascode_bias/cascode_bias.va is a behavioural model of the block at tt, for system
simulation, power-up and power-down included. `make` compiles it with OpenVAF into
build/cascode_bias/cascode_bias.osdi (never committed), which ngspice loads with `osdi
'build/cascode_bias/cascode_bias.osdi'` in a .spiceinit, as compare.py does. An instance then reads
`Ndut VDD VSS OUT0 OUT1 OUT2 OUT3 cascode_bias_tt` under `.model cascode_bias_tt cascode_bias`.
With dT = T - 27 °C, s = V(VDD) - 3.3 V, Q(x) = x (1 + x_tc1 dT + x_tc2 dT²) and the logistic L(v,
w) = 1 / (1 + exp(-(V(VDD) - v) / w)), each leg sinks

I_k = (Q(ileg) (1 + ileg_line s) + (V_OUTk - 2.0 V) / Q(rout)) tanh(V_OUTk / Q(knee)) L(Q(ileg_von), Q(ileg_width)),

and VDD draws

I_VDD = Q(overhead) (1 + Q(overhead_line) s + Q(overhead_curve) s²) L(Q(overhead_von), Q(overhead_width)).

The two logistics switch the legs and the supply current off below the supply at which the block
starts and let them rise with VDD as the block does on a slow ramp. Each is smooth and monotone,
and the .va writes it with tanh, which cannot overflow at any VDD that a Newton step tries. The
legs and the supply current need a logistic each, because the supply current reaches 90 % of its
final value about 0.2 to 0.3 V later than the legs.

blocks/cascode_bias/model/fit.py runs three benches on the extracted netlist at tt and -40, 0, 27,
85 and 125 °C: the dc bench at 2.97, 3.3 and 3.63 V, a knee bench at 3.3 V (model/knee.sp, leg 0
swept from 0.1 to 3.0 V in 10 mV steps from the held state) and a supply bench at 3.63 V
(model/supply.sp). The supply bench ramps VDD from 0 to 3.63 V in 10 ms with the legs at 2.0 V. It
starts from the unpowered state of the ramp benches (section 6.2), takes Gear steps of at most
10 us and runs again with a step ten times shorter where a net leaves the guard's bounds, as
ramp_1ms does. reference.py prints the legs' and the supply current's final values and 90 % points
only after the guard has passed every labelled net of the run, and fit.py reads only such a run. At
each temperature the leg current, R_out, the knee's scale and the overhead are taken at 3.3 V, and
overhead_line and overhead_curve from the parabola through the overhead at the three supplies.
ileg_line is the mean over the temperatures of the legs' slope between 2.97 and 3.63 V. For the
turn-on, the mean of the four legs and the supply current are each divided along the ramp by their
value with the logistic left out, and the logit of that share, ln(share / (1 - share)), is fitted
by least squares as a straight line (V(VDD) - von) / width over the points between 10 and 99 % of
it. Each quantity is then fitted as a quadratic in dT, and `--write` puts the values into the .va.
The values below come from `fit.py --write -j 3` at commit 82269fe, whose .va holds them, on the
layout of commit f68f600, which 82269fe keeps.

| quantity | value at 27 °C | tc1 (1/K) | tc2 (1/K²) | largest fit residual |
|---|---|---|---|---|
| ileg | 9.28188 uA | 3.58438e-3 | 7.99357e-7 | 0.019 % |
| rout | 409.471 MΩ | 2.81435e-3 | -2.38882e-6 | 0.25 % |
| knee (tanh scale) | 0.101194 V | 3.00562e-3 | 3.91123e-7 | 0.021 % |
| overhead | 11.9137 uA | 3.45891e-3 | 9.07081e-7 | 0.011 % |
| overhead_line | 0.0366198 /V | -6.51495e-3 | 2.82785e-5 | 2.9 % |
| overhead_curve | 0.00928131 /V² | -9.58403e-3 | 4.54001e-5 | 6.0 % |
| ileg_von | 1.31695 V | -4.74371e-4 | 3.674e-7 | 0.004 % |
| ileg_width | 0.0776328 V | 3.04934e-3 | 1.68578e-7 | 0.045 % |
| overhead_von | 1.35925 V | -2.80108e-4 | 7.32076e-7 | 0.016 % |
| overhead_width | 0.124082 V | 4.28514e-3 | 1.35027e-6 | 0.19 % |

A second run of fit.py at 82269fe, without --write, took slightly different time steps on the
125 °C ramp (1,077 points against 1,083). Its values at 27 °C agreed within 0.03 %, its ileg_width
at 125 °C was 0.19 % higher, and the ramps' 90 % points agreed within 0.1 mV.

ileg_line is 1.82e-4 /V at every temperature. The residuals of overhead_line and overhead_curve are
shares of terms that are themselves small, and they move the supply current at 2.97 and 3.63 V by
under 0.03 %. The supply current is convex in VDD above its turn-on, most of all at -40 °C, so the
single slope of 0.0374 /V that the model used before was off by up to 0.83 % of the overhead at
2.97 and 3.63 V (-40 °C, 3.63 V). The quadratic lies within 0.025 % of the dc runs of the fit at
those supplies, and the legs there stay within 0.014 % (both read from the runs of fit.py and
compare.py at 82269fe by a script outside the project, not committed).

The extracted block's supply ramps in the same fit run give the table below, with the legs' mean.
The legs reach 90 % of their final current within 5 mV of 1.5 V at every temperature. The supply
current follows later, at 1.70 V at -40 °C and 1.80 V at 125 °C, because part of it keeps rising
with VDD up to about 2.0 to 2.2 V. A copy of the 27 °C deck with a 40 ms ramp, run outside the
project's benches (not committed), gave the same 90 % points within 0.2 mV and final currents
within 0.003 %, so the block follows its DC state on the 10 ms ramp.

| T | legs at 3.63 V | supply at 3.63 V | legs at 90 % | supply at 90 % |
|---|---|---|---|---|
| -40 °C | 7.0862 uA | 9.3934 uA | 1.5036 V | 1.6989 V |
| 0 °C | 8.3910 uA | 10.9776 uA | 1.4989 V | 1.7102 V |
| 27 °C | 9.2834 uA | 12.0704 uA | 1.4968 V | 1.7238 V |
| 85 °C | 11.2352 uA | 14.4762 uA | 1.4950 V | 1.7634 V |
| 125 °C | 12.6155 uA | 16.1855 uA | 1.4962 V | 1.7984 V |

The model leaves out every corner but tt, VDD above 3.63 V (where the supply current's quadratic is
extrapolated), the legs' supply dependence beyond the linear term, the start-up transient and its
zero state (the model turns on with VDD at once, as the block does on a slow ramp, and a fast
ramp's settling is that of section 3.7), mismatch and the coupling between legs, R_out's fall below
2.0 V (the block's R_out at 0.8 V is about 0.4 times that at 2.0 V), a leg driven under VSS,
leakage, noise, capacitance and every dynamic effect. At the foot of the turn-on the logistic is
wider than the block. With VDD at 0 V the model's legs carry at most 0.05 nA and its supply current
8.7 nA (125 °C), against the block's 0.46 nA of leg leakage at 125 °C. At 1.0 V and 27 °C the model
draws 0.60 uA from VDD against the block's 0.15 uA, and at 0.5 V and 125 °C 0.14 uA against 1.2 nA.
These points lie far under 90 % of the final currents, where the comparison does not look (figures
of the run of compare.py at 82269fe).

blocks/cascode_bias/model/compare.py runs the model and the extracted netlist at tt and the three
temperatures below: the dc and knee benches at 3.3 V and the supply bench at 3.63 V on the
extracted netlist, and on the model the same analyses with a DC sweep of VDD from 0 to 3.63 V in
5 mV steps for the ramp. At 3.3 V it compares each leg against the issue's tolerances (leg current
2 %, R_out at 2.0 V 25 %, overhead 5 %, knee 0.1 V, the knee being where a leg falls 2 % under its
2.0 V current). Along the ramp, each leg and the supply current must lie within 2 % of the
extracted final current at every point of the extracted ramp whose current is within 10 % of that
final value (the model's sweep interpolated there), and the VDD at which each reaches 90 % of its
own final current must lie within 0.1 V of the block's. The extracted figures are read only where
the guard passed, and the model's come from ngspice on the OSDI. The first table gives the
extracted figure at 3.3 V (the mean of the four legs) and the model's deviation over the four legs,
from the run of `compare.py -j 3` at commit 82269fe.

| T | leg current | R_out at 2.0 V | overhead | knee |
|---|---|---|---|---|
| -40 °C | 7.0853 uA, -0.007 to +0.025 % | 328.37 MΩ, -0.18 to -0.11 % | 9.2007 uA, +0.006 % | 0.18766 V, -1.1 mV |
| 27 °C | 9.2826 uA, -0.025 to +0.006 % | 409.20 MΩ, +0.04 to +0.10 % | 11.9144 uA, -0.006 % | 0.23368 V, -0.9 mV |
| 125 °C | 12.6146 uA, -0.025 to +0.006 % | 512.43 MΩ, +0.09 to +0.15 % | 16.0566 uA, -0.006 % | 0.30274 V, -0.7 mV |

The second table gives, from the same run, the worst deviation along the ramp in % of the final
current with the VDD where it lies, and the 90 % points of the model and of the extracted block.
The four legs' 90 % points agree within 0.1 mV on either side, so one value is given for them.

| T | legs, worst along the ramp | legs at 90 %, model / extracted | supply, worst along the ramp | supply at 90 %, model / extracted |
|---|---|---|---|---|
| -40 °C | +0.854 % (leg 2, 1.505 V) | 1.4969 / 1.5036 V, -6.6 mV | +0.461 % (1.701 V) | 1.6844 / 1.6989 V, -14.5 mV |
| 27 °C | +0.849 % (leg 2, 1.500 V) | 1.4877 / 1.4968 V, -9.1 mV | +0.639 % (1.769 V) | 1.7111 / 1.7238 V, -12.7 mV |
| 125 °C | +1.019 % (leg 2, 1.499 V) | 1.4825 / 1.4962 V, -13.7 mV | +0.787 % (1.906 V) | 1.7916 / 1.7984 V, -6.7 mV |

For the legs the worst point lies at the lowest VDD that the comparison takes, where the model
turns on a little early. The three temperatures are among the five that the fit used, for the ramp
as for the other figures, so the comparison holds the fit and not its prediction between them. The
fit also used 0 and 85 °C, which are not compared. The tolerances on R_out and the knee are far
wider than the agreement.

tests/test_model.py (132 tests) runs the comparison at the three points against fresh extracted
runs, one supply ramp a temperature shared by every test that needs it. It compiles models moved
just past each 3.3 V tolerance (leg current 3 %, R_out 30 %, overhead 6 %, knee 1.5 times), each of
which must fail its own figure, and models with the turn-on moved (ileg_von and overhead_von 10 %
either way, ileg_width 1.5 times, overhead_curve 3 times), each of which must fail its own ramp
figures and pass every 3.3 V figure. Synthetic ramps hold the judgement at its limits: a curve
scaled by 1.019 and 0.981 passes and one by 1.021 or 0.979 fails, a 90 % point moved by 0.099 V
passes and one moved by 0.101 V fails, unequal deviations in both orders give the worst, and a late
turn-on on leg 0 or on leg 3 fails that leg alone. Missing and garbled results (the ramp's file,
its columns, a ramp that does not run from 0 to 3.63 V, a refused guard), a missing OSDI, ngspice
or signoff, and a garbled .va given to make must all fail. The module took 49 s before the supply
ramp and 66 to 73 s with it, on three cores (`build/venv/bin/python -m pytest -q
tests/test_model.py` under `taskset -c 5,6,7`, at f68f600 and at 82269fe). Most of the difference
is the one `signoff sim` of the supply bench at the three temperatures, 13 s, of which about 7 s
pass before its runs start.

One sweep of leg 0 from 0.1 to 3.0 V took 2.7 to 3.0 ms with the model and 15.85 to 40.32 s on the
extracted netlist in the run of compare.py at 82269fe, a ratio of 5,300 to 15,000. In the run at
4a03f55, 12 to 112 of the 291 points of the extracted sweep fell back to gmin stepping under
signoff's ngspice settings. Run outside signoff without them, the same deck swept in 0.84 s, about
200 times the model's time.

The study bench iv (leg 0 from 0 to 3.0 V) fails its guard on the extracted netlist at all three
temperatures: below about 60 mV on OUT0 the pins carry 12 to 24 nA, over the guard's 10 nA. The
knee bench starts its sweep at 0.1 V, well under the knees of 0.19 to 0.30 V, and keeps the guard.

## 9. Runs

The figures of this note come from the runs below.

| run | command | commit |
|---|---|---|
| extracted, every row, second floorplan | `signoff run signoff/cascode_bias.toml` (figures in doc/cascode_bias_figures.md) | 1383c48 |
| extracted, every row with the cheaper benches and the row recover (sections 3.4, 3.8, 6.2) | `signoff run signoff/cascode_bias.toml` | the trees of 6ec6cdc (before) and 402258d (after) |
| compliance by DC sweeps, section 3.4 | `signoff sim signoff/cascode_bias.toml compliance_sweep --at temp=27 --at vdd=3.3` | the tree of 402258d |
| recover on the copy without start-up, section 3.8 | `bash blocks/cascode_bias/studies/no_startup.sh` | the tree of 402258d |
| extracted, every row, one-row floorplan of the cascoded circuit | `signoff run signoff/cascode_bias.toml` | f1fddfa |
| extracted, first layout, before the second pass | `signoff run signoff/cascode_bias.toml` | 5550105 |
| false states after the change, section 6.3 (twice) | `signoff run signoff/cascode_bias.toml` | b03b682 |
| false states before, section 6.3 | `signoff sim` of the mc bench of commit a2c66b3 on that commit's build, fixed seeds and `--samples 300 --seed 2027` | a2c66b3 |
| fresh seeds after, section 6.3 | `signoff sim signoff/cascode_bias.toml mc --corner CORNER --at temp=T --samples 300 --seed 2027` | 56ce5a3 |
| schematic, every row | `signoff sim signoff/cascode_bias.toml dc line mc ramp_1us ramp_1ms start_full --schematic --out build/signoff/cascode_bias.schematic` | f1fddfa |
| margins and hand values | `signoff sim signoff/cascode_bias.toml margins --schematic --at temp=-40,27,125 --at vdd=2.97,3.3,3.63 --out build/signoff/margins19` | f1fddfa |
| line from the hand formula before the second pass, section 3.9 | the margins run and `signoff sim signoff/cascode_bias.toml line --schematic` | 56ce5a3 |
| line at a held supply, schematic and extracted, section 3.9 | `signoff sim signoff/cascode_bias.toml line --schematic --out build/signoff/line_schematic` and `signoff sim signoff/cascode_bias.toml line --out build/signoff/line_extracted`, after `signoff extract signoff/cascode_bias.toml` | the tree of 6be0886 |
| line on the ramp bench, section 3.9 | the same two commands with blocks/cascode_bias/benches/line.sp of b5ba9a4 in place | the tree of 6be0886 |
| holds of 20 and 400 us, section 3.9 | `signoff sim signoff/cascode_bias.toml line --corner sf_rhigh --at temp=-40 --at hold=20e-6,400e-6` and `signoff sim signoff/cascode_bias.toml line --schematic --corner ff_rhigh,tt --at temp=-40,27 --at hold=20e-6,400e-6` | the tree of 6be0886 |
| line by hand against the held bench, section 3.9 | `signoff sim signoff/cascode_bias.toml margins --schematic --at temp=-40,27,125 --at vdd=3.3 --out build/signoff/margins_line` | the tree of 6be0886 |
| current's spread, section 3.1 | `build/venv/bin/python blocks/cascode_bias/studies/current_spread.py` | f1fddfa (the other variants with an earlier form of the script, section 3.1) |
| settle_us against ngspice's meas | `signoff sim signoff/cascode_bias.toml ramp_check --schematic --corner tt --at temp=27 --at vdd=3.3` | 5550105 |
| start-up removed | `bash blocks/cascode_bias/studies/no_startup.sh` | f1fddfa |
| faults, section 7 | `signoff run signoff/cascode_bias.toml` | ec8a6e7 |
| replica copy's width, section 7.2 | `build/venv/bin/python blocks/cascode_bias/studies/copy_width.py` | the tree of fe4e342, the script of 401480d |
| shorted leg from r_o1 / 4, section 7.1 | `signoff sim signoff/cascode_bias.toml margins --schematic --at temp=-40,27,125 --at vdd=2.97,3.3,3.63 --out build/signoff/margins21` | ec8a6e7 |
| I against V_OUT | `signoff sim signoff/cascode_bias.toml iv --schematic` | 1383c48 |
| plots | `build/venv/bin/python doc/cascode_bias_plots.py` | 1383c48 |
| Verilog-A model against the extracted netlist, section 8.2 | `build/venv/bin/python blocks/cascode_bias/model/compare.py -j 3` | 82269fe |
| model parameters and the extracted supply ramps, section 8.2 | `build/venv/bin/python blocks/cascode_bias/model/fit.py --write -j 3` | 82269fe |
| repeat of the fit, section 8.2 | `build/venv/bin/python blocks/cascode_bias/model/fit.py -j 3 --out build/signoff/cascode_bias_model_fit_check` | 82269fe |
| model tests and their time, section 8.2 | `taskset -c 5,6,7 build/venv/bin/python -m pytest -q tests/test_model.py` | f68f600 and 82269fe |
| gmin fallbacks of the extracted sweep, section 8.2 | `build/venv/bin/python blocks/cascode_bias/model/compare.py` | 4a03f55 |
| symbol, section 8.1 | `build/venv/bin/python -m pytest tests/test_symbol.py` | 7f392c5 |
| datasheet, doc/cascode_bias_datasheet.md, and doc/cascode_bias_figures.md | `build/venv/bin/python doc/cascode_bias_datasheet.py` and `build/venv/bin/python doc/figures.py cascode_bias doc/cascode_bias_figures.md` with `signoff sim signoff/cascode_bias.toml iv --schematic --out build/signoff/cascode_bias.sim.iv`, on the CI run of ce8e263 (eight cores, clean clone) | ce8e263 |
| layout picture | `build/venv/bin/python doc/layout_picture.py cascode_bias` | c2324d5, whose layout 1383c48 keeps |
| LEF and rings | `make lef`, `make check-rings` | 1383c48 |
