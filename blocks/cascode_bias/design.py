# ----------------------------------------------------------------------------------------------
# design.py  cascode bias generator from the library's primitives
# ----------------------------------------------------------------------------------------------
"""cascode_bias: a beta-multiplier reference, a self-cascode V_CAS replica, a start-up circuit
and cascode sink legs, built from nipstack's primitives alone.

`python -m nipstack build cascode_bias` writes build/cascode_bias/cascode_bias.spice.
"""
from __future__ import annotations

import shutil
from dataclasses import dataclass, field
from pathlib import Path

from nipstack.primitives import Device, MirrorArray, ResArray, StackedPair

NAME = "cascode_bias"
PORTS = ["VDD", "VSS"]

# ---- sizes (um) --------------------------------------------------------------------------------
# Leg unit: 70 um^2 of mirror gate, four a leg (280 um^2), for sigma <= 1.2 % at g_m/I_D = 17 /V.
UNIT = {"w": 13.2, "l": 5.3, "lc": 1}
UNIT_UA = 2.5
# V_CAS replica: the copy device in triode under a diode-connected cascode, both gates on vcas.
# Its width sets the mirror devices' V_DS (doc/cascode_bias.md, section 3).
REPLICA = {"w": 2.2, "l": 5.3, "lc": 1}
# PMOS mirror: MP1 (core), MP3 (reference stack), MP4 (replica), MP2 (diode); two units each.
PMOS_UNIT = {"w": 4, "l": 8}
PMOS_PATTERN = ["D 012 RR 210 D"]
# Beta multiplier: MN1 one device, MN2 K of them, in weak inversion (W/L = 8 at 2.5 uA).
CORE = {"w": 16, "l": 2}
K = 4
RES = {"w": 0.35, "l": 3.1, "pattern": "D A D", "series": 1}
# Start-up: a weak p stack and the sense device make an inverter of vbn; its output vst gates the
# kick device, which pulls vbp down while the reference is off.
PULLUP = {"w": 0.42, "l": 20, "lc": 20}
SENSE = {"w": 5, "l": 1}
KICK = {"w": 1, "l": 1}


@dataclass
class Part:
    """One instance of a primitive: its name, the primitive and its nets in port order."""
    name: str
    primitive: object
    nets: list[str]


@dataclass
class Circuit:
    """The block's parts, in netlist order."""
    legs: int
    leg_ua: float
    parts: list[Part] = field(default_factory=list)

    def add(self, name: str, primitive, **nets: str) -> Part:
        missing = [p for p in primitive.ports if p not in nets]
        extra = [n for n in nets if n not in primitive.ports]
        if missing or extra:
            raise ValueError(f"{name}: ports {missing} not connected, {extra} not ports of "
                             f"{primitive.name}")
        part = Part(name, primitive, [nets[p] for p in primitive.ports])
        self.parts.append(part)
        return part

    @property
    def ports(self) -> list[str]:
        return PORTS + [f"OUT{k}" for k in range(self.legs)]

    def spice(self) -> str:
        subcircuits: dict[str, str] = {}
        for part in self.parts:
            text = part.primitive.spice()
            if subcircuits.setdefault(part.primitive.name, text) != text:
                raise ValueError(f"two primitives named {part.primitive.name} differ")
        lines = [f"* {NAME}: cascode bias generator, {self.legs} sinks of {self.leg_ua:g} uA, "
                 f"written by blocks/cascode_bias/design.py",
                 *subcircuits.values(),
                 f".subckt {NAME} {' '.join(self.ports)}"]
        lines += [f"{p.name} {' '.join(p.nets)} {p.primitive.name}" for p in self.parts]
        lines.append(f".ends {NAME}")
        return "\n".join(line.rstrip("\n") for line in lines) + "\n"


def leg_pattern(legs: int, units: int) -> list[str]:
    """Rows of a 2-D common centroid: each row holds two units a leg, mirrored about its
    middle; the reference unit sits at the middle of the middle row, dummies elsewhere."""
    if units % 2:
        raise ValueError(f"{units} units a leg: the common-centroid rows need an even number")
    order = "".join(str(k) for k in range(legs))
    rows = []
    for r in range(units // 2):
        middle = "R" if r == (units // 2 - 1) // 2 else "D"
        half = order if r % 2 == 0 else order[::-1]
        rows.append(f"D {half} {middle} {half[::-1]} D")
    return rows


def circuit(legs: int = 4, leg_ua: float = 10.0) -> Circuit:
    """The block's parts; leg_ua must be an even number of 2.5 uA units."""
    if isinstance(legs, bool) or not isinstance(legs, int) or not 1 <= legs <= 10:
        raise ValueError(f"legs = {legs!r} is not a whole number from 1 to 10")
    units = leg_ua / UNIT_UA
    if not units.is_integer() or units < 2 or units % 2:
        raise ValueError(f"leg_ua = {leg_ua!r}: a leg is an even number of {UNIT_UA} uA units")
    c = Circuit(legs, leg_ua)
    sink = {f"OUT{k}": f"OUT{k}" for k in range(legs)}

    # sink legs and the reference stack, wide-swing: the mirror gate on the cascode's drain
    unit = StackedPair("n", **UNIT)
    array = MirrorArray(unit, leg_pattern(legs, int(units)), legs=legs, common_centroid=True)
    c.add("Xlegs", array, **sink, REF="vbn", G2="vcas", G1="vbn", S="VSS", B="VSS")

    # V_CAS replica
    replica = StackedPair("n", **REPLICA)
    c.add("Xreplica", replica, D="vcas", G2="vcas", G1="vcas", S="VSS", B="VSS")

    # PMOS mirror
    pmos = MirrorArray(Device("p", **PMOS_UNIT), PMOS_PATTERN, legs=3, common_centroid=True)
    c.add("Xpmos", pmos, OUT0="vbr", OUT1="vbn", OUT2="vcas", REF="vbp", G="vbp", S="VDD", B="VDD")

    # beta multiplier: MN1 diode, MN2 of K devices over R
    core = Device("n", **CORE)
    c.add("Xmn1", core, D="vbr", G="vbr", S="VSS", B="VSS")
    for i in range(K):
        c.add(f"Xmn2_{i}", core, D="vbp", G="vbr", S="vr", B="VSS")
    res = ResArray(**RES)
    c.add("Xres", res, A_P="vr", A_N="VSS", B="VSS")

    # start-up
    c.add("Xpullup", StackedPair("p", **PULLUP), D="vst", G2="vbn", G1="vbn", S="VDD", B="VDD")
    c.add("Xsense", Device("n", **SENSE), D="vst", G="vbn", S="VSS", B="VSS")
    c.add("Xkick", Device("n", **KICK), D="vbp", G="vst", S="VSS", B="VSS")
    return c


def build(out: Path) -> None:
    out = Path(out)
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    (out / f"{NAME}.spice").write_text(circuit().spice())
