# ----------------------------------------------------------------------------------------------
# design.py  cascode common-source stage from the library's primitives
# ----------------------------------------------------------------------------------------------
"""cascode_cs_stage: an NMOS input under its cascode, a cascoded PMOS load, and the bias that
IBIAS sets, built from nipstack's primitives alone.

`python -m nipstack build cascode_cs_stage` writes build/cascode_cs_stage/cascode_cs_stage.spice.
The layout is not drawn yet.
"""
from __future__ import annotations

from pathlib import Path

from nipstack import analysis, magic
from nipstack.primitives import Device, MirrorArray, StackedPair

NAME = "cascode_cs_stage"
PORTS = ["VDD", "VSS", "IN", "OUT", "IBIAS"]

# ---- sizes (um) --------------------------------------------------------------------------------
# Input M1 under its cascode M2 on one strip, the middle node uncontacted. M1 stays short for the
# input capacitance; M2's length and the load's carry the gain.
INPUT = {"w": 20, "l": 1, "lc": 4}
# PMOS mirror of 2.5 uA units: the load of 20 uA (leg 0), the feed of the NMOS replica (leg 1)
# and the wide-swing reference R, whose lower gate is on its own drain. A load cascode 2 um long
# (units of 5/2/2) gave 54 dB at ss, -40 C, 3.63 V, where it stands at 1.4 V.
PMOS_UNIT = {"w": 10, "l": 4, "lc": 4}
PMOS_PATTERN = "D 0000 1R 0000 D"
# NMOS mirror of 2.5 uA units: IBIAS on the reference R, the sinks of the PMOS reference (leg 0)
# and of the PMOS replica (leg 1). Leg 0's noise current reaches OUT eight times over through the
# PMOS mirror, so the units are long and narrow, in strong inversion, for a low g_m.
NMOS_UNIT = {"w": 2, "l": 8}
NMOS_PATTERN = "D RR 01 RR D"
# Cascode gate replicas at 2.5 uA: a diode-connected cascode at the current for its W/L of the
# stage's own, on a long device whose gate is also on the replica's gate, so that it runs in
# triode. Its drop sets M1's V_DS (0.24 to 0.38 V over the 81 points) and the load's V_SD (0.40
# to 0.57 V), each at least 0.14 V over its V_DSAT.
NMOS_REPLICA = {"w": 2.5, "l": 15, "lc": 4}
PMOS_REPLICA = {"w": 2.5, "l": 10, "lc": 1}


# ---- sizing from the hand engine ---------------------------------------------------------------
# The load's current is the least whole number of units whose g_m1 meets the GBW row with the
# margin below at M1's lowest g_m/I_D over the corners, 9.6 /V (29.5 MHz into 1.038 pF at 20 uA,
# ss, 125 C, 2.97 V, schematic run of 8f6f607). C_in from M1's and M2's own values at tt, 27 C,
# 3.3 V (hand bench of 78f9fc7).
UNIT_CURRENT   = 2.5e-6     # A
GBW_LIMIT      = 20e6       # Hz
GBW_MARGIN     = 1.25
GM_OVER_ID_LOW = 9.6        # /V
LOAD_C         = 1e-12 + 38.3e-15
CGS1, CGD1     = 34.47e-15, 11.58e-15
GM1, GM2       = 260.0e-6, 138.5e-6
CIN_LIMIT      = 100e-15


def load_units() -> int:
    """Units of the load for GBW_LIMIT times GBW_MARGIN at GM_OVER_ID_LOW, an even count so
    that the load's units stand half on each side of the reference."""
    units = 1
    while analysis.gbw_hz(GM_OVER_ID_LOW * units * UNIT_CURRENT, LOAD_C) < GBW_LIMIT * GBW_MARGIN:
        units += 1
    return units + units % 2


def check_sizes() -> None:
    """The drawn load and M1 against the hand engine's figures."""
    drawn = PMOS_PATTERN.count("0")
    if drawn != load_units():
        raise ValueError(f"PMOS_PATTERN holds {drawn} load units, the GBW row asks {load_units()}")
    cin = analysis.cascode_input_cap(CGS1, CGD1, GM1, GM2)
    if cin >= CIN_LIMIT:
        raise ValueError(f"C_in by hand is {cin * 1e15:.1f} fF, not under {CIN_LIMIT * 1e15:g} fF")


def circuit() -> list[tuple[str, object, dict[str, str]]]:
    """(instance, primitive, nets by port) of every part, in netlist order."""
    check_sizes()
    pmos = MirrorArray(StackedPair("p", **PMOS_UNIT), PMOS_PATTERN, legs=2)
    nmos = MirrorArray(Device("n", **NMOS_UNIT), NMOS_PATTERN, legs=2)
    return [
        # signal path
        ("Xinput", StackedPair("n", **INPUT),
         {"D": "OUT", "G2": "vcasn", "G1": "IN", "S": "VSS", "B": "VSS"}),
        ("Xpmos", pmos,
         {"OUT0": "OUT", "OUT1": "vcasn", "REF": "vbp", "G2": "vcasp", "G1": "vbp",
          "S": "VDD", "B": "VDD"}),

        # bias
        ("Xnmos", nmos,
         {"OUT0": "vbp", "OUT1": "vcasp", "REF": "IBIAS", "G": "IBIAS", "S": "VSS", "B": "VSS"}),
        ("Xreplica_n", StackedPair("n", **NMOS_REPLICA),
         {"D": "vcasn", "G2": "vcasn", "G1": "vcasn", "S": "VSS", "B": "VSS"}),
        ("Xreplica_p", StackedPair("p", **PMOS_REPLICA),
         {"D": "vcasp", "G2": "vcasp", "G1": "vcasp", "S": "VDD", "B": "VDD"}),
    ]


def netlist() -> str:
    """The block's subcircuit and every primitive's own, each written once."""
    parts = circuit()
    definitions: dict[str, str] = {}
    lines = []
    for instance, primitive, nets in parts:
        if sorted(nets) != sorted(primitive.ports):
            raise ValueError(f"{instance}: nets {sorted(nets)} against the ports "
                             f"{primitive.ports} of {primitive.name}")
        text = primitive.spice().rstrip("\n")
        if definitions.setdefault(primitive.name, text) != text:
            raise ValueError(f"two primitives named {primitive.name} differ")
        lines.append(f"{instance} {' '.join(nets[p] for p in primitive.ports)} {primitive.name}")
    return "\n".join([f"* {NAME}: cascode common-source stage, written by "
                      f"blocks/{NAME}/design.py",
                      *definitions.values(),
                      f".subckt {NAME} {' '.join(PORTS)}",
                      *lines,
                      f".ends {NAME}"]) + "\n"


def build(out: Path) -> None:
    out = magic.fresh_folder(out)
    (out / f"{NAME}.spice").write_text(netlist())
