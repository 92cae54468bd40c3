"""Test cells of the primitives, each inside its guard ring, signed off by signoff/primitives.toml.

| cell | what | ports (subcircuit order) |
|---|---|---|
| stack_n | one StackedPair n, mirror 10/6.5 um (65 um^2), cascode 10/1 um, in a p ring | D G2 G1 VSS |
| stack_p | one StackedPair p, mirror 10/6.5 um, cascode 10/1 um, in an n ring (nwell) | D G2 G1 VDD |

The unit is the one the legs will use: four units make a leg of 260 um^2 of mirror gate, over the
250 um^2 of design-review row R3.  The source is strapped to the ring, which is the rail: VSS for
the n stack, VDD (source and nwell) for the p stack.

`python -m nipstack build primitives` writes build/primitives/CELL.{tcl,mag,gds,spice}.
"""
from __future__ import annotations

import shutil
from pathlib import Path

from nipstack import magic
from nipstack.primitives import GuardRing, StackedPair
from nipstack.tcl import Cell

UNIT = {"w": 10, "l": 6.5, "lc": 1}  # um: mirror w/l, cascode l
LEAST = {"w": 0.42, "l": 0.5, "lc": 0.5}  # um: the kit's least width (diff/tap.2) and length
RAIL = {"n": "VSS", "p": "VDD"}


def ringed_stack(cell_name: str, kind: str, w: float, l: float, lc: float,
                 contact_mid: bool = False) -> tuple[Cell, str]:
    """A StackedPair in its guard ring; its source strapped to the ring. Returns (layout, netlist)."""
    sp = StackedPair(kind, w=w, l=l, lc=lc, contact_mid=contact_mid)
    rail = RAIL[kind]
    ring = GuardRing.around(sp.cell(), "p" if kind == "n" else "n", net=rail)
    top = Cell(cell_name)
    top.use(ring.cell(), 0, 0, name="xring")
    top.use(sp.cell(), 0, 0, name="x1")
    # source column to the ring's metal 1 on the left, across the gap
    s = sp.terminal("S")
    rx0, _, _, _ = ring.outer
    top.box("metal1", rx0 + ring.m1_inset, s.y0, s.x1, s.y1)
    # ports on metal 1, in the subcircuit's order
    ports = ["D", "G2"] + (["M"] if contact_mid else []) + ["G1", rail]
    for i, net in enumerate(ports):
        if net == rail:
            x0, y0, _, _ = ring.outer
            t = ring.width - 2 * ring.m1_inset
            top.label(net, "metal1", x0 + ring.m1_inset, y0 + ring.m1_inset,
                      x0 + ring.m1_inset + t, y0 + ring.m1_inset + t, port=i)
        else:
            tm = sp.terminal(net)
            top.label(net, "metal1", tm.x0, tm.y0, tm.x1, tm.y1, port=i)
    netlist = (
        f"* {cell_name}: test cell of StackedPair {kind} in its guard ring; written by "
        f"blocks/primitives/design.py\n"
        + sp.spice() + ring.spice()
        + f".subckt {cell_name} {' '.join(ports)}\n"
        f"X1 {' '.join(ports)} {rail} {sp.name}\n"
        f".ends {cell_name}\n")
    return top, netlist


def cells() -> dict[str, tuple[Cell, str]]:
    return {
        "stack_n": ringed_stack("stack_n", "n", **UNIT),
        "stack_p": ringed_stack("stack_p", "p", **UNIT),
        "stack_n_min": ringed_stack("stack_n_min", "n", **LEAST, contact_mid=True),
        "stack_p_min": ringed_stack("stack_p_min", "p", **LEAST, contact_mid=True),
    }


def build(out: Path) -> None:
    out = Path(out)
    if out.exists():  # every cell is written fresh: no .mag of an earlier build is left to load
        shutil.rmtree(out)
    out.mkdir(parents=True)
    for name, (cell, netlist) in cells().items():
        (out / f"{name}.spice").write_text(netlist)
        magic.build(cell, out, gds=True)
