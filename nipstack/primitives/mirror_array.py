# ----------------------------------------------------------------------------------------------
# mirror_array.py  matched mirror units placed by a pattern
# ----------------------------------------------------------------------------------------------
"""MirrorArray: units of one StackedPair or Device, placed row by row from a pattern.

A pattern row is written with one character a unit: a digit k for a unit of leg k (drain on
OUTk), R for a reference unit (drain on REF) and D for a dummy. Spaces only group the units for
the reader. Every row starts and ends with a dummy, and every row has as many units.

Each row carries one m2 gate line a gate of the unit (G1 and G2 of a stack, G of a device) and
m2 tracks over the strips for S, REF and each leg. The lines leave each row to the right, where
one m1 column a net joins the rows. A dummy is the same unit with its middle node contacted,
all of its metal 1 joined in one plate on S, so that LVS drops both of its devices. The
template lists no dummy.
"""
from __future__ import annotations

import hashlib
from fractions import Fraction

from ..rules import rule
from ..spice import render
from ..tcl import Cell
from .device import Device
from .stacked_pair import StackedPair

DUMMY, REFERENCE = "D", "R"

# ---- spacings ----------------------------------------------------------------------------
UNIT_SPACE = 500        # strip to strip; above the 0.3 um of difftap.15a and m1.3's 0.28 um by a dummy plate
LINE = 260              # m1 and m2 lines that take a via: 0.15 um via with 0.055 um each side (via.4a, m2.4)
LINE_PITCH = 400        # LINE + m1.2 or m2.2, rounded up
VIA_PAD = 320           # m1 under a via along a column: 0.15 um with 0.085 um each end (via.5a)
VIA_END = 85            # m2 beyond a via at a line's end (m2.5)
ROW_SPACE = 600         # between the outermost shapes of two rows
PAD_GROW = LINE - 230   # a gate head (0.23 um of m1) grows outward to take its via


def parse_pattern(pattern: str | list[str]) -> list[str]:
    """Rows of a pattern, spaces removed; rows may also be split by '/'."""
    if isinstance(pattern, str):
        rows = pattern.split("/")
    elif isinstance(pattern, (list, tuple)) and all(isinstance(r, str) for r in pattern):
        rows = list(pattern)
    else:
        raise ValueError(f"pattern {pattern!r} is not a string or a list of strings")
    return ["".join(r.split()) for r in rows]


class MirrorArray:
    """Units placed by pattern rows; legs 0..legs-1, an optional reference, dummy ends."""

    def __init__(self, unit: StackedPair, pattern: str | list[str], legs: int,
                 common_centroid: bool = False):
        if not isinstance(unit, StackedPair):
            raise ValueError(f"unit = {unit!r} is not a StackedPair or a Device")
        if unit.contact_mid:
            raise ValueError(f"unit {unit.name} has its middle node contacted: only a dummy has")
        if isinstance(legs, bool) or not isinstance(legs, int) or not 1 <= legs <= 10:
            raise ValueError(f"legs = {legs!r} is not a whole number from 1 to 10")
        if not isinstance(common_centroid, bool):
            raise ValueError(f"common_centroid = {common_centroid!r} is not a bool")
        self.unit = unit
        self.kind = unit.kind
        self.stacked = not isinstance(unit, Device)
        self.dummy = (StackedPair(unit.kind, unit.w / 1000, unit.l / 1000, unit.lc / 1000, contact_mid=True)
                      if self.stacked else unit)
        self.legs = legs
        self.common_centroid = common_centroid
        self.rows = parse_pattern(pattern)
        self.text = " / ".join(self.rows)
        self._check_pattern()
        self.has_reference = any(REFERENCE in r for r in self.rows)
        digest = hashlib.sha1(f"{self.text}|{legs}|{common_centroid}".encode()).hexdigest()[:8]
        self.name = f"nip_mirror_{unit.name[4:]}_{len(self.rows)}x{len(self.rows[0])}_{digest}"
        self._geometry()

    # ------------------------------------------------------------------------------------------
    # pattern
    # ------------------------------------------------------------------------------------------
    def _refuse(self, why: str) -> None:
        raise ValueError(f"pattern {self.text!r}: {why}")

    def _check_pattern(self) -> None:
        rows = self.rows
        for i, row in enumerate(rows):
            if not row:
                self._refuse(f"row {i} is empty")
        for i, row in enumerate(rows):
            bad = sorted({ch for ch in row if not (ch.isdigit() or ch in (DUMMY, REFERENCE))})
            if bad:
                self._refuse(f"row {i} holds {''.join(bad)!r}: a unit is a leg digit, "
                             f"{REFERENCE} (reference) or {DUMMY} (dummy)")
            if row[0] != DUMMY or row[-1] != DUMMY:
                self._refuse(f"row {i} must start and end with a dummy {DUMMY}")
        lengths = {len(r) for r in rows}
        if len(lengths) > 1:
            self._refuse(f"rows are of unequal length {[len(r) for r in rows]}")
        found = {int(ch) for row in rows for ch in row if ch.isdigit()}
        want = set(range(self.legs))
        if found != want:
            extra, missing = sorted(found - want), sorted(want - found)
            parts = ([f"legs {extra} are beyond legs = {self.legs}"] if extra else []) + \
                    ([f"legs {missing} have no unit"] if missing else [])
            self._refuse("; ".join(parts))
        if self.common_centroid:
            centre = (Fraction(len(rows) - 1, 2), Fraction(len(rows[0]) - 1, 2))
            for leg in range(self.legs):
                places = [(r, c) for r, row in enumerate(rows) for c, ch in enumerate(row) if ch == str(leg)]
                mean = (Fraction(sum(p[0] for p in places), len(places)),
                        Fraction(sum(p[1] for p in places), len(places)))
                if mean != centre:
                    self._refuse(f"leg {leg} is centred at row {float(mean[0]):.4g}, column "
                                 f"{float(mean[1]):.4g}, not at the array's centre, row "
                                 f"{float(centre[0]):.4g}, column {float(centre[1]):.4g}: "
                                 f"not common-centroid")

    def units(self, symbol: str) -> list[tuple[int, int]]:
        """(row, column) of every unit of a symbol, in pattern order."""
        return [(r, c) for r, row in enumerate(self.rows) for c, ch in enumerate(row) if ch == symbol]

    # ------------------------------------------------------------------------------------------
    # nets and views
    # ------------------------------------------------------------------------------------------
    @property
    def gate_nets(self) -> list[str]:
        return [g[0] for g in self.unit.gates()]

    @property
    def drain_nets(self) -> list[str]:
        return [f"OUT{k}" for k in range(self.legs)] + (["REF"] if self.has_reference else [])

    @property
    def ports(self) -> list[str]:
        return self.drain_nets + list(reversed(self.gate_nets)) + ["S", "B"]

    def instances(self) -> list[tuple[str, str]]:
        """(instance, drain net) of every unit that the template lists, dummies left out."""
        out = []
        for symbol, net in [(str(k), f"OUT{k}") for k in range(self.legs)] + [(REFERENCE, "REF")]:
            for i, _ in enumerate(self.units(symbol)):
                out.append((f"X{net}_{i}", net))
        return out

    def spice(self) -> str:
        unit_ports = {"D": None, "S": "S", "B": "B"}
        unit_ports.update({g: g for g in self.gate_nets})
        lines = []
        for inst, drain in self.instances():
            nets = [drain if p == "D" else unit_ports[p] for p in self.unit.ports]
            lines.append(f"{inst} {' '.join(nets)} {self.unit.name}")
        return self.unit.spice() + render(
            "mirror_array.spice.j2", name=self.name, ports=self.ports, lines=lines,
            pattern=self.text, unit=self.unit.name)

    def devices(self) -> list[tuple[str, str, int, int]]:
        """(name, model, w, l) of every device the template lists."""
        return [(f"{inst}.{name}", model, w, l)
                for inst, _ in self.instances() for name, model, w, l in self.unit.devices()]

    # ------------------------------------------------------------------------------------------
    # geometry
    # ------------------------------------------------------------------------------------------
    def _geometry(self) -> None:
        unit = self.unit
        self.pitch_x = max(unit.length, self.dummy.length) + UNIT_SPACE
        column = unit.terminal("S")
        strip_nets = ["S"] + self.drain_nets
        span = len(strip_nets) * LINE_PITCH - (LINE_PITCH - VIA_PAD)
        room = column.y1 - column.y0
        if span > room:
            raise ValueError(f"w = {unit.w / 1000} um leaves {room / 1000} um of column for "
                             f"{len(strip_nets)} tracks (S, the legs, REF), which need {span / 1000} um")
        low = column.y0 + (room - span) // 2 // 10 * 10 + VIA_PAD // 2
        self.track_y = {net: low + i * LINE_PITCH for i, net in enumerate(strip_nets)}

        # gate via centres, in the unit's coordinates
        self.gate_y = {}
        for net, _, below in unit.gates():
            head = unit.terminal(net)
            y0, y1 = (head.y0 - PAD_GROW, head.y1) if below else (head.y0, head.y1 + PAD_GROW)
            self.gate_y[net] = (y0 + y1) // 2

        # row extent, then row pitch
        shapes = [t for t in unit.terminals()] + [t for t in self.dummy.terminals()]
        bottom = min(min(t.y0 for t in shapes) - PAD_GROW, min(self.gate_y.values()) - LINE // 2)
        top = max(max(t.y1 for t in shapes) + PAD_GROW, max(self.gate_y.values()) + LINE // 2)
        cell_box = unit.cell().bbox()
        bottom, top = min(bottom, cell_box[1]), max(top, cell_box[3])
        self.row_bottom, self.row_top = bottom, top
        self.pitch_y = -(-(top - bottom + ROW_SPACE) // 10) * 10

        # right-hand columns, one a net
        self.columns = len(self.rows[0])
        self.right_x0 = (self.columns - 1) * self.pitch_x + max(unit.length, self.dummy.length) + UNIT_SPACE
        self.right_nets = self.gate_nets + self.drain_nets
        self.left_x = -UNIT_SPACE // 2

    def origin(self, row: int, column: int) -> tuple[int, int]:
        return column * self.pitch_x, row * self.pitch_y

    def right_line(self, net: str) -> tuple[int, int, int, int]:
        """The m1 column of a net at the right of the array."""
        i = self.right_nets.index(net)
        x0 = self.right_x0 + i * LINE_PITCH
        lines = list(self.gate_y.values()) + list(self.track_y.values())
        reach = rule("via.1a") // 2 + rule("via.5a")
        return (x0, min(lines) - reach, x0 + LINE, (len(self.rows) - 1) * self.pitch_y + max(lines) + reach)

    def rail_plates(self) -> list[tuple[int, int, int, int]]:
        """The m1 strap of the first dummy of each row, on S, for the rail."""
        return [self._dummy_ties(*self.origin(r, 0))[0] for r in range(len(self.rows))]

    def _dummy_ties(self, x: int, y: int) -> list[tuple[int, int, int, int]]:
        """m1 that joins every node of a dummy to S: a strap across its columns at the S track,
        and each gate head bent onto the nearer column; no piece is over 3 um wide (m1.3ab)."""
        dummy = self.dummy
        s, d = dummy.terminal("S"), dummy.terminal("D")
        ty = self.track_y["S"]
        out = [(x + s.x0, y + ty - VIA_PAD // 2, x + d.x1, y + ty + VIA_PAD // 2)]
        for gate, _, below in dummy.gates():
            head = dummy.terminal(gate)
            if below:
                out.append((x + s.x0, y + head.y0, x + head.x1, y + head.y1))
                out.append((x + s.x0, y + head.y0, x + s.x1, y + s.y0 + 10))
            else:
                out.append((x + head.x0, y + head.y0, x + d.x1, y + head.y1))
                out.append((x + d.x0, y + d.y1 - 10, x + d.x1, y + head.y1))
        return out

    def _via(self, c: Cell, x: int, y: int) -> None:
        # Magic's via is the contact area: its 0.15 um cut lies 0.055 um inside
        half = LINE // 2
        c.box("via", x - half, y - half, x + half, y + half)

    def _column_via(self, c: Cell, x0: int, x1: int, y: int) -> None:
        centre = (x0 + x1) // 2 // 5 * 5
        c.box("metal1", centre - LINE // 2, y - VIA_PAD // 2, centre + LINE // 2, y + VIA_PAD // 2)
        self._via(c, centre, y)

    def cell(self) -> Cell:
        unit, dummy = self.unit, self.dummy
        c = Cell(self.name)
        unit_cell, dummy_cell = unit.cell(), dummy.cell()

        for r, row in enumerate(self.rows):
            for col, symbol in enumerate(row):
                x, y = self.origin(r, col)
                if symbol == DUMMY:
                    c.use(dummy_cell, x, y, name=f"xdummy_{r}_{col}")
                    for tie in self._dummy_ties(x, y):
                        c.box("metal1", *tie)
                    s, d = dummy.terminal("S"), dummy.terminal("D")
                    self._via(c, x + (s.x0 + d.x1) // 2 // 5 * 5, y + self.track_y["S"])
                    continue
                net = "REF" if symbol == REFERENCE else f"OUT{symbol}"
                c.use(unit_cell, x, y, name=f"x{net.lower()}_{r}_{col}")
                s, d = unit.terminal("S"), unit.terminal("D")
                self._column_via(c, x + s.x0, x + s.x1, y + self.track_y["S"])
                self._column_via(c, x + d.x0, x + d.x1, y + self.track_y[net])
                for gate, _, below in unit.gates():
                    head = unit.terminal(gate)
                    y0, y1 = (head.y0 - PAD_GROW, head.y1) if below else (head.y0, head.y1 + PAD_GROW)
                    c.box("metal1", x + head.x0, y + y0, x + head.x1, y + y1)
                    self._via(c, x + (head.x0 + head.x1) // 2 // 5 * 5, y + self.gate_y[gate])

            # m2 lines of the row and their vias on the right-hand columns
            _, y = self.origin(r, 0)
            for net, ly in list(self.gate_y.items()) + list(self.track_y.items()):
                if net == "S":
                    end = (self.columns - 1) * self.pitch_x + dummy.length
                else:
                    lx0, _, lx1, _ = self.right_line(net)
                    end = (lx0 + lx1) // 2 + rule("via.1a") // 2 + VIA_END
                    self._via(c, (lx0 + lx1) // 2, y + ly)
                c.box("metal2", self.left_x, y + ly - LINE // 2, end, y + ly + LINE // 2)
        for net in self.right_nets:
            c.box("metal1", *self.right_line(net))
        return c

    def tcl(self) -> str:
        return self.cell().tcl()
