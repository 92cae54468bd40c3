# ----------------------------------------------------------------------------------------------
# guard_ring.py  closed, contacted thick-oxide tap ring
# ----------------------------------------------------------------------------------------------
"""GuardRing: p+ tap in the substrate (kind p) or n+ tap in its own nwell (kind n).

The tap carries licon, li, mcon and a metal-1 loop, so the ring is also the rail of what it
encloses. `GuardRing.around(cell, kind)` places the ring at the least legal distance from what
the cell, or a primitive's own cell, draws. Every side of the box must be 0.27 um or more, the
tap spacing across the opening (difftap.3), which the ring's li, metal 1 and cuts also clear at
the least width. A side is at most 2,000 um and the tap at most 2 um wide, and the outer edge,
nwell included, must lie within a GDS coordinate. The licon pitch is at most 1.66 um, so that
no stretch of the ring, corners included, runs over 2 um without licon.

The table below gives the rule that sets the ring's distance for each enclosed layer.

| enclosed layer | rule to the ring | value |
|---|---|---|
| n diffusion, in a p ring | difftap.15b | 0.37 um to the tap |
| p diffusion, in an n ring | difftap.3 | 0.27 um to the tap |
| poly | poly.5 | 0.055 um to the tap |
| poly contact, in an n ring | licon.14 | 0.19 um to the tap |
| poly contact, in a p ring | licon.9 | 0.235 um to the tap (licon.9 + psdm.5a in Magic) |
| li | li.3 | 0.17 um to the ring's li |
| metal 1 | m1.2 | 0.14 um to the ring's metal 1 |
| nwell (n ring) | difftap.19, difftap.17 | 0.33 um around the tap and the p diffusion |
| res_xhigh_po body and heads | the kit's resistor generator | 0.48 um (p ring), 0.785 um (n ring) |
"""
from __future__ import annotations

from ..rules import GRID, rule, um_text, um_to_nm
from ..spice import render
from ..tcl import GDS_LIMIT, Cell, check_net, check_nm, shown, size_tag

TAP = {"p": ("mvpsubdiff", "mvpsubdiffcont"), "n": ("mvnsubdiff", "mvnsubdiffcont")}
DIFF_LAYERS = {"mvndiff", "mvnmos", "mvndiffc", "mvpdiff", "mvpmos", "mvpdiffc"}
POLY_LAYERS = {"poly", "polycont"}
LI_LAYERS = {"locali", "polycont", "mvndiffc", "mvpdiffc", "mcon", "xpc"}
RES_LAYERS = {"uhrpoly", "xpc"}
# res_xhigh_po to the ring's tap, as the kit's resistor generator spaces its own guard ring
RES_TO_TAP = {"p": 480, "n": 785}
M1_LAYERS = {"metal1", "mcon", "via"}
# facing shapes across the ring's opening, by the rule that spaces them
ACROSS = {"difftap.3": "tap to tap", "li.3": "li to li", "m1.2": "metal 1 to metal 1",
          "licon.2": "licon to licon", "ct.2": "mcon to mcon"}

# ---- bounds ------------------------------------------------------------------------------
# The largest side is twice the widest device the kit's models bin (1,010 um), so that every
# single device has its ring, and 22 times the largest ring a block draws (90.965 um). A 2 mm
# ring is already some 92,000 lines of Tcl.
BOX_MAX = 2_000_000
# Each side has one licon row down the middle of its tap, so a 2 um tap keeps its edges within
# 1 um of the row, the reach the ring check keeps along the ring.
WIDTH_MAX = 2000
# Licon gap along the ring that nipstack.checks.guard_rings allows (RING_CONTACT_GAP_UM). A
# side's contacts start licon.1 + licon.2 in from the corner, so at a corner the two rows stand
# up to a pitch plus that apart. LU.2 and LU.3 reach 15 um from a contact and ask far less.
CONTACT_GAP = 2000


def _up(value: int) -> int:
    return -(-value // GRID) * GRID


def _is_primitive(value) -> bool:
    return not isinstance(value, (Cell, type)) and callable(getattr(value, "cell", None))


def squares(low: int, high: int, size: int, pitch: int, end: int = 0) -> list[int]:
    """Lower edges of squares along [low, high], `end` clear of each end, centred on the grid."""
    span = (high - low) - 2 * end
    if span < size:
        return []
    count = 1 + (span - size) // pitch
    used = size + (count - 1) * pitch
    start = low + end + ((span - used) // 2) // GRID * GRID
    return [start + i * pitch for i in range(count)]


class GuardRing:
    """A tap ring whose tap's inner edge is the box (x0, y0, x1, y1), in nm."""

    def __init__(self, kind: str, box: tuple[int, int, int, int], width: float = 0.29,
                 pitch: float = 0.34, net: str = "B"):
        if not isinstance(kind, str) or kind not in TAP:
            raise ValueError(f"kind = {kind!r}: a GuardRing is of kind 'p' (substrate) or 'n' (nwell)")
        self.kind = kind
        self.width = um_to_nm(width, "width")
        self.pitch = um_to_nm(pitch, "pitch")
        c1 = rule("licon.1")
        least_w = c1 + 2 * (rule("licon.5c"))
        if self.width < least_w:
            raise ValueError(f"width = {width} um is under {least_w / 1000} um: a 0.17 um licon "
                             f"with 0.06 um of tap each side (licon.1, licon.5c)")
        if self.pitch < c1 + rule("licon.2"):
            raise ValueError(f"pitch = {pitch} um is under {(c1 + rule('licon.2')) / 1000} um "
                             f"(licon.1 + licon.2)")
        if self.width > WIDTH_MAX:
            raise ValueError(f"width = {width} um is over {um_text(WIDTH_MAX)} um: the ring's one "
                             f"licon row runs down the middle of its tap, and a wider tap leaves "
                             f"its edges over {um_text(WIDTH_MAX // 2)} um from the row")
        most = self.most_pitch()
        if self.pitch > most:
            raise ValueError(f"pitch = {pitch} um is over {um_text(most)} um: at a corner the ring "
                             f"could run over {um_text(CONTACT_GAP)} um without licon, more than "
                             f"the ring check allows (nipstack.checks.guard_rings), which is "
                             f"stricter than the {um_text(rule('LU.2'))} um reach of LU.2 and LU.3")
        check_net("net", net)
        self.net = net
        self.box = self._checked_box(box)
        x0, y0, x1, y1 = self.box
        self.name = f"nip_ring_{kind}_{size_tag(x1 - x0)}x{size_tag(y1 - y0)}_w{size_tag(self.width)}"

    def _checked_box(self, box: tuple[int, int, int, int]) -> tuple[int, int, int, int]:
        if not isinstance(box, (tuple, list)) or len(box) != 4:
            raise ValueError(f"box = {box!r} is not four corners (x0, y0, x1, y1) in nm")
        for what, value in zip(("x0", "y0", "x1", "y1"), box):
            check_nm(f"box {what}", value)
        x0, y0, x1, y1 = box
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"box = {tuple(box)} is empty: x1 must exceed x0 and y1 exceed y0")
        least, name = self.least_side()
        if min(x1 - x0, y1 - y0) < least:
            others = [r for r in ACROSS if r != name]
            raise ValueError(
                f"box = {tuple(box)} is {x1 - x0} x {y1 - y0} nm inside, under the least side of "
                f"{um_text(least)} um for a ring {um_text(self.width)} um wide: {name} "
                f"({ACROSS[name]} across the opening) sets it, and {', '.join(others[:-1])} and "
                f"{others[-1]} ask less")
        if max(x1 - x0, y1 - y0) > BOX_MAX:
            raise ValueError(f"box = {tuple(box)} is {x1 - x0} x {y1 - y0} nm inside, over the "
                             f"largest side of {um_text(BOX_MAX)} um that a ring takes")

        # outer edge within a GDS coordinate
        beyond = self.width + (rule("difftap.19") if self.kind == "n" else 0)
        drawn = "nwell" if self.kind == "n" else "tap"
        for what, value, sign in zip(("x0", "y0", "x1", "y1"), box, (-1, -1, 1, 1)):
            edge = value + sign * beyond
            if abs(edge) > GDS_LIMIT:
                raise ValueError(f"box {what} = {value} nm puts the ring's outer {drawn} edge "
                                 f"{um_text(beyond)} um beyond it, at {edge} nm, past the "
                                 f"{GDS_LIMIT} nm a GDS coordinate can hold (32 bits of 1 nm)")
        return x0, y0, x1, y1

    @staticmethod
    def most_pitch() -> int:
        """Longest licon pitch in nm that keeps every stretch of the ring without licon within
        CONTACT_GAP, corners included."""
        return CONTACT_GAP - rule("licon.1") - rule("licon.2")

    def least_side(self) -> tuple[int, str]:
        """Least inner side of the box in nm, and the rule that sets it.

        Facing shapes across the opening lie the box's side apart plus what the ring draws
        beyond the tap's inner edge, which differs by layer.
        """
        t, li, m1 = self.width, self.li_inset, self.m1_inset
        c1, ct = rule("licon.1"), rule("ct.1")
        needs = {
            "difftap.3": rule("difftap.3"),
            "li.3": rule("li.3") - 2 * li,
            "m1.2": rule("m1.2") - 2 * m1,
            "licon.2": rule("licon.2") - (t - c1),
            "ct.2": rule("ct.2") - 2 * (t - li - ct),
        }
        name = max(needs, key=needs.get)
        return -(-needs[name] // GRID) * GRID, name

    @property
    def ports(self) -> list[str]:
        return [self.net]

    # li as wide as a contact, metal 1 wider by m1.4 each side
    @property
    def li_inset(self) -> int:
        return (self.width - rule("licon.1")) // 2 // GRID * GRID

    @property
    def m1_inset(self) -> int:
        return max(0, self.li_inset - rule("m1.4"))

    @property
    def outer(self) -> tuple[int, int, int, int]:
        x0, y0, x1, y1 = self.box
        t = self.width
        return x0 - t, y0 - t, x1 + t, y1 + t

    @property
    def nwell(self) -> tuple[int, int, int, int] | None:
        if self.kind != "n":
            return None
        e = rule("difftap.19")
        x0, y0, x1, y1 = self.outer
        return x0 - e, y0 - e, x1 + e, y1 + e

    @classmethod
    def around(cls, cell: Cell, kind: str, width: float = 0.29, pitch: float = 0.34,
               net: str = "B") -> "GuardRing":
        """The ring at the least legal distance from everything a cell, or a primitive's cell,
        draws.

        Around a primitive the ring contacts the body of its devices, so it takes the
        primitive's body net. A ring on another net goes around the primitive's cell, and the
        netlist that uses both joins the body to it.
        """
        check_net("net", net)
        body = getattr(cell, "body_net", None) if _is_primitive(cell) else None
        if body is not None and net != body:
            raise ValueError(f"net = {net!r} around {shown(cell)}: the ring contacts the body "
                             f"of what it encloses, whose net is {body!r}, and would join it to "
                             f"{net}; a ring on another net goes around the primitive's cell")
        return cls(kind, cls.box_around(cell, kind, width, pitch), width, pitch, net)

    @classmethod
    def box_around(cls, cell: Cell, kind: str, width: float = 0.29,
                   pitch: float = 0.34) -> tuple[int, int, int, int]:
        """The box of the ring that `around` places, in nm, before the largest side is held
        to BOX_MAX."""
        drawn = cell.cell() if _is_primitive(cell) else cell
        if not isinstance(drawn, Cell):
            raise ValueError(f"cell = {shown(cell)} is not a Cell or a primitive that draws "
                             f"one (StackedPair, Device, MirrorArray, DiffPair, ResArray)")
        cell = drawn
        probe = cls(kind, (0, 0, 1000, 1000), width, pitch)
        diff_rule = rule("difftap.15b") if kind == "p" else rule("difftap.3")
        need = [
            (DIFF_LAYERS, diff_rule),
            (POLY_LAYERS, rule("poly.5")),
            (RES_LAYERS, RES_TO_TAP[kind]),
            ({"polycont"}, rule("licon.9") if kind == "p" else rule("licon.14")),
            (LI_LAYERS, rule("li.3") - probe.li_inset),
            (M1_LAYERS, rule("m1.2") - probe.m1_inset),
        ]
        flat = cell.flat()
        if not flat:
            raise ValueError(f"cell = {cell.name} draws nothing to enclose")

        # the ring's kind against the devices it encloses
        held = {r.layer for r in flat}
        if kind == "n" and held & {"mvndiff", "mvnmos", "mvndiffc"}:
            raise ValueError(f"kind = 'n' around {cell.name}: the ring's nwell would hold its n "
                             f"diffusion, and an n device takes a ring of kind 'p'")
        if kind == "p" and held & {"mvpdiff", "mvpmos", "mvpdiffc"} and "nwell" not in held:
            raise ValueError(f"kind = 'p' around {cell.name}: its p diffusion would lie in the "
                             f"substrate with no nwell, and a p device takes a ring of kind 'n'")
        edges = [None, None, None, None]
        for layers, gap in need:
            rs = [r for r in flat if r.layer in layers]
            if not rs:
                continue
            cand = (min(r.x0 for r in rs) - gap, min(r.y0 for r in rs) - gap,
                    max(r.x1 for r in rs) + gap, max(r.y1 for r in rs) + gap)
            for i in range(4):
                if edges[i] is None:
                    edges[i] = cand[i]
                elif i < 2:
                    edges[i] = min(edges[i], cand[i])
                else:
                    edges[i] = max(edges[i], cand[i])
        if edges[0] is None:
            held = ", ".join(sorted({r.layer for r in flat}))
            raise ValueError(f"cell = {cell.name} holds only {held}, none of what a ring keeps "
                             f"clear of (diffusion, poly, resistor, li or metal 1)")
        x0, y0, x1, y1 = -_up(-edges[0]), -_up(-edges[1]), _up(edges[2]), _up(edges[3])

        # a small cell's ring is widened about its centre to the least opening
        least, _ = probe.least_side()
        grow_x, grow_y = max(0, least - (x1 - x0)), max(0, least - (y1 - y0))
        x0 -= grow_x // 2 // GRID * GRID
        y0 -= grow_y // 2 // GRID * GRID
        return x0, y0, max(x1, x0 + least), max(y1, y0 + least)

    def spice(self) -> str:
        return render("guard_ring.spice.j2", name=self.name, kind=self.kind, net=self.net)

    def _contacts(self, a: int, b: int) -> list[int]:
        """Lower edges of licon squares along [a, b), at the ring's pitch."""
        # tap beyond the last contact (licon.7), li beyond it (li.5)
        end = max(rule("licon.7"), self.li_inset + rule("li.5"))
        return squares(a, b, rule("licon.1"), self.pitch, end)

    def mcon_cuts(self) -> list[tuple[int, int, int, int]]:
        """Every mcon cut of the ring, one 0.17 um square each, so Magic cuts exactly these.

        A long mcon strip would be cut by Magic on its own 0.36 um pitch, and wherever the
        last cut fell within 0.06 um of a corner of the metal-1 loop it met only m1.4 on two
        adjacent edges (m1.5).  The cuts of the horizontal sides therefore stop m1.5 short of
        the loop's ends, and those of the vertical sides stay ct.2 clear of them.
        """
        X0, Y0, X1, Y1 = self.outer
        li, m1 = self.li_inset, self.m1_inset
        size, space, m15 = rule("ct.1"), rule("ct.2"), rule("m1.5")
        pitch = size + space
        cuts = []
        for x in squares(X0 + m1, X1 - m1, size, pitch, m15):
            cuts.append((x, Y0 + li, x + size, Y0 + li + size))
            cuts.append((x, Y1 - li - size, x + size, Y1 - li))
        for y in squares(Y0 + li + size, Y1 - li - size, size, pitch, space):
            cuts.append((X0 + li, y, X0 + li + size, y + size))
            cuts.append((X1 - li - size, y, X1 - li, y + size))
        return cuts

    def cell(self) -> Cell:
        tap, cont = TAP[self.kind]
        c = Cell(self.name)
        x0, y0, x1, y1 = self.box
        X0, Y0, X1, Y1 = self.outer
        t = self.width

        # tap, corners in the horizontal sides
        if self.kind == "n":
            c.box("nwell", *self.nwell)
        for side in ((X0, Y0, X1, y0), (X0, y1, X1, Y1), (X0, y0, x0, y1), (x1, y0, X1, y1)):
            c.box(tap, *side)

        # li and metal-1 loops
        for layer, inset in (("locali", self.li_inset), ("metal1", self.m1_inset)):
            c.box(layer, X0 + inset, Y0 + inset, X1 - inset, Y0 + t - inset)
            c.box(layer, X0 + inset, Y1 - t + inset, X1 - inset, Y1 - inset)
            c.box(layer, X0 + inset, Y0 + inset, X0 + t - inset, Y1 - inset)
            c.box(layer, X1 - t + inset, Y0 + inset, X1 - inset, Y1 - inset)

        # licon squares
        li = self.li_inset
        c1 = rule("licon.1")
        for xa in self._contacts(X0, X1):
            c.box(cont, xa, Y0 + li, xa + c1, Y0 + li + c1)
            c.box(cont, xa, Y1 - t + li, xa + c1, Y1 - t + li + c1)
        for ya in self._contacts(y0 - t + c1 + rule("licon.2"), y1 + t - c1 - rule("licon.2")):
            c.box(cont, X0 + li, ya, X0 + li + c1, ya + c1)
            c.box(cont, X1 - t + li, ya, X1 - t + li + c1, ya + c1)

        # mcon cuts
        for cut in self.mcon_cuts():
            c.box("mcon", *cut)
        return c

    def tcl(self) -> str:
        return self.cell().tcl()

    def contact_lines(self) -> tuple[float, float, float, float]:
        """Centre lines of the licon rows of the left, bottom, right and top sides, in nm."""
        X0, Y0, X1, Y1 = self.outer
        half = rule("licon.1") / 2
        near, far = self.li_inset + half, self.width - self.li_inset - half
        return X0 + near, Y0 + near, X1 - far, Y1 - far
