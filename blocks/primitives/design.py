# ----------------------------------------------------------------------------------------------
# design.py  test cells of the primitives, each in its ring
# ----------------------------------------------------------------------------------------------
"""Test cells of the primitives, signed off by signoff/primitives.toml.

`python -m nipstack build primitives` writes build/primitives/CELL.{tcl,mag,gds,spice}.
"""
from __future__ import annotations

from pathlib import Path

from nipstack import magic
from nipstack.primitives import Device, DiffPair, GuardRing, MirrorArray, ResArray, StackedPair
from nipstack.primitives.unit_array import UnitArray
from nipstack.tcl import Cell

# ---- sizes -------------------------------------------------------------------------------------
# Four units make a leg of 260 um^2 of mirror gate, over the 250 um^2 of design-review row R3.
UNIT = {"w": 10, "l": 6.5, "lc": 1}
LEAST = {"w": 0.42, "l": 0.5, "lc": 0.5}
RAIL = {"n": "VSS", "p": "VDD"}

# Stacks whose rings failed m1.5 at their corners before the ring drew its own mcon cuts
# (kind, w, l, lc in um, middle node contacted).
RING_CASES = [
    ("n", 17.9, 7.08, 5.9, False),
    ("n", 14.28, 3.41, 3.41, True),
    ("p", 9.88, 4.8, 2.59, True),
    ("p", 10.72, 2.38, 3.94, True),
    ("n", 17.45, 6.25, 2.04, False),
    ("p", 11.22, 0.86, 4.39, False),
    ("p", 17.16, 9.82, 1.56, False),
    ("p", 7.52, 1.1, 5.2, True),
]

# Mirror arrays: four legs of four stack units, 2-D common centroid with the reference at the
# centre, and a plain PMOS mirror of four outputs, interdigitated.
MIRROR_N = ["D 0123 R 3210 D", "D 3210 D 0123 D"]
MIRROR_P_UNIT = {"w": 10, "l": 4}
MIRROR_P = ["D 0123 R 3210 D"]

# Differential pairs: an n pair of 5/1 um units, 2-D common centroid over a tail row, and a p
# pair interdigitated.
PAIR_UNIT = {"w": 5, "l": 1}
PAIR_N = ["D AB BA D", "D BA AB D", "D TTTT D"]
PAIR_P = ["D ABBA D"]

# Latch-up reach (LU.2, LU.3): three rows of 10 um units leave the middle row over 15 um from
# the ring, so the arrays draw tap strips between rows; rows of 30 um units are too tall for
# that, so the wide arrays draw them between columns. The stacks are the widest at
# l = lc = 15 um that a ring alone reaches.
LU_MIRROR = ["D 0110 D", "D 1001 D", "D 0110 D"]
LU_PAIR = ["D ABBA D", "D BAAB D", "D ABBA D"]
LU_WIDE = ["D 0101 1010 D"]
LU_WIDE_PAIR = ["D ABBA BAAB D"]
LU_STACK = {"w": 28.52, "l": 15, "lc": 15}

# Resistor arrays: eight 0.35 x 10 um units in series, one dummy at each end; and two matched
# resistors of 0.69 x 4 um units interleaved, each two strings of two in parallel.
RES = {"w": 0.35, "l": 10, "pattern": "D AAAAAAAA D", "series": 8}
RES_PAIR = {"w": 0.69, "l": 4, "pattern": "D ABBA BAAB D", "series": 2}

# Ring sweep: the box grows by one grid step a ring through a whole mcon pitch (0.36 um), which
# also spans the licon pitch (0.34 um), so every residue of both cut rows is drawn.
SWEEP_BASE = 2000
SWEEP_STEPS = 72
SWEEP_COLUMNS = 9
SWEEP_GAP = 3000


def label_rail(top: Cell, ring: GuardRing, port: int) -> None:
    """The ring's net as a port, on its metal 1 at the lower-left corner."""
    x0, y0, _, _ = ring.outer
    inset, t = ring.m1_inset, ring.width - 2 * ring.m1_inset
    top.label(ring.net, "metal1", x0 + inset, y0 + inset, x0 + inset + t, y0 + inset + t, port=port)


def wrapper(cell_name: str, what: str, body: str, ports: list[str], joined: list[str],
            inner: str) -> str:
    """The test cell's netlist: the parts, then one instance of the inner cell."""
    return (f"* {cell_name}: {what} in its guard ring, written by blocks/primitives/design.py\n"
            + body
            + f".subckt {cell_name} {' '.join(ports)}\n"
            f"X1 {' '.join(joined)} {inner}\n"
            f".ends {cell_name}\n")


def ringed_stack(cell_name: str, kind: str, w: float, l: float, lc: float,
                 contact_mid: bool = False) -> tuple[Cell, str]:
    """A StackedPair in its guard ring, source strapped to the ring; (layout, netlist)."""
    sp = StackedPair(kind, w=w, l=l, lc=lc, contact_mid=contact_mid)
    rail = RAIL[kind]
    ring = GuardRing.around(sp.cell(), "p" if kind == "n" else "n", net=rail)
    top = Cell(cell_name)
    top.use(ring.cell(), 0, 0, name="xring")
    top.use(sp.cell(), 0, 0, name="x1")

    # source to the ring
    s = sp.terminal("S")
    rx0, _, _, _ = ring.outer
    top.box("metal1", rx0 + ring.m1_inset, s.y0, s.x1, s.y1)

    # ports in subcircuit order
    ports = ["D", "G2"] + (["M"] if contact_mid else []) + ["G1"]
    for i, net in enumerate(ports):
        tm = sp.terminal(net)
        top.label(net, "metal1", tm.x0, tm.y0, tm.x1, tm.y1, port=i)
    label_rail(top, ring, len(ports))
    ports.append(rail)
    return top, wrapper(cell_name, f"StackedPair {kind}", sp.spice() + ring.spice(), ports,
                        ports + [rail], sp.name)


def ringed_array(cell_name: str, array: UnitArray) -> tuple[Cell, str]:
    """A MirrorArray or DiffPair in its guard ring, first dummies strapped to the ring."""
    rail = RAIL[array.kind]
    ring = GuardRing.around(array.cell(), "p" if array.kind == "n" else "n", net=rail)
    top = Cell(cell_name)
    top.use(ring.cell(), 0, 0, name="xring")
    top.use(array.cell(), 0, 0, name="xarray")

    # first dummy of each row and every strip to the ring
    for tie in array.ring_ties(ring):
        top.box("metal1", *tie)

    # ports on the right-hand columns, rail on the ring
    ports = [p for p in array.ports if p in array.right_nets]
    for i, net in enumerate(ports):
        x0, y0, x1, _ = array.right_line(net)
        top.label(net, "metal1", x0, y0, x1, y0 + (x1 - x0), port=i)
    label_rail(top, ring, len(ports))
    ports.append(rail)
    joined = [p if p in ports else rail for p in array.ports]
    return top, wrapper(cell_name, f"{type(array).__name__} {array.text}", array.spice() + ring.spice(),
                        ports, joined, array.name)


def ringed_res(cell_name: str, array: ResArray) -> tuple[Cell, str]:
    """A ResArray in its p ring, its dummies strapped to the ring; every node a port."""
    rail = array.rail
    ring = GuardRing.around(array.cell(), "p", net=rail)
    top = Cell(cell_name)
    top.use(ring.cell(), 0, 0, name="xring")
    top.use(array.cell(), 0, 0, name="xarray")

    # dummy straps to the ring, halfway up
    X0, _, X1, _ = ring.outer
    middle = sum(array.body) // 2 // 10 * 10
    for x0, _, x1, _ in array.dummy_ties().values():
        if x0 < array.pitch:
            top.box("metal1", X0 + ring.m1_inset, middle, x1, middle + 200)
        else:
            top.box("metal1", x0, middle, X1 - ring.m1_inset, middle + 200)

    ports = [p for p in array.ports if p != rail]
    for i, net in enumerate(ports):
        top.label(net, "metal1", *array.terminal(net), port=i)
    label_rail(top, ring, len(ports))
    ports.append(rail)
    return top, wrapper(cell_name, f"ResArray {array.text}", array.spice() + ring.spice(), ports,
                        ports, array.name)


def ring_sweep(cell_name: str, kind: str) -> tuple[Cell, str]:
    """SWEEP_STEPS rings of one kind, each box one grid step larger, on one metal-1 net."""
    rail = RAIL["n" if kind == "p" else "p"]
    rings = [GuardRing(kind, (0, 0, SWEEP_BASE + 5 * k, SWEEP_BASE + 5 * k), net=rail)
             for k in range(SWEEP_STEPS)]
    largest = rings[-1]
    margin = largest.nwell or largest.outer
    pitch = (margin[2] - margin[0]) + SWEEP_GAP
    top = Cell(cell_name)
    rows = -(-SWEEP_STEPS // SWEEP_COLUMNS)

    # rings on a grid, each with its outer corner on a grid point
    for k, ring in enumerate(rings):
        X0, Y0, _, _ = ring.outer
        column, row = k % SWEEP_COLUMNS, k // SWEEP_COLUMNS
        top.use(ring.cell(), column * pitch - X0, row * pitch - Y0, name=f"xring{k}")

    # straps across the middle of the sides, clear of every corner
    t = rings[0].width
    strap = t - 2 * rings[0].m1_inset
    middle = SWEEP_BASE // 2
    last_x = (SWEEP_COLUMNS - 1) * pitch + (rings[-1].outer[2] - rings[-1].outer[0])
    for row in range(rows):
        y = row * pitch + middle
        top.box("metal1", 0, y, last_x, y + strap)

    # least stack in its ring above the last row: LVS needs a device
    stack, stack_netlist = ringed_stack(f"{cell_name}_stack", "n" if kind == "p" else "p",
                                        **LEAST, contact_mid=True)
    tap = [r for r in stack.uses[0].cell.rects if r.layer.endswith("subdiff")]
    sx0, sy0 = min(r.x0 for r in tap), min(r.y0 for r in tap)
    x, y = -sx0, rows * pitch - sy0
    top.use(stack, x, y, name="xstack")
    ports = []
    for lab in sorted((lab for lab in stack.labels if lab.port is not None), key=lambda lab: lab.port):
        if lab.text != rail:
            r = lab.rect
            top.label(lab.text, lab.layer, r.x0 + x, r.y0 + y, r.x1 + x, r.y1 + y, port=len(ports))
            ports.append(lab.text)
    top.box("metal1", middle, middle, middle + strap, rows * pitch + t - rings[0].m1_inset)
    top.label(rail, "metal1", middle, middle, middle + strap, middle + strap, port=len(ports))
    ports.append(rail)
    netlist = (
        f"* {cell_name}: {SWEEP_STEPS} {kind} rings, boxes {SWEEP_BASE / 1000} um up in 5 nm steps, "
        f"and a least stack, written by blocks/primitives/design.py\n"
        + stack_netlist
        + f".subckt {cell_name} {' '.join(ports)}\n"
        f"X1 {' '.join(ports)} {stack.name}\n"
        f".ends {cell_name}\n")
    return top, netlist


def cells() -> dict[str, tuple[Cell, str]]:
    out = {
        "stack_n": ringed_stack("stack_n", "n", **UNIT),
        "stack_p": ringed_stack("stack_p", "p", **UNIT),
        "stack_n_min": ringed_stack("stack_n_min", "n", **LEAST, contact_mid=True),
        "stack_p_min": ringed_stack("stack_p_min", "p", **LEAST, contact_mid=True),
    }
    out["mirror_n"] = ringed_array(
        "mirror_n", MirrorArray(StackedPair("n", **UNIT), MIRROR_N, legs=4, common_centroid=True))
    out["mirror_p"] = ringed_array(
        "mirror_p", MirrorArray(Device("p", **MIRROR_P_UNIT), MIRROR_P, legs=4))
    out["diffpair_n"] = ringed_array(
        "diffpair_n", DiffPair(Device("n", **PAIR_UNIT), PAIR_N, common_centroid=True))
    out["diffpair_p"] = ringed_array("diffpair_p", DiffPair(Device("p", **PAIR_UNIT), PAIR_P))
    out["mirror_lu_n"] = ringed_array(
        "mirror_lu_n", MirrorArray(Device("n", w=10, l=5), LU_MIRROR, legs=2))
    out["diffpair_lu_p"] = ringed_array("diffpair_lu_p", DiffPair(Device("p", w=10, l=5), LU_PAIR))
    out["mirror_lu_wide_n"] = ringed_array(
        "mirror_lu_wide_n", MirrorArray(Device("n", w=30, l=4), LU_WIDE, legs=2))
    out["diffpair_lu_wide_p"] = ringed_array(
        "diffpair_lu_wide_p", DiffPair(Device("p", w=30, l=4), LU_WIDE_PAIR))
    out["stack_lu_n"] = ringed_stack("stack_lu_n", "n", **LU_STACK)
    out["stack_lu_p"] = ringed_stack("stack_lu_p", "p", **LU_STACK)
    out["res_array"] = ringed_res("res_array", ResArray(**RES, rail="VSS"))
    out["res_pair"] = ringed_res("res_pair", ResArray(**RES_PAIR, rail="VSS"))
    for i, (kind, w, l, lc, mid) in enumerate(RING_CASES, 1):
        out[f"ring_case{i}"] = ringed_stack(f"ring_case{i}", kind, w, l, lc, contact_mid=mid)
    for kind in ("p", "n"):
        out[f"ring_sweep_{kind}"] = ring_sweep(f"ring_sweep_{kind}", kind)
    return out


def build(out: Path) -> None:
    out = magic.fresh_folder(out)
    built = cells()

    # one drawing a cell name across every test cell
    drawn: dict[str, str] = {}
    for cell, _ in built.values():
        for sub in cell.cells():
            if drawn.setdefault(sub.name, sub.tcl_body()) != sub.tcl_body():
                raise ValueError(f"two test cells draw different cells named {sub.name}")

    for name, (cell, netlist) in built.items():
        (out / f"{name}.spice").write_text(netlist)
        magic.build(cell, out, gds=True)
