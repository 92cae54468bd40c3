# cascode_cs_stage: cascode common-source stage

cascode_cs_stage is an inverting voltage amplifier for a 3.3 V supply. An NMOS input M1 under an
NMOS cascode M2 drives OUT against a cascoded PMOS current source, and every current in the block
is set by the 10 uA fed into IBIAS. Both cascode gates come from self-cascode replicas, so the
stage needs no external bias voltage. The circuit is the reference's own (Cascode circuits,
sections 1.3 to 2.3). The sizes and the netlist are in `blocks/cascode_cs_stage/design.py`, the
limits in the locked table `signoff/cascode_cs_stage.limits.toml`. The layout is not drawn yet,
so every figure below is from the schematic.

## 1. Circuit and ports

The subcircuit's ports are listed below in their order.

| port | direction | function |
|---|---|---|
| VDD | supply | 2.97 to 3.63 V |
| VSS | ground | substrate and NMOS bodies |
| IN | input | gate of M1; its DC level sets OUT |
| OUT | output | drain of M2 and of the load's cascode, about 0.43 to 2.93 V at 40 dB or more |
| IBIAS | bias input | 10 uA fed in, at 1.21 to 1.32 V |

M1 and M2 share one n StackedPair whose middle node is not contacted. The load is leg 0 of a
PMOS MirrorArray of cascoded p StackedPair units of 2.5 uA, eight units for 20 uA. IBIAS feeds
four units of an NMOS MirrorArray, whose single-unit legs sink 2.5 uA from the PMOS reference and
from the PMOS replica; leg 1 of the PMOS array feeds 2.5 uA into the NMOS replica. The supply is
thus 20 + 3 × 2.5 = 27.5 uA. The output's DC level is set by IN, so every bench first finds the
IN level that puts OUT at VDD / 2 (architecture, section 11.1).

## 2. Sizes

The parts are listed below with the sizes of design.py, in um.

| instance | primitive | W / L (cascode L) | current |
|---|---|---|---|
| Xinput (M1, M2) | n StackedPair | 20 / 1 (4) | 20 uA |
| Xpmos | MirrorArray of p StackedPair, `D 0000 1R 0000 D` | 10 / 4 (4) a unit | 2.5 uA a unit |
| Xnmos | MirrorArray of n Device, `D RR 01 RR D` | 2 / 8 a unit | 2.5 uA a unit |
| Xreplica_n | n StackedPair | 2.5 / 15 (4) | 2.5 uA |
| Xreplica_p | p StackedPair | 2.5 / 10 (1) | 2.5 uA |

M1 is short to keep the input capacitance low, and the cascodes and the load carry the gain
(R33 of the plan's review). The block holds no resistor.

## 3. Rows

Each row's hand equation and its worked value at tt, 27 °C, 3.3 V are listed below. The device
values are those the hand bench prints at the ac bench's operating point (section 4): g_m1 =
260.0 uS, g_m2 = 138.5 uS, g_mb2 = 48.6 uS, r_o1 = 190.7 kOhm, r_o2 = 5.46 MOhm, and for one
load unit g_m = 20.6 uS, g_mb = 5.8 uS, r_o = 8.38 MOhm (mirror device) and 18.1 MOhm (cascode).

| row | equation | worked value at tt, 27 °C, 3.3 V |
|---|---|---|
| gain | g_m1 (R_out,n ∥ R_out,p), each R_out = (g_m + g_mb) r_o,cascode r_o,mirror | R_out,n = 194.6 MOhm, R_out,p = 499.4 MOhm (a unit's over 8), 36,400 V/V, 91.23 dB |
| gbw | g_m1 / 2π (C_L + C_out), C_L = 1 pF, C_out = 38.3 fF | 39.86 MHz |
| phase_margin | 180° plus the phase of -V(OUT) / V(IN) at unity gain | read from the AC data, 73.29° |
| cin | C_gs1 + C_gd1 (1 + g_m1 / g_m2) | 34.47 + 11.58 × 2.878 = 67.80 fF |
| noise | no hand value | |
| swing | width of OUT where -dV(OUT)/dV(IN) ≥ 100 V/V | checked by transient, section 5 |
| supply | 20 + 3 × 2.5 uA | 27.5 uA |
| ibias_v | V_GS of the IBIAS diode at 2.5 uA a unit | no hand value |

The worst of the 81 points (nine corners, -40, 27 and 125 °C, 2.97, 3.3 and 3.63 V) of every row
is listed below. They come from `signoff sim signoff/cascode_cs_stage.toml ac swing --schematic
-j 3` at commit 8f6f607, whose block and benches are those of d5af23a, and they equal that
commit's table. The rlow and rhigh copies of each corner give the same figures, because the
block holds no resistor.

| row | worst | at | limit | margin |
|---|---|---|---|---|
| gain | 87.08 dB | ff, 125 °C, 2.97 V | at least 70 | 17.08 dB |
| gbw | 29.53 MHz | ss, 125 °C, 2.97 V | at least 20 | 9.53 MHz |
| phase_margin | 72.53 deg | fs, -40 °C, 3.63 V | at least 60 | 12.53 deg |
| cin | 80.68 fF | ff, -40 °C, 2.97 V | at most 100 | 19.32 fF |
| noise | 33.71 nV/rtHz | fs, 125 °C, 3.63 V | at most 50 | 16.29 nV/rtHz |
| swing | 1.997 V | ss, 125 °C, 2.97 V | at least 1.8 | 0.197 V |
| supply | 27.76 uA | ff, 125 °C, 3.63 V | at most 50 | 22.24 uA |
| ibias_v | 1.320 V | fs, -40 °C, 2.97 V | at most 1.8 | 0.480 V |
| area | not measured | | at most 5,000 um² | no layout |

## 4. Hand values against simulation

The study bench `blocks/cascode_cs_stage/benches/hand.sp` repeats the ac bench's search and
prints g_m, g_mb, g_ds, C_gs and C_gd of M1, M2 and one unit of the load's two devices, OUT's
own capacitance (from the admittance at 10 MHz, less the 1 pF) and the input pole with a 1 kOhm
source in series with IN. BSIM4 reports its capacitances without the overlaps, so C_gs and C_gd
include cgso and cgdo. `blocks/cascode_cs_stage/studies/hand_check.py` runs `signoff sim
signoff/cascode_cs_stage.toml hand ac --schematic --corner tt --at temp=27 --at vdd=3.3`, feeds
nipstack.analysis with the printed values and fails where a ratio lies outside 0.5 to 2. Its
table at commit 8f6f607 is shown below (a gain's ratio is taken in V/V).

| figure | hand | simulated | ratio |
|---|---|---|---|
| gain | 91.23 dB | 91.17 dB | 1.007 |
| GBW | 39.86 MHz | 37.76 MHz | 1.056 |
| C_in | 67.80 fF | 71.24 fF | 0.952 |
| input pole, 1 kOhm | 2,347 MHz | 2,991 MHz | 0.785 |

C_in leaves out M1's gate-to-bulk capacitance (7.8 fF), which accounts for most of the
difference. The input pole is higher than the hand value because M1's drain no longer follows
the gate at 3 GHz, where M2's source node has its own pole, so C_gd1 is multiplied by less
than 2.9.

The reference's comparison of section 2.3 is recomputed by `studies/wire.py`. It writes a copy of
the built netlist into build/study/wire/ with the input stack's M2 removed and its drain and
source joined, and runs the same benches on it with the same bias (hand at cascode = 0, which
leaves M2's figures out). OUT then sits on M1's drain, and IN finds VDD / 2 at 0.9066 V against
0.9128 V. Both stages are listed below.

| figure | cascode, hand | cascode, simulated | wire, hand | wire, simulated | wire ratio |
|---|---|---|---|---|---|
| gain | 91.23 dB | 91.17 dB | 53.87 dB | 53.87 dB | 1.000 |
| C_in with A at DC | 67.80 fF | 71.24 fF | 2,952 fF | 69.27 fF | 42.6 |
| C_in with A at 1 MHz | | | 61.12 fF | 69.27 fF | 0.882 |
| input pole with A at DC | 2,347 MHz | 2,991 MHz | 53.9 MHz | 3,181 MHz | 0.017 |
| input pole with A at the pole | | | 3,878 MHz | 3,181 MHz | 1.219 |

The cascode adds 37.3 dB of gain, as the reference predicts. Its other conclusion does not carry
over to this stage. In the reference's case the load is 200 fF and the output pole lies above the
input pole, so the full DC gain multiplies C_gd. Here 1 pF puts the wired stage's output pole
near 80 kHz, so its Miller gain is about 3 at 1 MHz and near zero at the input pole. The wired
stage's C_in at 1 MHz is therefore close to the cascode's, and its input pole is higher, since
M1 at V_DS = 1.65 V has half the C_gd (5.9 fF) that it has at about 0.3 V under the cascode. With the
Miller gain taken at the frequency read, hand and simulation agree within 0.88 to 1.22.

## 5. Second simulations

`studies/swing_tran.py` runs the swing bench at tt, 27 °C, 3.3 V, takes the two ends of its range
and runs `studies/swing_tran.sp` with IN's DC level set so that OUT sits at each end within
0.1 mV. A 20 uV sine of 1 kHz rides on IN, OUT unloaded, and the gain is OUT's peak-to-peak over
the last two of five periods against the sine's. The swing bench places both ends at 100 V/V.

| OUT | gain by transient | swing bench |
|---|---|---|
| 0.4269 V | 100.05 V/V | 100 V/V (out_right) |
| 2.9321 V | 99.88 V/V | 100 V/V (out_left) |

The swing is 2.505 V at this point. `studies/phase_margin.py` reads the open-loop response that
the hand bench writes (open_loop.dat, 200 points a decade, Rsource shorted) and finds the unity
crossing at 37.75 MHz and a phase margin of 73.29°, against the ac bench's 37.76 MHz and 73.29°.
Both runs are at commit 26a96dd.

## 6. Crossings

The ac bench was run at the slow cold and fast hot corners at the lowest supply, each at both
resistor ends, with `signoff sim signoff/cascode_cs_stage.toml ac --schematic --corner
ss_rlow,ss_rhigh --at temp=-40 --at vdd=2.97` and the same for ff_rlow,ff_rhigh at 125 °C, at
commit 8f6f607. The block holds no resistor, so the rlow and rhigh figures are identical to the
last digit. The results are listed below.

| corner | gain | GBW | phase margin | C_in | noise | supply | IBIAS |
|---|---|---|---|---|---|---|---|
| ss, -40 °C, 2.97 V | 91.34 dB | 46.17 MHz | 72.68° | 77.15 fF | 20.22 nV/rtHz | 27.56 uA | 1.298 V |
| ff, 125 °C, 2.97 V | 87.08 dB | 29.84 MHz | 74.02° | 65.76 fF | 33.50 nV/rtHz | 27.65 uA | 1.230 V |

The fast hot point is the gain row's worst of all 81.

## 7. Review cases

R32 of the plan's review found that three bias branches at 1:1 copies of IBIAS would put the
supply at 50 uA, on its limit. The branches run at a quarter of IBIAS, and the supply is 27.56 to
27.76 uA over the 81 points, close to the 27.5 uA budget.

R33 found that a swing taken within 6 dB of the gain's peak cannot reach 1.8 V, and that the gain
falls fastest at the hot fast corner. The swing row is the width where the gain stays at or above
a fixed 40 dB floor, 1.997 V at its worst, and the gain is indeed lowest at ff, 125 °C, 2.97 V
(87.08 dB).

## 8. Cost in CI

The stage's two benches cost about 245 core-seconds at the 81 points on the schematic, a swing
run taking about five times an ac run. The whole `signoff run signoff/cascode_cs_stage.toml`
takes 88 s on three cores, and `signoff sim ... ac swing --schematic -j 3` above took 88.1 s.
In CI on a clean clone of commit ff0ec85 held to two cores (`taskset -c 0,1`), the stage's spec
check took 143 s of the run's 1,444 s, against the 6 minutes that the plan (section 8.1) gives
the stage with its faults. The extracted runs and the faults, which come with the layout, are
not counted yet.
