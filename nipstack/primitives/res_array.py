# ----------------------------------------------------------------------------------------------
# res_array.py  matched res_xhigh_po units joined by a pattern
# ----------------------------------------------------------------------------------------------
"""ResArray: res_xhigh_po units of one kit width, side by side, joined by a pattern.

A pattern holds one character a unit, left to right: a capital letter names the resistor that
the unit belongs to and D is a dummy; spaces only group units for the reader. The units of one
resistor, taken left to right, are joined `series` at a time into strings, and its strings in
parallel between its ends NAME_P and NAME_N. Each body runs along y between two xpc heads, and
every head reaches an m2 track, below or above the array, through li, mcon, metal 1 and a via.
A dummy has both heads strapped together and to the rail, and is listed in the template with
both ends on the rail, so that both views hold the same devices.
"""
from __future__ import annotations

import hashlib
import string

from ..rules import GRID, rule, um_text, um_to_nm
from ..spice import render
from ..tcl import Cell, check_net, shown, size_tag
from .guard_ring import BOX_MAX, GuardRing

DUMMY = "D"
MODEL = "sky130_fd_pr__res_xhigh_po"
WIDTHS = (350, 690, 1410, 2850, 5730)   # the kit's widths, nm (models sky130_fd_pr__res_xhigh_po_0pNN)

# ---- kit and layout values -----------------------------------------------------------------
HEAD = 2160             # xpc beyond the body (licon.1c + li.5, Magic's "extend xpc")
L_DRAWN = 160           # Magic extracts l = drawn body + 0.16 um
L_MIN = 500             # least l of the kit's res_xhigh_po devices (their lmin)
UNIT_SPACE = 650        # body to body; keeps the metal-1 straps of a dummy clear of its neighbour
LI_PAD = 400            # li beyond each head, under the mcon
PAD = 320               # metal-1 pad across: a 0.15 um via with 0.085 um each side (via.5a)
LINE = 260              # m2 track and via area (via.4a, m2.4)
LINE_PITCH = 400
STRAP = 200             # metal 1 of a dummy's tie
FIRST_TRACK = 700       # first track's centre beyond the head's outer end

# ---- bounds --------------------------------------------------------------------------------
# The kit's res_xhigh_po models are not binned and Magic's generator sets no lmax, so the
# longest l is the library's own: 50 times the longest unit a block draws (10 um), some 3 Mohm
# at 0.35 um. A pattern, dummies counted, holds at most 100 times the units of the largest a
# block draws, and 1,000 of the narrowest units already span 1 mm.
L_MAX = 500_000
UNITS_MAX = 1000


def parse_pattern(pattern: str) -> str:
    if not isinstance(pattern, str):
        raise ValueError(f"pattern = {pattern!r} is not a string")
    for place, ch in enumerate(pattern):
        if ch.isspace() and ch != " ":
            raise ValueError(f"pattern = {shown(pattern)} holds {ch!r} at character {place}: a "
                             f"ResArray is one row, and only a plain space may group its units")
    return pattern.replace(" ", "")


class ResArray:
    """res_xhigh_po units of width w and length l (um), joined by pattern and series."""

    def __init__(self, w: float, l: float, pattern: str, series: int = 1, rail: str = "B"):
        self.w = um_to_nm(w, "w")
        if self.w not in WIDTHS:
            raise ValueError(f"w = {w} um is not one of the kit's res_xhigh_po widths "
                             f"{[width / 1000 for width in WIDTHS]} um")
        self.l = um_to_nm(l, "l")
        if self.l < L_MIN:
            raise ValueError(f"l = {l} um is under the least length of {MODEL}, {L_MIN / 1000} um")
        if self.l > L_MAX:
            raise ValueError(f"l = {l} um is over {um_text(L_MAX)} um, the longest body a ResArray "
                             f"draws: the kit's {MODEL} models set no lmax of their own")
        if isinstance(series, bool) or not isinstance(series, int) or series < 1:
            raise ValueError(f"series = {series!r} is not a whole number of units, 1 or more")
        self.series = series
        check_net("rail", rail)
        self.rail = rail
        self.pattern = parse_pattern(pattern)
        self.text = pattern
        self._check_pattern()
        self.model = f"{MODEL}_{self._width_tag()}"
        digest = hashlib.sha1(f"{self.pattern}|{series}".encode()).hexdigest()[:8]
        self.name = f"nip_res_w{size_tag(self.w)}_l{size_tag(self.l)}_{len(self.pattern)}u_{digest}"
        self._nets()

        # SPICE folds case, so a rail spelt like a port in other case is the same node
        own = [net for net in self.ports[:-1] if net.lower() == rail.lower()]
        if own:
            raise ValueError(f"rail = {rail!r} is the array's own port {own[0]}: the rail must be "
                             f"a net apart from the resistors' ends and junctions")
        self._check_extent()

    def _width_tag(self) -> str:
        whole, frac = divmod(self.w, 1000)
        return f"{whole}p{frac // 10:02d}"

    # ------------------------------------------------------------------------------------------
    # pattern and nets
    # ------------------------------------------------------------------------------------------
    def _refuse(self, why: str) -> None:
        raise ValueError(f"pattern {self.text!r}: {why}")

    def _check_pattern(self) -> None:
        p = self.pattern
        if not p:
            self._refuse("holds no unit")
        if len(p) > UNITS_MAX:
            raise ValueError(f"pattern = {shown(self.text)} holds {len(p)} units, over the "
                             f"{UNITS_MAX} that a pattern may hold")
        bad = sorted({ch for ch in p if ch not in string.ascii_uppercase})
        if bad:
            self._refuse(f"holds {''.join(bad)!r}: a unit is a capital letter (its resistor) or D (dummy)")
        if p[0] != DUMMY or p[-1] != DUMMY:
            self._refuse(f"must start and end with a dummy {DUMMY}")
        self.resistors = sorted({ch for ch in p if ch != DUMMY})
        if not self.resistors:
            self._refuse("holds no resistor, only dummies")
        for name in self.resistors:
            count = p.count(name)
            if count % self.series:
                self._refuse(f"resistor {name} has {count} units, not a whole number of "
                             f"strings of series = {self.series}")

    def _check_extent(self) -> None:
        """Refuse an array that no ring holds, by its pattern."""
        # a p ring keeps nearer a resistor than an n ring does (RES_TO_TAP)
        x0, y0, x1, y1 = GuardRing.box_around(self.cell(), "p")
        if max(x1 - x0, y1 - y0) > BOX_MAX:
            raise ValueError(f"pattern = {shown(self.text)} holds {len(self.pattern)} units of "
                             f"w = {um_text(self.w)} um, l = {um_text(self.l)} um, which take a "
                             f"ring {um_text(x1 - x0)} x {um_text(y1 - y0)} um inside, over the "
                             f"largest side of {um_text(BOX_MAX)} um that a GuardRing takes; use "
                             f"fewer units")

    def _nets(self) -> None:
        """Each unit's (bottom net, top net), left to right; a string snakes bottom, top, bottom."""
        self.ends: list[tuple[str, str]] = []
        order = {name: 0 for name in self.resistors}
        self.junctions: list[str] = []
        for ch in self.pattern:
            if ch == DUMMY:
                self.ends.append((self.rail, self.rail))
                continue
            k = order[ch]
            order[ch] += 1
            string, place = divmod(k, self.series)
            strings = self.pattern.count(ch) // self.series

            def node(i: int) -> str:
                if i == 0:
                    return f"{ch}_P"
                if i == self.series:
                    return f"{ch}_N"
                return f"{ch}_{string}_{i}" if strings > 1 else f"{ch}_{i}"
            low, high = node(place), node(place + 1)
            for net in (low, high):
                if net not in self.junctions and not net.endswith(("_P", "_N")):
                    self.junctions.append(net)
            self.ends.append((low, high) if place % 2 == 0 else (high, low))

    @property
    def body_net(self) -> str:
        return self.rail

    @property
    def ports(self) -> list[str]:
        ends = [f"{name}_{side}" for name in self.resistors for side in ("P", "N")]
        return ends + self.junctions + [self.rail]

    def units(self) -> list[tuple[str, str, str]]:
        """(instance, bottom net, top net) of every unit, dummies too, left to right."""
        out, count = [], {}
        for ch, (bottom, top) in zip(self.pattern, self.ends):
            i = count.get(ch, 0)
            count[ch] = i + 1
            out.append((f"XR{ch}{i}" if ch != DUMMY else f"XDUMMY{i}", bottom, top))
        return out

    def spice(self) -> str:
        lines = [f"{inst} {bottom} {top} {self.rail} {self.model} l={self.l / 1000:g}"
                 for inst, bottom, top in self.units()]
        return render("res_array.spice.j2", name=self.name, ports=self.ports, lines=lines,
                      pattern=self.text, model=self.model, series=self.series)

    def hand_ohms(self, sheet: float = 2000.0, head: float = 188.2) -> float:
        """One unit by the plain formula: sheet l / w plus a head at each end."""
        return sheet * self.l / self.w + 2 * head

    # ------------------------------------------------------------------------------------------
    # geometry
    # ------------------------------------------------------------------------------------------
    @property
    def pitch(self) -> int:
        return self.w + UNIT_SPACE + max(0, PAD - self.w)

    @property
    def body(self) -> tuple[int, int]:
        return HEAD, HEAD + self.l - L_DRAWN

    @property
    def height(self) -> int:
        return self.body[1] + HEAD

    def unit_x(self, i: int) -> int:
        return i * self.pitch

    def pad_y(self, top: bool) -> int:
        """Centre of a head's mcon."""
        return self.height + LI_PAD // 2 if top else -LI_PAD // 2

    def _tracks(self) -> dict[tuple[str, bool], int]:
        """Track index of each (net, top) by greedy interval packing, left to right."""
        spans: dict[tuple[str, bool], list[int]] = {}
        for i, (bottom, top) in enumerate(self.ends):
            if self.pattern[i] == DUMMY:
                continue
            cx = self.unit_x(i) + self.w // 2
            for net, side in ((bottom, False), (top, True)):
                spans.setdefault((net, side), [cx, cx])
                spans[(net, side)][1] = cx
        out: dict[tuple[str, bool], int] = {}
        for side in (False, True):
            ends_at: list[int] = []
            for key in sorted((k for k in spans if k[1] == side), key=lambda k: spans[k][0]):
                x0 = spans[key][0] - LINE
                for t, last in enumerate(ends_at):
                    if last + rule("m2.2") <= x0:
                        ends_at[t] = spans[key][1] + LINE
                        out[key] = t
                        break
                else:
                    out[key] = len(ends_at)
                    ends_at.append(spans[key][1] + LINE)
        self._spans = spans
        return out

    def track_y(self, track: int, top: bool) -> int:
        offset = FIRST_TRACK + LI_PAD + track * LINE_PITCH
        return self.height + offset if top else -offset

    def terminal(self, net: str) -> tuple[int, int, int, int]:
        """The metal-1 pad of a net's first head, for a label."""
        for i, (bottom, top) in enumerate(self.ends):
            for name, side in ((bottom, False), (top, True)):
                if name == net and self.pattern[i] != DUMMY:
                    cx, cy = self.unit_x(i) + self.w // 2, self.pad_y(side)
                    return cx - PAD // 2, cy - PAD // 2, cx + PAD // 2, cy + PAD // 2
        raise KeyError(f"{self.name} has no terminal {net}")

    def dummy_ties(self) -> dict[int, tuple[int, int, int, int]]:
        """The metal-1 strap of each dummy, by unit index, on its outer side, for the rail."""
        out = {}
        for i, ch in enumerate(self.pattern):
            if ch != DUMMY:
                continue
            left = i < len(self.pattern) // 2
            x = self.unit_x(i) - (UNIT_SPACE // 2 + STRAP // 2) if left else \
                self.unit_x(i) + self.w + UNIT_SPACE // 2 - STRAP // 2
            x = x // GRID * GRID
            out[i] = (x, self.pad_y(False) - PAD // 2, x + STRAP, self.pad_y(True) + PAD // 2)
        return out

    def cell(self) -> Cell:
        c = Cell(self.name)
        b0, b1 = self.body
        tracks = self._tracks()
        half_cut = rule("via.1a") // 2
        for i, (bottom, top) in enumerate(self.ends):
            x = self.unit_x(i)
            cx = x + self.w // 2

            # body, heads, li and mcon at each end
            c.box("uhrpoly", x, b0, x + self.w, b1)
            c.box("xpc", x, 0, x + self.w, b0)
            c.box("xpc", x, b1, x + self.w, self.height)
            for side in (False, True):
                y0, y1 = (-LI_PAD, 0) if not side else (self.height, self.height + LI_PAD)
                c.box("locali", x, y0, x + self.w, y1)
                cy = self.pad_y(side)
                ct = rule("ct.1") // 2
                c.box("mcon", cx - ct, cy - ct, cx + ct, cy + ct)
            if self.pattern[i] == DUMMY:
                sx0, _, sx1, _ = self.dummy_ties()[i]
                for side in (False, True):
                    cy = self.pad_y(side)
                    c.box("metal1", min(sx0, cx - PAD // 2), cy - PAD // 2, max(sx1, cx + PAD // 2),
                          cy + PAD // 2)
                continue

            # metal-1 pad from the mcon out to its track's via
            for net, side in ((bottom, False), (top, True)):
                ty = self.track_y(tracks[(net, side)], side)
                cy = self.pad_y(side)
                lo, hi = sorted((cy, ty))
                c.box("metal1", cx - PAD // 2, lo - LINE // 2, cx + PAD // 2, hi + LINE // 2)
                c.box("via", cx - LINE // 2, ty - LINE // 2, cx + LINE // 2, ty + LINE // 2)

        # tracks
        for (net, side), t in tracks.items():
            x0, x1 = self._spans[(net, side)]
            ty = self.track_y(t, side)
            reach = half_cut + rule("m2.5")
            c.box("metal2", x0 - reach, ty - LINE // 2, x1 + reach, ty + LINE // 2)

        # dummy ties
        for tie in self.dummy_ties().values():
            c.box("metal1", *tie)
        return c

    def tcl(self) -> str:
        return self.cell().tcl()
