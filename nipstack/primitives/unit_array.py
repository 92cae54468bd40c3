# ----------------------------------------------------------------------------------------------
# unit_array.py  rows of matched units with tracks and gate lines
# ----------------------------------------------------------------------------------------------
"""UnitArray: the placement and wiring that MirrorArray and DiffPair share.

A pattern row holds one character a unit, spaces only group units for the reader, and every
row starts and ends with a dummy D. A subclass gives each other character a Role: the nets of
the unit's drain, source and gates, and whether the unit is flipped in y so that its gate
head lands on the line above the strip. Each row carries one m2 gate line below the strips and
one above, and m2 tracks over the strips, one a drain or source net. The lines leave each row
to the right, where one m1 column a net joins the rows. A dummy is the unit with its middle
node contacted and all of its metal 1 tied to the dummy net, so that LVS drops its devices.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from fractions import Fraction

from ..rules import rule, um_text
from ..spice import render
from ..tcl import Cell
from .device import Device
from .stacked_pair import StackedPair

DUMMY = "D"

# ---- spacings ----------------------------------------------------------------------------
UNIT_SPACE = 500        # strip to strip; above the 0.3 um of difftap.15a and m1.3's 0.28 um
LINE = 260              # m1 and m2 lines that take a via: 0.15 um via with 0.055 um each side (via.4a, m2.4)
LINE_PITCH = 400        # LINE + m1.2 or m2.2, rounded up
VIA_PAD = 320           # m1 under a via along a column: 0.15 um with 0.085 um each end (via.5a)
VIA_END = 85            # m2 beyond a via at a line's end (m2.5)
ROW_SPACE = 600         # between the outermost shapes of two rows
PAD_GROW = LINE - 230   # a gate head (0.23 um of m1) grows outward to take its via


@dataclass(frozen=True)
class Role:
    """What a pattern character stands for."""
    drain: str
    source: str
    gates: dict[str, str] = field(default_factory=dict)
    flip: bool = False
    prefix: str = ""


def parse_pattern(pattern: str | list[str]) -> list[str]:
    """Rows of a pattern, spaces removed; rows may also be split by '/'."""
    if isinstance(pattern, str):
        rows = pattern.split("/")
    elif isinstance(pattern, (list, tuple)) and all(isinstance(r, str) for r in pattern):
        rows = list(pattern)
    else:
        raise ValueError(f"pattern {pattern!r} is not a string or a list of strings")
    return ["".join(r.split()) for r in rows]


class UnitArray:
    """Rows of one unit, placed and wired by the roles a subclass gives its characters."""

    dummy_net = "S"
    template = ""
    what = "array"

    def __init__(self, unit: StackedPair, pattern: str | list[str]):
        if not isinstance(unit, StackedPair):
            raise ValueError(f"unit = {unit!r} is not a StackedPair or a Device")
        if unit.contact_mid:
            raise ValueError(f"unit {unit.name} has its middle node contacted: only a dummy has")
        self.unit = unit
        self.kind = unit.kind
        self.stacked = not isinstance(unit, Device)
        self.dummy = (StackedPair(unit.kind, unit.w / 1000, unit.l / 1000, unit.lc / 1000, contact_mid=True)
                      if self.stacked else unit)
        self.rows = parse_pattern(pattern)
        self.text = " / ".join(self.rows)

    # ------------------------------------------------------------------------------------------
    # pattern
    # ------------------------------------------------------------------------------------------
    def _refuse(self, why: str) -> None:
        raise ValueError(f"pattern {self.text!r}: {why}")

    def role(self, symbol: str) -> Role:
        raise NotImplementedError

    def _check_rows(self, allowed: str) -> None:
        """Empty rows, foreign characters, dummy ends and equal lengths."""
        for i, row in enumerate(self.rows):
            if not row:
                self._refuse(f"row {i} is empty")
        for i, row in enumerate(self.rows):
            bad = sorted({ch for ch in row if ch not in allowed + DUMMY})
            if bad:
                self._refuse(f"row {i} holds {''.join(bad)!r}: {self.alphabet}")
            if row[0] != DUMMY or row[-1] != DUMMY:
                self._refuse(f"row {i} must start and end with a dummy {DUMMY}")
        lengths = {len(r) for r in self.rows}
        if len(lengths) > 1:
            self._refuse(f"rows are of unequal length {[len(r) for r in self.rows]}")

    def _check_centroids(self, symbols: list[str], rows: list[str], what: str, where: str) -> None:
        """Refuse a symbol whose units are not centred on the centre of rows."""
        centre = (Fraction(len(rows) - 1, 2), Fraction(len(rows[0]) - 1, 2))
        for symbol in symbols:
            places = [(r, c) for r, row in enumerate(rows) for c, ch in enumerate(row) if ch == symbol]
            mean = (Fraction(sum(p[0] for p in places), len(places)),
                    Fraction(sum(p[1] for p in places), len(places)))
            if mean != centre:
                theirs = "their" if where else "the array's"
                self._refuse(f"{what} {symbol} is centred at row {float(mean[0]):.4g}, column "
                             f"{float(mean[1]):.4g}{where}, not at {theirs} centre, row "
                             f"{float(centre[0]):.4g}, column {float(centre[1]):.4g}: "
                             f"not common-centroid")

    def units(self, symbol: str) -> list[tuple[int, int]]:
        """(row, column) of every unit of a symbol, in pattern order."""
        return [(r, c) for r, row in enumerate(self.rows) for c, ch in enumerate(row) if ch == symbol]

    def symbols(self) -> list[str]:
        """The pattern's characters other than D, in the order the template lists them."""
        raise NotImplementedError

    # ------------------------------------------------------------------------------------------
    # nets and views
    # ------------------------------------------------------------------------------------------
    def instances(self) -> list[tuple[str, Role]]:
        """(instance, role) of every unit that the template lists, dummies left out."""
        out = []
        for symbol in self.symbols():
            role = self.role(symbol)
            for i, _ in enumerate(self.units(symbol)):
                out.append((f"X{role.prefix}_{i}", role))
        return out

    def spice(self) -> str:
        lines = []
        for inst, role in self.instances():
            nets = {"D": role.drain, "S": role.source, "B": "B", **role.gates}
            lines.append(f"{inst} {' '.join(nets[p] for p in self.unit.ports)} {self.unit.name}")
        return self.unit.spice() + render(
            self.template, name=self.name, ports=self.ports, lines=lines,
            pattern=self.text, unit=self.unit.name, what=self.what)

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
        roles = [self.role(s) for s in self.symbols()]

        # tracks over the strips
        strip_nets = [self.dummy_net]
        for role in roles:
            for net in (role.source, role.drain):
                if net not in strip_nets:
                    strip_nets.append(net)
        column = unit.terminal("S")
        span = len(strip_nets) * LINE_PITCH - (LINE_PITCH - VIA_PAD)
        room = column.y1 - column.y0
        if span > room:
            raise ValueError(f"w = {um_text(unit.w)} um leaves {um_text(room)} um of column for "
                             f"{len(strip_nets)} tracks ({', '.join(strip_nets)}), which need "
                             f"{um_text(span)} um")
        low = column.y0 + (room - span) // 2 // 10 * 10 + VIA_PAD // 2
        self.track_y = {net: low + i * LINE_PITCH for i, net in enumerate(strip_nets)}

        # gate lines: a head's via centre, unflipped, then the two line heights
        self.head_y = {}
        for gate, _, below in unit.gates():
            head = unit.terminal(gate)
            y0, y1 = (head.y0 - PAD_GROW, head.y1) if below else (head.y0, head.y1 + PAD_GROW)
            self.head_y[gate] = (y0 + y1) // 2
        self.line_y = {}
        for gate, _, below in unit.gates():
            y = self.head_y[gate]
            self.line_y["below" if below else "above"] = y
            self.line_y["above" if below else "below"] = unit.w - y
        self.line_net = {}
        for r, row in enumerate(self.rows):
            for ch in row:
                if ch == DUMMY:
                    continue
                for side, net in self.head_sides(self.role(ch)):
                    known = self.line_net.setdefault((r, side), net)
                    if known != net:
                        self._refuse(f"row {r} puts gates {known} and {net} on its line {side} the strips")

        # row extent, then row pitch
        self.line_y = {side: y for side, y in self.line_y.items()
                       if any(key[1] == side for key in self.line_net)}
        spans = [(t.y0, t.y1) for t in unit.terminals() + self.dummy.terminals()]
        x0, y0, x1, y1 = unit.cell().bbox()
        spans.append((y0, y1))
        if any(role.flip for role in roles):
            spans += [(unit.w - b, unit.w - a) for a, b in spans]
        bottom = min(min(a for a, _ in spans) - PAD_GROW, min(self.line_y.values()) - LINE // 2)
        top = max(max(b for _, b in spans) + PAD_GROW, max(self.line_y.values()) + LINE // 2)
        self.row_bottom, self.row_top = bottom, top
        self.pitch_y = -(-(top - bottom + ROW_SPACE) // 10) * 10

        # right-hand columns, one a net
        self.columns = len(self.rows[0])
        self.right_x0 = (self.columns - 1) * self.pitch_x + max(unit.length, self.dummy.length) + UNIT_SPACE
        gate_nets = []
        for side in ("below", "above"):
            for r in range(len(self.rows)):
                net = self.line_net.get((r, side))
                if net and net not in gate_nets:
                    gate_nets.append(net)
        self.right_nets = gate_nets + [n for n in strip_nets if n in self.right_strip_nets()]
        self.left_x = -UNIT_SPACE // 2

    def right_strip_nets(self) -> list[str]:
        """Track nets that leave the array as ports on the right."""
        raise NotImplementedError

    def head_sides(self, role: Role) -> list[tuple[str, str]]:
        """(line side, net) of each gate head of a unit of this role, as placed."""
        out = []
        for gate, _, below in self.unit.gates():
            side = "below" if below != role.flip else "above"
            out.append((side, role.gates[gate]))
        return out

    def origin(self, row: int, column: int) -> tuple[int, int]:
        return column * self.pitch_x, row * self.pitch_y

    def right_line(self, net: str) -> tuple[int, int, int, int]:
        """The m1 column of a net at the right of the array."""
        i = self.right_nets.index(net)
        x0 = self.right_x0 + i * LINE_PITCH
        lines = list(self.line_y.values()) + list(self.track_y.values())
        reach = rule("via.1a") // 2 + rule("via.5a")
        return (x0, min(lines) - reach, x0 + LINE, (len(self.rows) - 1) * self.pitch_y + max(lines) + reach)

    def rail_plates(self) -> list[tuple[int, int, int, int]]:
        """The m1 strap of the first dummy of each row, on the dummy net, for the rail."""
        return [self._dummy_ties(*self.origin(r, 0))[0] for r in range(len(self.rows))]

    def _dummy_ties(self, x: int, y: int) -> list[tuple[int, int, int, int]]:
        """m1 that joins every node of a dummy: a strap across its columns at the dummy net's
        track, and each gate head bent onto the nearer column; no piece over 3 um wide (m1.3ab)."""
        dummy = self.dummy
        s, d = dummy.terminal("S"), dummy.terminal("D")
        ty = self.track_y[self.dummy_net]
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
        w = unit.w

        for r, row in enumerate(self.rows):
            for col, symbol in enumerate(row):
                x, y = self.origin(r, col)
                if symbol == DUMMY:
                    c.use(dummy_cell, x, y, name=f"xdummy_{r}_{col}")
                    for tie in self._dummy_ties(x, y):
                        c.box("metal1", *tie)
                    s, d = dummy.terminal("S"), dummy.terminal("D")
                    self._via(c, x + (s.x0 + d.x1) // 2 // 5 * 5, y + self.track_y[self.dummy_net])
                    continue
                role = self.role(symbol)
                name = f"x{role.prefix.lower()}_{r}_{col}"
                if role.flip:
                    c.use(unit_cell, x, y + w, orient="FS", name=name)
                else:
                    c.use(unit_cell, x, y, name=name)
                s, d = unit.terminal("S"), unit.terminal("D")
                self._column_via(c, x + s.x0, x + s.x1, y + self.track_y[role.source])
                self._column_via(c, x + d.x0, x + d.x1, y + self.track_y[role.drain])
                for gate, _, below in unit.gates():
                    head = unit.terminal(gate)
                    y0, y1 = (head.y0 - PAD_GROW, head.y1) if below else (head.y0, head.y1 + PAD_GROW)
                    via_y = self.head_y[gate]
                    if role.flip:
                        y0, y1, via_y = w - y1, w - y0, w - via_y
                    c.box("metal1", x + head.x0, y + y0, x + head.x1, y + y1)
                    self._via(c, x + (head.x0 + head.x1) // 2 // 5 * 5, y + via_y)

            # m2 lines of the row and their vias on the right-hand columns
            _, y = self.origin(r, 0)
            lines = [(self.line_net[(r, side)], ly) for side, ly in self.line_y.items()
                     if (r, side) in self.line_net]
            for net, ly in lines + list(self.track_y.items()):
                if net in self.right_nets:
                    lx0, _, lx1, _ = self.right_line(net)
                    end = (lx0 + lx1) // 2 + rule("via.1a") // 2 + VIA_END
                    self._via(c, (lx0 + lx1) // 2, y + ly)
                else:
                    end = (self.columns - 1) * self.pitch_x + dummy.length
                c.box("metal2", self.left_x, y + ly - LINE // 2, end, y + ly + LINE // 2)
        for net in self.right_nets:
            c.box("metal1", *self.right_line(net))
        return c

    def tcl(self) -> str:
        return self.cell().tcl()
