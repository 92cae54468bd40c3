# ----------------------------------------------------------------------------------------------
# stacked_pair.py  mirror device and cascode on one strip
# ----------------------------------------------------------------------------------------------
"""StackedPair: a mirror device and its cascode in series on one diffusion strip.

The cell draws no well, so a p stack must sit inside a GuardRing of kind n, which supplies the
nwell.
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import kit
from ..rules import GRID, L_MIN, W_MIN, latchup, rule, um_text, um_to_nm
from ..spice import render
from ..tcl import Cell, size_tag
from .guard_ring import GuardRing

DEVICES = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"}
LAYERS = {
    "n": {"diff": "mvndiff", "fet": "mvnmos", "dc": "mvndiffc"},
    "p": {"diff": "mvpdiff", "fet": "mvpmos", "dc": "mvpdiffc"},
}


@dataclass(frozen=True)
class Terminal:
    """A metal-1 rectangle of a port, in the cell's coordinates (nm)."""
    net: str
    x0: int
    y0: int
    x1: int
    y1: int


class StackedPair:
    """Mirror device (w, l) in series under its cascode (w, lc), sizes in um."""

    body_net = "B"

    def __init__(self, kind: str, w: float, l: float, lc: float, contact_mid: bool = False):
        if not isinstance(kind, str) or kind not in DEVICES:
            raise ValueError(f"kind = {kind!r}: a StackedPair is of kind 'n' or 'p'")
        if not isinstance(contact_mid, bool):
            raise ValueError(f"contact_mid = {contact_mid!r} is not a bool: the middle node is "
                             f"contacted (True) or not (False)")
        self.kind = kind
        self.device = DEVICES[kind]
        self.w = um_to_nm(w, "w")
        self.l = um_to_nm(l, "l")
        self.lc = um_to_nm(lc, "lc")
        self._check_sizes()
        self.contact_mid = contact_mid
        self.name = (f"nip_stack_{kind}_w{size_tag(self.w)}_l{size_tag(self.l)}"
                     f"_lc{size_tag(self.lc)}" + ("_mc" if self.contact_mid else ""))
        self._geometry()
        self._check_reach()

    def lengths(self) -> list[tuple[str, int]]:
        """Gate lengths by parameter name, in nm."""
        return [("l", self.l), ("lc", self.lc)]

    def gates(self) -> list[tuple[str, tuple[int, int], bool]]:
        """(net, x span, contacted below the strip) of each gate."""
        return [("G1", self.g1, True), ("G2", self.g2, False)]

    def _check_sizes(self) -> None:
        # least sizes
        for parameter, value in self.lengths():
            if value < L_MIN:
                raise ValueError(
                    f"{parameter} = {value / 1000} um is under the least gate length of "
                    f"{self.device}, {L_MIN / 1000} um (poly.1b_hv)")
        if self.w < W_MIN:
            raise ValueError(
                f"w = {self.w / 1000} um is under the least transistor width, "
                f"{W_MIN / 1000} um (diff/tap.2)")

        # largest sizes the model bins cover
        bounds = kit.bins(self.device)
        for parameter, value in self.lengths():
            if value > bounds.lmax:
                raise ValueError(
                    f"{parameter} = {um_text(value)} um is over {bounds.lmax_um} um, the longest "
                    f"length the kit's models bin for {self.device} ({bounds.source})")
        if self.w > bounds.wmax:
            raise ValueError(
                f"w = {um_text(self.w)} um is over {bounds.wmax_um} um, the largest width the "
                f"kit's models bin for {self.device} ({bounds.source})")

    def _check_reach(self) -> None:
        """Refuse a strip whose diffusion between the gates no tap outside it can reach.

        The nearest taps outside the strip are a guard ring at the least legal distance, whose
        contact rows run the length of each side, so a point is reached when it lies within the
        reach of one row along x or y (LU.2, LU.3).
        """
        spans = sorted(span for _, span, _ in self.gates())
        inner = [(a[1], b[0]) for a, b in zip(spans, spans[1:])]
        if not inner:
            return
        name, reach = latchup(self.kind)
        ring = GuardRing.around(self.cell(), "p" if self.kind == "n" else "n")
        left, bottom, right, top = ring.contact_lines()

        def farthest(low: float, high: float, a: float, b: float) -> float:
            middle = min(max((low + high) / 2, a), b)
            return min(middle - low, high - middle)

        across = farthest(bottom, top, 0, self.w)
        worst = max(min(farthest(left, right, a, b), across) for a, b in inner)
        if worst > reach:
            tap = "p" if self.kind == "n" else "n"
            raise ValueError(
                f"{self.kind} stack w = {um_text(self.w)} um, l = {um_text(self.l)} um, "
                f"lc = {um_text(self.lc)} um: its diffusion between the gates lies "
                f"{worst / 1000:.3f} um from the nearest {tap}-tap contact outside the strip, "
                f"beyond the {um_text(reach)} um reach of {name}")

    # ports in the subcircuit's order
    @property
    def ports(self) -> list[str]:
        return ["D", "G2", "M", "G1", "S", "B"] if self.contact_mid else ["D", "G2", "G1", "S", "B"]

    def spice(self) -> str:
        return render("stacked_pair.spice.j2", name=self.name, device=self.device, w=self.w,
                      l=self.l, lc=self.lc, contact_mid=self.contact_mid, ports=self.ports)

    def devices(self) -> list[tuple[str, str, int, int]]:
        """(name, model, w, l) of each device, as the template lists them."""
        return [("XM1", self.device, self.w, self.l), ("XM2", self.device, self.w, self.lc)]

    # ------------------------------------------------------------------------------------------
    # geometry
    # ------------------------------------------------------------------------------------------
    def _geometry(self) -> None:
        # along x: S contact, G1, middle node, G2, D contact
        c5a, c1, c11 = rule("licon.5a"), rule("licon.1"), rule("licon.11")
        sd = c5a + c1 + c11                          # source and drain, 0.265 um
        assert sd >= rule("poly.7")
        mid_c = 2 * c11 + c1                         # contacted middle, 0.28 um
        mid_u = max(rule("poly.2"), rule("poly.7"))  # uncontacted middle, 0.25 um
        mid = mid_c if self.contact_mid else mid_u
        self.g1 = (sd, sd + self.l)
        self.g2 = (self.g1[1] + mid, self.g1[1] + mid + self.lc)
        self.length = self.g2[1] + sd            # diffusion length along x
        self.s_ct = (c5a, c5a + c1)
        self.d_ct = (self.g2[1] + c11, self.g2[1] + c11 + c1)
        self.m_ct = (self.g1[1] + c11, self.g1[1] + c11 + c1) if self.contact_mid else None
        # poly contact to diffusion
        self.pc_gap = rule("licon.14") if self.kind == "n" else rule("licon.9")

    def terminals(self) -> list[Terminal]:
        """Metal-1 of every port (nm), in the cell's coordinates."""
        w = self.w
        m14, m15 = rule("m1.4"), rule("m1.5")
        out = []
        cols = [("S", self.s_ct), ("D", self.d_ct)] + ([("M", self.m_ct)] if self.m_ct else [])
        for net, (x0, x1) in cols:
            y0, y1 = self._mcon_y0() - m15, w - self._mcon_y0() + m15
            # A short column (small w) is grown at both ends to the least metal-1 area (m1.6).
            short = -(-rule("m1.6") // (x1 - x0 + 2 * m14)) - (y1 - y0)
            if short > 0:
                grow = -(-short // (2 * GRID)) * GRID
                y0, y1 = y0 - grow, y1 + grow
            out.append(Terminal(net, x0 - m14, y0, x1 + m14, y1))
        for net, (gx0, gx1), below in self.gates():
            y0, y1 = self._pc_y(below)
            mx0, mx1 = self._gate_mcon_x(gx0, gx1)
            out.append(Terminal(net, mx0 - m15, y0 - m14, mx1 + m15, y1 + m14))
        return out

    def terminal(self, net: str) -> Terminal:
        for t in self.terminals():
            if t.net == net:
                return t
        raise KeyError(f"{self.name} has no terminal {net}")

    def _mcon_y0(self) -> int:
        # The mcon starts m1.4 inside the licon, which keeps the metal 1 over it (m1.5 past
        # the mcon) 0.03 um inside the diffusion's edge.
        return rule("licon.5c") + rule("m1.4")

    def _pc_y(self, below: bool) -> tuple[int, int]:
        c1 = rule("licon.1")
        if below:
            return -self.pc_gap - c1, -self.pc_gap
        return self.w + self.pc_gap, self.w + self.pc_gap + c1

    def _gate_mcon_x(self, gx0: int, gx1: int) -> tuple[int, int]:
        c8 = rule("licon.8")
        return gx0 + c8, gx1 - c8

    def cell(self) -> Cell:
        lay = LAYERS[self.kind]
        w = self.w
        c = Cell(self.name)
        c5c, c8, c8a, li5 = rule("licon.5c"), rule("licon.8"), rule("licon.8a"), rule("li.5")
        p8 = rule("poly.8")
        # diffusion strip and gates
        c.box(lay["diff"], 0, 0, self.length, w)
        for _, (gx0, gx1), below in self.gates():
            c.box(lay["fet"], gx0, 0, gx1, w)
            py0, py1 = self._pc_y(below)
            if below:
                c.box("poly", gx0, py0 - c8a, gx1, 0)
                c.box("poly", gx0, w, gx1, w + p8)
            else:
                c.box("poly", gx0, -p8, gx1, 0)
                c.box("poly", gx0, w, gx1, py1 + c8a)
            # poly contact, li and mcon
            c.box("polycont", gx0 + c8, py0, gx1 - c8, py1)
            c.box("locali", gx0 + c8 - li5, py0, gx1 - c8 + li5, py1)
            mx0, mx1 = self._gate_mcon_x(gx0, gx1)
            c.box("mcon", mx0, py0, mx1, py1)
        # diffusion contacts, li and mcon
        for x0, x1 in [self.s_ct, self.d_ct] + ([self.m_ct] if self.m_ct else []):
            c.box(lay["dc"], x0, c5c, x1, w - c5c)
            c.box("locali", x0, c5c - li5, x1, w - c5c + li5)
            c.box("mcon", x0, self._mcon_y0(), x1, w - self._mcon_y0())

        # metal 1
        for t in self.terminals():
            c.box("metal1", t.x0, t.y0, t.x1, t.y1)
        return c

    def tcl(self) -> str:
        return self.cell().tcl()
