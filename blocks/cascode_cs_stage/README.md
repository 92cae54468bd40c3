# cascode_cs_stage: cascode common-source stage

The stage is the reference's own circuit (Cascode circuits, sections 1.3 to 2.3): an NMOS input
under an NMOS cascode, loaded by a cascoded PMOS current source, with both cascode gates set by
self-cascode replicas and every current set by the 10 uA into IBIAS. It is specified by the
locked table `signoff/cascode_cs_stage.limits.toml`, and `signoff/cascode_cs_stage.toml` names
its benches and its schematic alone, since the layout is issue 28. `design.py` holds the sizes
and the circuit, and `python -m nipstack build cascode_cs_stage` (run by `make`) writes
build/cascode_cs_stage/cascode_cs_stage.spice and no layout.

## 1. Circuit

The input M1 and its cascode M2 share one n StackedPair whose middle node is not contacted. The
load is leg 0 of a PMOS MirrorArray of cascoded p StackedPair units of 2.5 uA, eight units for
20 uA. The array's reference unit is wide-swing, with its lower gate on its own drain vbp and its
cascode gate on vcasp, so that its lower device stands at the load's V_SD. IBIAS feeds four units
of an NMOS MirrorArray; its two single-unit legs sink 2.5 uA each from the PMOS reference and from
the PMOS replica, and leg 1 of the PMOS array feeds 2.5 uA into the NMOS replica. The supply is
thus 20 + 3 × 2.5 = 27.5 uA (R32). IBIAS sets every current in turn, so the bias holds no loop
and no zero-current state.

Each replica runs 2.5 uA through a diode-connected cascode at the same current for its W/L as
the stage's own cascode (so at its V_GS), standing on a long device whose gate is also on the
replica's gate, so that it runs in triode. Its drop sets M1's
V_DS (0.24 to 0.38 V over the 81 points) and the load's V_SD (0.40 to 0.57 V), each at least
0.14 V over its V_DSAT. The parts are listed below, sizes in um.

| instance | primitive | W / L (cascode L) | nets | current |
|---|---|---|---|---|
| Xinput | n StackedPair | 20 / 1 (4) | D OUT, G2 vcasn, G1 IN | 20 uA |
| Xpmos | MirrorArray of p StackedPair, `D 0000 1R 0000 D` | 10 / 4 (4) a unit | OUT0 OUT (8 units), OUT1 vcasn, REF vbp; G2 vcasp, G1 vbp | 2.5 uA a unit |
| Xnmos | MirrorArray of n Device, `D RR 01 RR D` | 2 / 8 a unit | REF and G IBIAS (4 units), OUT0 vbp, OUT1 vcasp | 2.5 uA a unit |
| Xreplica_n | n StackedPair | 2.5 / 15 (4) | D, G2, G1 vcasn | 2.5 uA |
| Xreplica_p | p StackedPair | 2.5 / 10 (1) | D, G2, G1 vcasp | 2.5 uA |

The gate area is 1,071 um², or 1,263 um² with the arrays' dummies. Every device is an
nfet_g5v0d10v5 or pfet_g5v0d10v5, no subcircuit carries m=, and the block holds no ideal element
and no resistor.

Three choices came from the corner runs. The NMOS units are long and narrow, in strong
inversion, because the noise current of the PMOS reference's sink reaches OUT eight times over
through the PMOS mirror; units of 4 / 4 gave 41.6 nV/rtHz at fs, 125 °C, 3.63 V, and 2 / 8 give
33.7. The load's cascode is 4 um long: units of 5 / 2 (2) gave 54 dB at ss, -40 °C, 3.63 V, where
the cascode stands at 1.4 V. The replicas' lower devices are long so that their drops are 0.3 to
0.5 V; with lower devices 4 um long the drops were 0.10 and 0.20 V, M1 and the load's lower
devices stood at their V_DSAT, and the gain was 65 dB at tt, 27 °C, 3.3 V.

## 2. Benches

Both benches feed IBIAS from an ideal 10 uA source of its own, so that VDD's current is the
block's alone, and find the operating point by bisection on the DC level of IN (at most 60
solves) until OUT stands within 1 mV of VDD / 2. A search that ends more than 10 mV away, or a
labelled net more than 0.3 V beyond a rail, prints the state and no figure. Each bench prints
the state it measured for the lead's guard: out_error_mv (the search's final |OUT - VDD / 2|),
in_v, out_v and the labelled nets vbp_v, vcasn_v and vcasp_v.

| bench | method | figures |
|---|---|---|
| ac | AC from 1 Hz to 10 GHz and noise at 1 MHz at the operating point, 1 pF on OUT; H = -V(OUT) / V(IN) | gain_db, gbw_mhz, phase_margin_deg (180 plus the phase of H at unity gain), cin_ff (Im(I_in) / 2πf at 1 MHz), noise_nv_rthz, supply_ua, ibias_v |
| swing | a coarse DC sweep of 100 uV steps over ±10 mV of IN, then a fine one of 2 uV steps from 150 uV outside one 100 V/V crossing to 150 uV outside the other; gain = -dV(OUT)/dV(IN) | swing_v, the width of OUT between the last crossing before the operating point and the first after it |

At 90 dB a fine step moves OUT by 63 mV, some 30 points over 1.8 V, and at 40 dB by 0.2 mV. The
swing bench prints no figure where the gain is not under 100 V/V at both ends of a sweep or not
over it at the operating point.

Signoff's ngspice runs in HSPICE compatibility, which solves every point of a DC sweep afresh.
With a nodeset on vbp 0.2 V off every point fell back to gmin stepping, so both benches solve the
bias nets once and set their nodesets to them (alterparam and reset) before the search. The
swing deck tightens reltol to 1e-6 and vntol to 1 nV, under which the gain read near 40 dB
scatters by under 0.1 V/V from step to step against some 60 V/V with the defaults.

The arithmetic needs no post script. tests/test_cascode_cs_stage.py runs both decks under
ngspice on stand-in stages of ideal elements with known answers (a two-pole stage with phase
margins of 59.8 and 60.2 degrees, a search that cannot reach VDD / 2, a net beyond a rail, gain
curves that cross 40 dB just inside and just outside a 1.8 V range, gain under 40 dB at the
operating point and over it beyond the sweep), and both benches on the built block at tt, 27 °C,
3.3 V through signoff.

## 3. Figures on the schematic

At commit e54a8f9, `signoff sim signoff/cascode_cs_stage.toml ac swing --schematic -j 2` ran
each bench at the nine corners, -40, 27 and 125 °C and 2.97, 3.3 and 3.63 V. The worst of the
81 points of each row is listed below; the rlow and rhigh copies of a corner give the same
figures, since the block holds no resistor and no extracted capacitance.

| row | worst | at | limit | margin |
|---|---|---|---|---|
| gain | 87.08 dB | ff, 125 °C, 2.97 V | at least 70 | 17.1 dB |
| gbw | 29.53 MHz | ss, 125 °C, 2.97 V | at least 20 | 9.5 MHz |
| phase_margin | 72.53 deg | fs, -40 °C, 3.63 V | at least 60 | 12.5 deg |
| cin | 80.68 fF | ff, -40 °C, 2.97 V | at most 100 | 19.3 fF |
| noise | 33.71 nV/rtHz | fs, 125 °C, 3.63 V | at most 50 | 16.3 nV/rtHz |
| swing | 1.997 V | ss, 125 °C, 2.97 V | at least 1.8 | 0.197 V |
| supply | 27.76 uA | ff, 125 °C, 3.63 V | at most 50 | 22.2 uA |
| ibias_v | 1.320 V | fs, -40 °C, 2.97 V | at most 1.8 | 0.48 V |
| area | not measured | | at most 5,000 um² | no layout |

The gain is lowest at the hot fast corner and lowest supply, as R33 foresaw. The noise at its
worst point is mostly the bias: of the output noise power, 33 % comes from the NMOS sink of the
PMOS reference, 31 % from the PMOS reference, 24 % from M1, 8 % from the IBIAS diode and 4.5 %
from the load. M1 alone gives 13.4 nV/rtHz at tt, 27 °C, 3.3 V (9.4 thermal, 9.6 flicker), near the
lower of the plan's two probes.

The run took 2 min 10 s on two cores. An ac run took 0.32 to 0.60 s (0.49 s on average, 40
core-seconds for the 81) and a swing run 1.6 to 4.5 s (2.6 s on average, 210 core-seconds).
