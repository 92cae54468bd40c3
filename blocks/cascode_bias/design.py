# ----------------------------------------------------------------------------------------------
# design.py  cascode bias generator from the library's primitives
# ----------------------------------------------------------------------------------------------
"""cascode_bias: a beta-multiplier reference, a self-cascode V_CAS replica, a start-up circuit
and cascode sink legs, built from nipstack's primitives alone.

`python -m nipstack build cascode_bias` writes build/cascode_bias/cascode_bias.{spice,tcl,mag,gds}.
The netlist and the layout are drawn from the same parts.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from nipstack import magic
from nipstack.analysis import gate_area_for_sigma
from nipstack.primitives import Device, GuardRing, MirrorArray, ResArray, StackedPair
from nipstack.route import (M2_WIRE, M3_PITCH, TRACK_PITCH, VIA2_PAD, Pin, Riser, channel,
                            order_tracks, stack, staircase)
from nipstack.tcl import Cell, transform

NAME = "cascode_bias"
PORTS = ["VDD", "VSS"]

# ---- sizes (um) --------------------------------------------------------------------------------
# Leg unit: 70 um^2 of mirror gate, four a leg (280 um^2). A leg's gate must hold sigma to
# LEG_SIGMA_PCT at the largest g_m/I_D of the margins run (ff_rhigh, -40 C, 2.97 V).
UNIT = {"w": 13.2, "l": 5.3, "lc": 1}
UNIT_UA = 2.5
LEG_SIGMA_PCT = 1.2
GM_OVER_ID_WORST = 17.15     # 1/V
AVT_MV_UM = 8.2
# V_CAS replica: the copy device in triode under a diode-connected cascode, both gates on vcas.
# Its width sets the mirror devices' V_DS (doc/cascode_bias.md, section 3).
REPLICA = {"w": 2.2, "l": 5.3, "lc": 1}
# PMOS mirror: MP1 (core), MP3 (reference stack), MP4 (replica), MP2 (diode, wide-swing); two
# stacked units each, so that every copy stands at one V_SD whatever the supply.
PMOS_UNIT = {"w": 4, "l": 8, "lc": 1}
PMOS_PATTERN = ["D 01R2 D", "D 2R10 D"]
# PMOS cascode bias: a copy of MN1 sinks I_ref from a weak p diode, whose V_SG sets the copies'
# V_SD to about V_DSAT + 0.2 V.
BIAS_P = {"w": 1, "l": 5}
# Beta multiplier: MN1 one device, MN2 K of them, in moderate inversion (W/L = 8 at 2.5 uA). Each
# MN2 device stands under its own cascode, gate on vcas, so that its V_DS no longer follows VDD.
# The cascode is 1.5 um long so that its gate riser stands 0.89 um clear of the drain's.
CORE = {"w": 16, "l": 2}
CORE_CASCODE = 1.5
K = 4
RES = {"w": 0.35, "l": 3.1, "pattern": "D A D", "series": 1}
# Start-up: a weak p stack and the sense device make an inverter of vbn; its output vst gates the
# kick devices, which pull vbp and the PMOS cascodes' gate vbpc down while the reference is off.
PULLUP = {"w": 0.42, "l": 20, "lc": 20}
# The sense gate is 1.2 um long so that its riser stands 0.7 um clear of the drain's and source's.
# The kick device is weak (W/L 0.1), so that the first rush of current stays small: a strong kick
# let ngspice jump vr onto the false branch of the resistor's model (doc/cascode_bias.md, 6).
SENSE = {"w": 5, "l": 1.2}
KICK = {"w": 0.42, "l": 4}
# The cascodes' kick is weaker still: with 0.42/4 its rush lifted vcas to 1.7 V within 50 ns of a
# start at full supply and coupled vst 0.3 V over the supply (fs_rlow, -40 C, 3.63 V).
KICK_CASCODE = {"w": 0.42, "l": 10}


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
    least = gate_area_for_sigma(GM_OVER_ID_WORST, AVT_MV_UM, LEG_SIGMA_PCT)
    if units * UNIT["w"] * UNIT["l"] < least:
        raise ValueError(f"a leg of {units:g} units holds {units * UNIT['w'] * UNIT['l']:.1f} um^2 "
                         f"of mirror gate, under the {least:.1f} um^2 that sigma <= "
                         f"{LEG_SIGMA_PCT} % asks at g_m/I_D = {GM_OVER_ID_WORST} /V")
    c = Circuit(legs, leg_ua)
    sink = {f"OUT{k}": f"OUT{k}" for k in range(legs)}

    # sink legs and the reference stack, wide-swing: the mirror gate on the cascode's drain
    unit = StackedPair("n", **UNIT)
    array = MirrorArray(unit, leg_pattern(legs, int(units)), legs=legs, common_centroid=True)
    c.add("Xlegs", array, **sink, REF="vbn", G2="vcas", G1="vbn", S="VSS", B="VSS")

    # V_CAS replica
    replica = StackedPair("n", **REPLICA)
    c.add("Xreplica", replica, D="vcas", G2="vcas", G1="vcas", S="VSS", B="VSS")

    # PMOS mirror, cascoded, the diode wide-swing as the reference stack is
    pmos = MirrorArray(StackedPair("p", **PMOS_UNIT), PMOS_PATTERN, legs=3, common_centroid=True)
    c.add("Xpmos", pmos, OUT0="vbr", OUT1="vbn", OUT2="vcas", REF="vbp", G2="vbpc", G1="vbp",
          S="VDD", B="VDD")

    # beta multiplier: MN1 diode, MN2 of K cascoded devices over R
    core = Device("n", **CORE)
    c.add("Xmn1", core, D="vbr", G="vbr", S="VSS", B="VSS")
    for i in range(K):
        c.add(f"Xmn2_{i}", StackedPair("n", **CORE, lc=CORE_CASCODE), D="vbp", G2="vcas",
              G1="vbr", S="vr", B="VSS")

    # PMOS cascode bias
    c.add("Xmnb", core, D="vbpc", G="vbr", S="VSS", B="VSS")
    c.add("Xmpb", Device("p", **BIAS_P), D="vbpc", G="vbpc", S="VDD", B="VDD")
    res = ResArray(**RES)
    c.add("Xres", res, A_P="vr", A_N="VSS", B="VSS")

    # start-up
    c.add("Xpullup", StackedPair("p", **PULLUP), D="vst", G2="vbn", G1="vbn", S="VDD", B="VDD")
    c.add("Xsense", Device("n", **SENSE), D="vst", G="vbn", S="VSS", B="VSS")
    c.add("Xkick", Device("n", **KICK), D="vbp", G="vst", S="VSS", B="VSS")
    c.add("Xkickc", Device("n", **KICK_CASCODE), D="vbpc", G="vst", S="VSS", B="VSS")
    return c


# ------------------------------------------------------------------------------------------------
# layout
# ------------------------------------------------------------------------------------------------
REGION_GAP = 3000        # ring to ring
COLUMN_RISE = 600        # an array column's m1 runs this far on to its via, clear of the m2 lines
DEVICE_GAP = 1000        # strip to strip in a row of devices
STACK_GAP = 2000         # a stack beside or above an array
REPLICA_GAP = 1000       # the replica to the legs' array and to the rail straps
RING_PIN_IN = 800        # a ring's riser, this far in from the ring's corner
CHANNEL_GAP = 600        # riser foot to the nearest track
SHIFT_LIMIT = 20000      # the upper row's search for an order of tracks
EDGE_OVERHANG = 300      # a port's track past the rings, beyond their hvi
TRACKS = ["VSS", "VDD", "vbn", "vcas", "vbp", "vbr", "vr", "vst", "vbpc"]


@dataclass
class Region:
    """A ring and what it holds: direct pins rise at once, column pins climb a staircase."""
    cell: Cell
    ring: GuardRing
    direct: list[Pin] = field(default_factory=list)
    columns: list[Pin] = field(default_factory=list)


def part(c: Circuit, name: str) -> Part:
    return next(p for p in c.parts if p.name == name)


def nets_of(p: Part) -> dict[str, str]:
    return dict(zip(p.primitive.ports, p.nets))


def column_pins(cell: Cell, array: MirrorArray, nets: dict[str, str], x: int, y: int) -> list[Pin]:
    """Each right-hand column run up past the array's m2 lines, a pin at its end."""
    pins = []
    for port in array.right_nets:
        x0, _, x1, y1 = array.right_line(port)
        cell.box("metal1", x + x0, y + y1 - 10, x + x1, y + y1 + COLUMN_RISE + 160)
        pins.append(Pin(nets[port], x + (x0 + x1) // 2, y + y1 + COLUMN_RISE))
    return pins


def device_pins(cell: Cell, dev: StackedPair, nets: dict[str, str], x: int, y: int,
                skip: tuple[str, ...] = ()) -> list[Pin]:
    """A pin at the top of each drain and source column and at the middle of each gate head."""
    pins = []
    for port in dev.ports:
        if port in ("B",) + skip:
            continue
        t = dev.terminal(port)
        cx = (t.x0 + t.x1) // 2 // 5 * 5
        cy = (t.y1 - 160) if port in ("S", "D") else (t.y0 + t.y1) // 2 // 5 * 5
        pins.append(Pin(nets[port], x + cx, y + cy))
    return pins


def bridge(cell: Cell, dev: StackedPair, gate: str, x: int, y: int) -> None:
    """m1 from a gate head to the drain column beside it (a diode), clear of the source."""
    g, d = dev.terminal(gate), dev.terminal("D")
    cell.box("metal1", x + g.x1 - 230, y + g.y0, x + d.x1, y + g.y1)
    if g.y0 < 0:
        cell.box("metal1", x + d.x0, y + g.y0, x + d.x1, y + d.y0 + 300)
    else:
        cell.box("metal1", x + d.x0, y + d.y1 - 300, x + d.x1, y + g.y1)


def ringed(name: str, content: Cell, kind: str, net: str, direct: list[Pin],
           columns: list[Pin] | None = None, array: MirrorArray | None = None) -> Region:
    """The content in its ring, an array's first dummies strapped to it, and the ring's riser."""
    ring = GuardRing.around(content, kind, net=net)
    cell = Cell(name)
    cell.use(ring.cell(), 0, 0, name="xring")
    cell.use(content, 0, 0, name="xcontent")
    region = Region(cell, ring, list(direct), list(columns or []))
    if array is not None:
        for tie in array.ring_ties(ring):
            cell.box("metal1", *tie)
    ring_pin(region)
    return region


def ring_pin(region: Region) -> None:
    """The ring's riser on its top side, the first place from the left clear of every other."""
    ring = region.ring
    X0, _, X1, Y1 = ring.outer
    # the via's m1 pad sits on the ring's inner edge and overhangs it outward
    y = Y1 - ring.m1_inset - (ring.width - 2 * ring.m1_inset) + 160
    taken = [p.x for p in region.direct]
    if region.columns:
        taken += [p.x for p in region.columns]
        taken += [max(taken) + 700 * (k + 1) for k in range(len(region.columns))]
    for x in range(X0 + RING_PIN_IN, X1 - RING_PIN_IN, 50):
        if all(abs(x - t) >= 700 for t in taken):
            region.direct.insert(0, Pin(ring.net, x, y))
            return
    raise ValueError(f"no place on the ring of {region.cell.name} for its riser")


def array_content(name: str, p: Part) -> tuple[Cell, MirrorArray, list[Pin]]:
    """A region's content with an array at its origin, and the array's column pins."""
    content = Cell(name)
    content.use(p.primitive.cell(), 0, 0, name=p.name.lower())
    return content, p.primitive, column_pins(content, p.primitive, nets_of(p), 0, 0)


def legs_region(c: Circuit) -> Region:
    replica = part(c, "Xreplica")
    rep = replica.primitive
    content, array, columns = array_content("cascode_bias_nmos", part(c, "Xlegs"))

    # The replica stands turned on end at the array's left, between the rows' rail straps, so
    # that the ring stays within the ring check's 5 um of the array and LU.2's reach of its rows.
    holder = Cell("cascode_bias_replica")
    holder.use(rep.cell(), 0, 0, name="xstack")
    bridge(holder, rep, "G1", 0, 0)
    bridge(holder, rep, "G2", 0, 0)
    hx0, hy0, hx1, hy1 = holder.bbox()
    ax0, _, _, _ = array.cell().bbox()
    straps = sorted(array.rail_plates(), key=lambda r: r[1])
    low, high = straps[0][3], straps[1][1]
    # turned by E, (x, y) goes to (X + y, Y - x)
    X = ax0 - REPLICA_GAP - hy1
    Y = (low + high + (hx1 - hx0)) // 2 // 5 * 5 + hx0
    if Y - (hx1 - hx0) < low + REPLICA_GAP // 2 or Y > high - REPLICA_GAP // 2:
        raise ValueError("the replica does not fit between the array's rail straps")
    use = content.use(holder, X, Y, orient="E", name="xreplica")
    # S and D at opposite ends of their columns, which the turn lays along x
    nets = nets_of(replica)
    s, d, g1 = rep.terminal("S"), rep.terminal("D"), rep.terminal("G1")
    d_y = d.y0 + 160
    if s.y1 - 160 - d_y < M3_PITCH:
        # A narrow replica's columns are too short for two risers, so D rises from the end of
        # G1's bridge, which runs the drain's metal 1 on past the gate head below.
        if g1.y0 > 0:
            raise ValueError("the replica's columns are too short for its risers")
        d_y = g1.y0 + 160
    direct = [Pin(nets["S"], *transform(use, (s.x0 + s.x1) // 2 // 5 * 5, s.y1 - 160)),
              Pin(nets["D"], *transform(use, (d.x0 + d.x1) // 2 // 5 * 5, d_y))]

    return ringed("cascode_bias_nmos_ring", content, "p", "VSS", direct, columns, array)


def pmos_region(c: Circuit) -> Region:
    pullup = part(c, "Xpullup")
    stack_p = pullup.primitive
    content, array, columns = array_content("cascode_bias_pmos", part(c, "Xpmos"))

    # the pull-up and the cascode bias's p diode above the array, left of its columns
    _, _, _, top = array.cell().bbox()
    py = top + STACK_GAP - stack_p.terminal("G1").y0
    content.use(stack_p.cell(), 0, py, name="xpullup")
    direct = device_pins(content, stack_p, nets_of(pullup), 0, py)
    diode = part(c, "Xmpb")
    dx = stack_p.length + DEVICE_GAP
    dy = top + STACK_GAP - diode.primitive.terminal("G").y0
    content.use(diode.primitive.cell(), dx, dy, name="xmpb")
    bridge(content, diode.primitive, "G", dx, dy)
    direct += device_pins(content, diode.primitive, nets_of(diode), dx, dy, skip=("G",))

    return ringed("cascode_bias_pmos_ring", content, "n", "VDD", direct, columns, array)


def core_region(c: Circuit) -> Region:
    """MN1, the MN2 stacks and the cascode bias's sink in one row; the start-up's small n devices
    stacked in a column at its right, each shifted until its pins clear every other riser."""
    content = Cell("cascode_bias_core")
    direct, x = [], 0
    for name in ["Xmn1"] + [f"Xmn2_{i}" for i in range(K)] + ["Xmnb"]:
        p = part(c, name)
        dev = p.primitive
        content.use(dev.cell(), x, 0, name=name.lower())
        if name == "Xmn1":
            bridge(content, dev, "G", x, 0)
            direct += device_pins(content, dev, nets_of(p), x, 0, skip=("G",))
        else:
            direct += device_pins(content, dev, nets_of(p), x, 0)
        x += dev.length + DEVICE_GAP

    # small devices, longest at the bottom
    column, y = x, None
    for name in ["Xkickc", "Xkick", "Xsense"]:
        p = part(c, name)
        dev = p.primitive
        _, dy0, _, dy1 = dev.cell().bbox()
        y = (content.bbox()[1] - dy0) if y is None else y - dy0
        x = column
        while not all(abs(t.x - d.x) >= M3_PITCH
                      for t in device_pins(Cell("trial"), dev, nets_of(p), x, y) for d in direct):
            x += 50
        content.use(dev.cell(), x, y, name=name.lower())
        direct += device_pins(content, dev, nets_of(p), x, y)
        y += dy1 + DEVICE_GAP
    return ringed("cascode_bias_core_ring", content, "p", "VSS", direct)


def res_region(c: Circuit) -> Region:
    """R in its p ring; A_N strapped up to the ring, the dummies to its sides."""
    p = part(c, "Xres")
    array = p.primitive
    content = Cell("cascode_bias_res")
    content.use(array.cell(), 0, 0, name="xres")
    # A_P rises from its head; the ring's riser keeps clear of that x, where A_N's strap runs
    x0, y0, x1, y1 = array.terminal("A_P")
    pin = Pin(nets_of(p)["A_P"], (x0 + x1) // 2, (y0 + y1) // 2)
    region = ringed("cascode_bias_res_ring", content, "p", "VSS", [pin])
    X0, _, X1, Y1 = region.ring.outer
    inset = region.ring.m1_inset

    # A_N to the ring's top side, the dummies to its left and right sides
    x0, y0, x1, y1 = array.terminal("A_N")
    region.cell.box("metal1", x0, y0, x1, Y1 - inset)
    middle = sum(array.body) // 2 // 10 * 10
    for dx0, _, dx1, _ in array.dummy_ties().values():
        if dx0 < array.pitch:
            region.cell.box("metal1", X0 + inset, middle, dx1, middle + 200)
        else:
            region.cell.box("metal1", dx0, middle, X1 - inset, middle + 200)
    return region


def assembly(region: Region, name: str, exits: tuple[str, ...] = ()) -> tuple[Cell, list[Riser]]:
    """A region at the origin with its via stacks and staircase, and its risers' feet. The
    staircase's nets in exits run on past the region and the risers to the assembly's edge."""
    cell = Cell(name)
    bx0, by0, bx1, _ = region.cell.bbox()
    ox, oy = -bx0, -by0
    cell.use(region.cell, ox, oy, name="xregion")
    risers = [stack(cell, Pin(p.net, p.x + ox, p.y + oy)) for p in region.direct]
    if region.columns:
        moved = [Pin(p.net, p.x + ox, p.y + oy) for p in region.columns]
        floor = max(p.y for p in moved) + 500
        spread = max(p.x for p in moved) + 700
        last = spread + (len(moved) - 1) * M3_PITCH + VIA2_PAD // 2
        edge = max(last, bx1 + ox) + EDGE_OVERHANG
        ends = {net: edge - M2_WIRE // 2 for net in exits}
        risers += staircase(cell, moved, floor, spread, ends)
    return cell, risers


def placed(top: Cell, part_: tuple[Cell, list[Riser]], x: int, y: int, orient: str,
           name: str) -> tuple[tuple[int, int, int, int], list[Riser]]:
    """An assembly used in top, its box and its risers in top's coordinates."""
    cell, risers = part_
    use = top.use(cell, x, y, orient=orient, name=name)
    x0, y0, x1, y1 = cell.bbox()
    corners = [transform(use, x0, y0), transform(use, x1, y1)]
    box = (min(p[0] for p in corners), min(p[1] for p in corners),
           max(p[0] for p in corners), max(p[1] for p in corners))
    return box, [Riser(r.net, *transform(use, r.x, r.y)) for r in risers]


def layout(c: Circuit) -> Cell:
    """The legs' and the resistor's regions under the channel, the PMOS and the core's over it,
    turned so that their pins face it. The legs' region is mirrored, so that its staircase
    stands at the cell's left edge, where the outputs leave it on their jogs."""
    outs = [f"OUT{k}" for k in range(c.legs)]
    legs = assembly(legs_region(c), "cascode_bias_legs", exits=tuple(outs))
    res = assembly(res_region(c), "cascode_bias_resistor")
    pmos = assembly(pmos_region(c), "cascode_bias_pmos_mirror")
    core = assembly(core_region(c), "cascode_bias_core_row")

    # row below the channel, from the left edge at x = 0
    top = Cell(NAME)
    _, _, lx1, _ = legs[0].bbox()
    legs_box, below = placed(top, legs, lx1, 0, "FN", "xlegs")
    exits = {r.net: r for r in below if r.net in outs}
    below = [r for r in below if r.net not in outs]
    rx0, _, _, _ = res[0].bbox()
    res_box, more = placed(top, res, legs_box[2] + REGION_GAP - rx0, 0, "N", "xres")
    below += more
    base = max(r.y for r in below) + CHANNEL_GAP
    upper = base + (len(TRACKS) - 1) * TRACK_PITCH

    # row above, turned over, shifted right until the close risers allow an order of tracks
    def above(shift: int) -> tuple[Cell, list, list[Riser], list[str]]:
        trial = Cell(NAME)
        boxes, risers, x = [], [], EDGE_OVERHANG + shift
        for name, part_ in (("xpmos", pmos), ("xcore", core)):
            cell, feet = part_
            bx0, _, _, _ = cell.bbox()
            y = upper + CHANNEL_GAP + max(r.y for r in feet)
            box, moved = placed(trial, part_, x - bx0, y, "FS", name)
            boxes.append(box)
            risers += moved
            x = box[2] + REGION_GAP
        return trial, boxes, risers, order_tracks(below + risers, base, TRACKS)

    for shift in range(0, SHIFT_LIMIT, 50):
        try:
            trial, boxes, risers, tracks = above(shift)
            break
        except ValueError:
            continue
    else:
        raise ValueError(f"no shift of the upper row under {SHIFT_LIMIT} nm gives an order of tracks")
    for use in trial.uses:
        top.use(use.cell, use.x, use.y, orient=use.orient, name=use.name)

    # channel, supplies to the left edge
    channel_tracks = channel(top, below + risers, tracks, base, left_edge={"VDD": 0, "VSS": 0})

    # ports in the subcircuit's order, on the cell's left edge; inner nets by name
    for index, net in enumerate(c.ports):
        if net in exits:
            y = exits[net].y
            top.label(net, "metal2", 0, y - M2_WIRE // 2, 400, y + M2_WIRE // 2, port=index)
        else:
            _, y0, _, y1 = channel_tracks[net]
            top.label(net, "metal2", 0, y0, 400, y1, port=index)
    for net in TRACKS[2:]:
        x0, y0, x1, y1 = channel_tracks[net]
        top.label(net, "metal2", x0, y0, x0 + 400, y1)
    return top


def build(out: Path) -> None:
    out = magic.fresh_folder(out)
    c = circuit()
    (out / f"{NAME}.spice").write_text(c.spice())
    magic.build(layout(c), out, gds=True)
