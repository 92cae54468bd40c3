# ----------------------------------------------------------------------------------------------
# device.py  single thick-oxide transistor on one strip
# ----------------------------------------------------------------------------------------------
"""Device: one nfet_g5v0d10v5 or pfet_g5v0d10v5, drawn as a StackedPair without its cascode.

The strip runs S contact, gate, D contact along x, with the gate contacted below it. The cell
draws no well.
"""
from __future__ import annotations

from ..rules import rule, um_to_nm
from ..spice import render
from ..tcl import size_tag
from .stacked_pair import DEVICES, StackedPair


class Device(StackedPair):
    """One transistor (w, l), sizes in um; a middle contact is never drawn."""

    def __init__(self, kind: str, w: float, l: float):
        if not isinstance(kind, str) or kind not in DEVICES:
            raise ValueError(f"kind = {kind!r}: a Device is of kind 'n' or 'p'")
        self.kind = kind
        self.device = DEVICES[kind]
        self.w = um_to_nm(w, "w")
        self.l = um_to_nm(l, "l")
        self._check_sizes()
        self.contact_mid = False
        self.name = f"nip_fet_{kind}_w{size_tag(self.w)}_l{size_tag(self.l)}"
        self._geometry()

    @property
    def ports(self) -> list[str]:
        return ["D", "G", "S", "B"]

    def lengths(self) -> list[tuple[str, int]]:
        return [("l", self.l)]

    def gates(self) -> list[tuple[str, tuple[int, int], bool]]:
        return [("G", self.g1, True)]

    def spice(self) -> str:
        return render("device.spice.j2", name=self.name, device=self.device, w=self.w, l=self.l,
                      ports=self.ports)

    def devices(self) -> list[tuple[str, str, int, int]]:
        return [("XM1", self.device, self.w, self.l)]

    def _geometry(self) -> None:
        c5a, c1, c11 = rule("licon.5a"), rule("licon.1"), rule("licon.11")
        sd = c5a + c1 + c11
        self.g1 = (sd, sd + self.l)
        self.g2 = None
        self.length = self.g1[1] + sd
        self.s_ct = (c5a, c5a + c1)
        self.d_ct = (self.g1[1] + c11, self.g1[1] + c11 + c1)
        self.m_ct = None
        self.pc_gap = rule("licon.14") if self.kind == "n" else rule("licon.9")
