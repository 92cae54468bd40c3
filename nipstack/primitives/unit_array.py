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

Where the ring alone would leave diffusion beyond the latch-up reach (LU.2, LU.3), tap strips of
the rail's kind are drawn between rows, or, when a row is too tall for a strip above and below
it to reach its middle, between columns. The strips are placed in pairs mirrored about the
middle of the array, so a common-centroid pattern keeps its centroid.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from fractions import Fraction
from itertools import combinations

from ..rules import GRID, latchup, rule, um_text
from ..spice import render
from ..tcl import Cell, shown
from .device import Device
from .guard_ring import BOX_MAX, DIFF_LAYERS, TAP, GuardRing, squares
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
MIRRORED_SEARCH = 10    # pairs of gaps up to which every mirrored set of strips is tried

# A pattern, dummies counted, holds at most 40 times the units of the largest array a block
# draws (24), some 15,000 lines of Tcl.
UNITS_MAX = 1000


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

    # a newline or tab would silently join two rows into one
    for i, row in enumerate(rows):
        for place, ch in enumerate(row):
            if ch.isspace() and ch != " ":
                raise ValueError(f"pattern = {shown(pattern)}: row {i} holds {ch!r} at character "
                                 f"{place}, and only a plain space may group units; rows are "
                                 f"separate strings or split by '/'")
    return [row.replace(" ", "") for row in rows]


# ----------------------------------------------------------------------------------------------
# tap strips along one axis
# ----------------------------------------------------------------------------------------------
def shifted(origins: list[int], gaps: list[int], extra: int) -> list[int]:
    """Origins of the slots once each gap in gaps has taken a strip of extra pitch."""
    return [o + extra * sum(1 for g in gaps if g < i) for i, o in enumerate(origins)]


def unreached(pieces: list[list[tuple[int, int]]], origins: list[int], gaps: list[int],
              first: float, last: float, lines: list[float], extra: int, reach: int) -> list[int]:
    """Slots holding a point beyond reach of the nearest contact line on either side."""
    at = shifted(origins, gaps, extra)
    out = []
    for i, spans in enumerate(pieces):
        low = max([first] + [at[g] + lines[g] for g in gaps if g < i])
        high = min([at[-1] + last] + [at[g] + lines[g] for g in gaps if g >= i])
        if any(max(at[i] + a, low + reach) < min(at[i] + b, high - reach) for a, b in spans):
            out.append(i)
    return out


def plan_strips(pieces: list[list[tuple[int, int]]], origins: list[int], first: float,
                last: float, lines: list[float], extra: int, reach: int) -> list[int] | None:
    """Gaps that take a strip so that every span lies within reach of a contact line, as a set
    mirrored about the middle; None when no such set reaches.

    pieces[i] holds the diffusion spans of slot i from its origin. first is the ring's contact
    line before slot 0, last the one after the last slot from that slot's origin, and lines[g]
    the contact line of a strip in gap g (after slot g) from slot g's origin; a strip moves
    every later slot on by extra. Up to MIRRORED_SEARCH mirrored pairs of gaps, every set is
    tried, fewest strips first.
    """
    count = len(origins)
    pairs = sorted({(min(g, count - 2 - g), max(g, count - 2 - g)) for g in range(count - 1)})
    if len(pairs) > MIRRORED_SEARCH:
        return _greedy_strips(pieces, origins, first, last, lines, extra, reach)
    sets = [sorted({g for pair in chosen for g in pair})
            for k in range(len(pairs) + 1) for chosen in combinations(pairs, k)]
    for gaps in sorted(sets, key=len):
        if not unreached(pieces, origins, gaps, first, last, lines, extra, reach):
            return gaps
    return None


def _greedy_strips(pieces: list[list[tuple[int, int]]], origins: list[int], first: float,
                   last: float, lines: list[float], extra: int, reach: int) -> list[int] | None:
    """Each strip as far on as still reaches the first point left out, then mirrored."""
    count = len(origins)
    chosen: list[int] = []
    low, i = first, 0
    while i < count:
        at = shifted(origins, chosen, extra)
        out = [max(at[i] + a, low + reach) for a, b in pieces[i] if at[i] + b > low + reach]
        if not out:
            i += 1
            continue
        point = min(out)
        if at[-1] + last <= point + reach:
            break
        fits = [g for g in range(i, count - 1) if at[g] + lines[g] <= point + reach]
        if not fits:
            return None
        chosen.append(max(fits))
        low = at[chosen[-1]] + lines[chosen[-1]]
        i = chosen[-1] + 1
    gaps = sorted(set(chosen) | {count - 2 - g for g in chosen})
    if unreached(pieces, origins, gaps, first, last, lines, extra, reach):
        return None
    return gaps


def least_offset(centre: Fraction, count: int) -> Fraction:
    """Least distance from centre that the mean of count whole positions can reach: none when
    count is even or centre whole, else half a pitch over count."""
    excess = centre * count % 1
    return min(excess, 1 - excess) / count


def diffusion_spans(unit: StackedPair) -> list[tuple[int, int]]:
    """x spans of a unit's diffusion outside its gates."""
    gates = sorted(span for _, span, _ in unit.gates())
    edges = [0] + [x for span in gates for x in span] + [unit.length]
    return [(edges[k], edges[k + 1]) for k in range(0, len(edges), 2)]


class UnitArray:
    """Rows of one unit, placed and wired by the roles a subclass gives its characters."""

    dummy_net = "S"
    body_net = "B"
    template = ""
    what = "array"

    def __init__(self, unit: StackedPair, pattern: str | list[str]):
        if not isinstance(unit, StackedPair):
            raise ValueError(f"unit = {shown(unit)} is not a StackedPair or a Device")
        if unit.contact_mid:
            raise ValueError(f"unit = {unit.name} has its middle node contacted: only a dummy has")
        self.unit = unit
        self.kind = unit.kind
        self.stacked = not isinstance(unit, Device)
        self.dummy = (StackedPair(unit.kind, unit.w / 1000, unit.l / 1000, unit.lc / 1000, contact_mid=True)
                      if self.stacked else unit)
        self.rows = parse_pattern(pattern)
        if not self.rows:
            raise ValueError(f"pattern = {pattern!r} holds no row: each row is a string of units")
        self.text = " / ".join(self.rows)
        units = sum(len(row) for row in self.rows)
        if units > UNITS_MAX:
            raise ValueError(f"pattern = {shown(self.text)} holds {units} units, over the "
                             f"{UNITS_MAX} that a pattern may hold")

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

    def _check_centroids(self, symbols: list[str], rows: list[str], what: str, where: str,
                         nearest: bool = False) -> None:
        """Refuse a symbol whose units are not centred on the centre of rows, or, with nearest,
        not as near it as their count allows."""
        centre = (Fraction(len(rows) - 1, 2), Fraction(len(rows[0]) - 1, 2))
        for symbol in symbols:
            places = [(r, c) for r, row in enumerate(rows) for c, ch in enumerate(row) if ch == symbol]
            mean = (Fraction(sum(p[0] for p in places), len(places)),
                    Fraction(sum(p[1] for p in places), len(places)))
            least = [least_offset(c, len(places)) if nearest else 0 for c in centre]
            if any(abs(m - c) > d for m, c, d in zip(mean, centre, least)):
                theirs = "their" if where else "the array's"
                count = f"{len(places)} unit" + ("s" if len(places) > 1 else "")
                within = " and ".join(f"{float(d):.4g} {axis}"
                                      for d, axis in zip(least, ("row", "column")) if d)
                near = f", nor within {within} of it, as near as its {count} can stand"
                self._refuse(f"{what} {symbol} is centred at row {float(mean[0]):.4g}, column "
                             f"{float(mean[1]):.4g}{where}, not at {theirs} centre, row "
                             f"{float(centre[0]):.4g}, column {float(centre[1]):.4g}"
                             f"{near if within else ''}: "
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
        self.row_y = [r * self.pitch_y for r in range(len(self.rows))]
        self.column_x = [col * self.pitch_x for col in range(self.columns)]
        self.strips: list[tuple[int, int, int, int]] = []
        self.right_x0 = self.column_x[-1] + max(unit.length, self.dummy.length) + UNIT_SPACE
        gate_nets = []
        for side in ("below", "above"):
            for r in range(len(self.rows)):
                net = self.line_net.get((r, side))
                if net and net not in gate_nets:
                    gate_nets.append(net)
        self.right_nets = gate_nets + [n for n in strip_nets if n in self.right_strip_nets()]
        self.left_x = -UNIT_SPACE // 2
        self._place_strips()
        if self.strips:
            self._check_extent(self.cell())

    # ------------------------------------------------------------------------------------------
    # tap strips
    # ------------------------------------------------------------------------------------------
    def _place_strips(self) -> None:
        """Rows or columns moved apart for tap strips, where the ring alone does not reach."""
        self.tap_kind = "p" if self.kind == "n" else "n"
        self.latchup_rule, reach = latchup(self.kind)
        drawn = self.cell()
        self._check_extent(drawn)
        ring = GuardRing.around(drawn, self.tap_kind)
        self.strip_width, self.strip_li, self.strip_m1 = ring.width, ring.li_inset, ring.m1_inset
        left, bottom, right, top = ring.contact_lines()
        flat = [r for r in drawn.flat() if r.layer != "metal2" and r.x0 < self.right_x0]
        self.strip_pitch = 0
        self.strip_axis = None

        # strips between rows
        clear = self._clearances(flat, "y")
        extra, starts = self._strip_room(clear, self.pitch_y)
        lines = [start + self.strip_width / 2 for start in starts]
        pieces = [[(0, self.unit.w)] for _ in self.rows]
        gaps = plan_strips(pieces, self.row_y, bottom, top - self.row_y[-1], lines, extra, reach)
        if gaps:
            self.row_y = shifted(self.row_y, gaps, extra)
            x1 = self.right_x0 - rule("m1.2") + self.strip_m1
            for g in gaps:
                y0 = self.row_y[g] + starts[g]
                self.strips.append((self.column_x[0], y0, x1, y0 + self.strip_width))
            self.strip_pitch, self.strip_axis = extra, "y"
        if gaps is not None:
            return

        # strips between columns, when a row is too tall for strips above and below it
        clear = self._clearances(flat, "x")
        extra, starts = self._strip_room(clear, self.pitch_x)
        lines = [start + self.strip_width / 2 for start in starts]
        pieces = []
        for col in range(self.columns):
            units = {self.dummy if row[col] == DUMMY else self.unit for row in self.rows}
            pieces.append(sorted({span for u in units for span in diffusion_spans(u)}))
        gaps = plan_strips(pieces, self.column_x, left, right - self.column_x[-1], lines, extra, reach)
        if gaps is None:
            raise ValueError(
                f"{self.what} {self.text!r} of {self.unit.name}: no tap strip between rows or "
                f"columns brings every diffusion within the {um_text(reach)} um of "
                f"{self.latchup_rule}")
        if gaps:
            self.column_x = shifted(self.column_x, gaps, extra)
            self.right_x0 += extra * len(gaps)
            y1 = self.row_y[-1] + self.unit.w
            for g in gaps:
                x0 = self.column_x[g] + starts[g]
                self.strips.append((x0, self.row_y[0], x0 + self.strip_width, y1))
            self.strip_pitch, self.strip_axis = extra, "x"

    def _check_extent(self, drawn: Cell) -> None:
        """Refuse an array that no ring holds, by its pattern and its unit."""
        x0, y0, x1, y1 = GuardRing.box_around(drawn, self.tap_kind)
        wide, high = x1 - x0, y1 - y0
        if max(wide, high) <= BOX_MAX:
            return
        strips = f" and {len(self.strips)} tap strips" if self.strips else ""
        if high > BOX_MAX:
            size = (f"{len(self.rows)} rows of w = {um_text(self.unit.w)} um{strips} take a "
                    f"ring {um_text(high)} um high inside")
            fewer = "fewer rows or a narrower unit"
        else:
            size = (f"{self.columns} columns at a {um_text(self.pitch_x)} um pitch{strips} take "
                    f"a ring {um_text(wide)} um wide inside")
            fewer = "fewer columns or a shorter unit"
        raise ValueError(f"pattern = {shown(self.text)} of {self.unit.name}: {size}, over the "
                         f"largest side of {um_text(BOX_MAX)} um that a GuardRing takes; use "
                         f"{fewer}")

    def _clearances(self, flat: list, axis: str) -> list[tuple[int, int, int, int]]:
        """How near its origin a strip may come before and after each row (y) or column (x),
        at the distances GuardRing.around keeps from each layer, and where its diffusion
        starts and ends."""
        if axis == "y":
            bands = [(y + self.row_bottom, y + self.row_top, y) for y in self.row_y]
        else:
            length = max(self.unit.length, self.dummy.length)
            bands = [(x - UNIT_SPACE // 2, x + length + UNIT_SPACE // 2, x) for x in self.column_x]
        out = []
        for low, high, origin in bands:
            probe = Cell(f"{self.name}_probe")
            if axis == "y":
                probe.rects = [r for r in flat if low <= (r.y0 + r.y1) / 2 <= high]
            else:
                probe.rects = [r for r in flat if low <= (r.x0 + r.x1) / 2 <= high]
            x0, y0, x1, y1 = GuardRing.around(probe, self.tap_kind).box
            diff = [r for r in probe.rects if r.layer in DIFF_LAYERS]
            if axis == "y":
                out.append((y0 - origin, y1 - origin, min(r.y0 for r in diff) - origin,
                            max(r.y1 for r in diff) - origin))
            else:
                out.append((x0 - origin, x1 - origin, min(r.x0 for r in diff) - origin,
                            max(r.x1 for r in diff) - origin))
        return out

    def _strip_room(self, clear: list[tuple[int, int, int, int]], pitch: int) -> tuple[int, list[int]]:
        """Pitch a strip adds to its gap, the same in every gap, and where each gap's strip
        starts from the origin of the slot before it, centred in its room."""
        # Magic draws hvntm around n diffusion and cuts it hvntm.3 off each side of a p strip,
        # so n diffusion on both sides of one must stand hvntm.2 + 2 hvntm.3 apart.
        across = rule("hvntm.2") + 2 * rule("hvntm.3") if self.tap_kind == "p" else 0
        need = [max(self.strip_width - (pitch + clear[g + 1][0] - clear[g][1]),
                    across - (pitch + clear[g + 1][2] - clear[g][3]))
                for g in range(len(clear) - 1)]
        extra = max([0] + [-(-n // 10) * 10 for n in need])
        starts = []
        for g in range(len(clear) - 1):
            slack = pitch + extra + clear[g + 1][0] - clear[g][1] - self.strip_width
            starts.append(clear[g][1] + slack // 2 // GRID * GRID)
        return extra, starts

    def _draw_strip(self, c: Cell, x0: int, y0: int, x1: int, y1: int) -> None:
        """Tap, licon, li, mcon and metal 1, drawn as a side of the ring is."""
        tap, cont = TAP[self.tap_kind]
        li, m1 = self.strip_li, self.strip_m1
        c1, ct = rule("licon.1"), rule("ct.1")
        along_x = x1 - x0 > y1 - y0
        low, high = (x0, x1) if along_x else (y0, y1)
        c.box(tap, x0, y0, x1, y1)
        c.box("locali", x0 + li, y0 + li, x1 - li, y1 - li)
        c.box("metal1", x0 + m1, y0 + m1, x1 - m1, y1 - m1)
        contacts = squares(low, high, c1, c1 + rule("licon.2"), max(rule("licon.7"), li + rule("li.5")))
        cuts = squares(low + m1, high - m1, ct, ct + rule("ct.2"), rule("m1.5"))
        for layer, size, placed in ((cont, c1, contacts), ("mcon", ct, cuts)):
            for a in placed:
                if along_x:
                    c.box(layer, a, y0 + li, a + size, y0 + li + size)
                else:
                    c.box(layer, x0 + li, a, x0 + li + size, a + size)

    def strip_plates(self) -> list[tuple[int, int, int, int]]:
        """Metal 1 of every strip, in the array's coordinates."""
        m1 = self.strip_m1
        return [(x0 + m1, y0 + m1, x1 - m1, y1 - m1) for x0, y0, x1, y1 in self.strips]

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
        return self.column_x[column], self.row_y[row]

    def right_line(self, net: str) -> tuple[int, int, int, int]:
        """The m1 column of a net at the right of the array."""
        i = self.right_nets.index(net)
        x0 = self.right_x0 + i * LINE_PITCH
        lines = list(self.line_y.values()) + list(self.track_y.values())
        reach = rule("via.1a") // 2 + rule("via.5a")
        return (x0, min(lines) - reach, x0 + LINE, self.row_y[-1] + max(lines) + reach)

    def rail_plates(self) -> list[tuple[int, int, int, int]]:
        """Metal 1 to tie to the ring's left side: the strap of the first dummy of each row, on
        the dummy net, and each strip between rows."""
        plates = [self._dummy_ties(*self.origin(r, 0))[0] for r in range(len(self.rows))]
        return plates + (self.strip_plates() if self.strip_axis == "y" else [])

    def rail_columns(self) -> list[tuple[int, int, int, int]]:
        """Metal 1 of each strip between columns, to tie to the ring's bottom and top sides."""
        return self.strip_plates() if self.strip_axis == "x" else []

    def ring_ties(self, ring: GuardRing, x: int = 0, y: int = 0) -> list[tuple[int, int, int, int]]:
        """Metal 1 from the ring to the array placed at (x, y): the rail plates to its left
        side, the strips between columns to its bottom and top."""
        inset = ring.m1_inset
        rx0, ry0, _, ry1 = ring.outer
        out = [(rx0 + inset, y + y0, x + x0 + 10, y + y1) for x0, y0, _, y1 in self.rail_plates()]
        for x0, y0, x1, y1 in self.rail_columns():
            out.append((x + x0, ry0 + inset, x + x1, y + y0 + 10))
            out.append((x + x0, y + y1 - 10, x + x1, ry1 - inset))
        return out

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
                    end = self.column_x[-1] + dummy.length
                c.box("metal2", self.left_x, y + ly - LINE // 2, end, y + ly + LINE // 2)
        for net in self.right_nets:
            c.box("metal1", *self.right_line(net))
        for strip in self.strips:
            self._draw_strip(c, *strip)
        return c

    def tcl(self) -> str:
        return self.cell().tcl()
