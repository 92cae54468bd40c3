# ----------------------------------------------------------------------------------------------
# diff_pair.py  matched differential pair with dummies and tail
# ----------------------------------------------------------------------------------------------
"""DiffPair: the two sides A and B of a differential pair, units of one Device.

A pattern row holds one character a unit: A or B for a unit of that side, T for a unit of the
tail device and D for a dummy. A units take their gate on the line below the strips and B units
are flipped so that theirs lands on the line above, so each row needs its two gate lines only.
Every A and B unit has its source on S, and the tail units, in rows of their own below the pair,
have their drain on S, their gate on TAIL and their source on the rail B, as do the dummies.
"""
from __future__ import annotations

import hashlib

from ..tcl import shown
from .device import Device
from .unit_array import DUMMY, Role, UnitArray

SIDES = ("A", "B")
TAIL = "T"


class DiffPair(UnitArray):
    """A and B units of one Device by pattern rows; tail rows below; dummy ends."""

    alphabet = "a unit is A, B (the two sides), T (tail) or D (dummy)"
    template = "diff_pair.spice.j2"
    dummy_net = "B"
    what = "differential pair"

    def __init__(self, unit: Device, pattern: str | list[str], common_centroid: bool = False):
        if not isinstance(unit, Device):
            raise ValueError(f"unit = {shown(unit)} is not a Device: a DiffPair is made of single "
                             f"transistors")
        super().__init__(unit, pattern)
        if not isinstance(common_centroid, bool):
            raise ValueError(f"common_centroid = {common_centroid!r} is not a bool")
        self.common_centroid = common_centroid
        self._check_pattern()
        self.has_tail = any(TAIL in r for r in self.rows)
        digest = hashlib.sha1(f"{self.text}|{common_centroid}".encode()).hexdigest()[:8]
        self.name = f"nip_diffpair_{unit.name[4:]}_{len(self.rows)}x{len(self.rows[0])}_{digest}"
        self._geometry()

    # ------------------------------------------------------------------------------------------
    # pattern
    # ------------------------------------------------------------------------------------------
    def _check_pattern(self) -> None:
        self._check_rows("AB" + TAIL)
        pair_rows = [r for r, row in enumerate(self.rows) if any(ch in SIDES for ch in row)]
        tail_rows = [r for r, row in enumerate(self.rows) if TAIL in row]
        if not pair_rows:
            self._refuse("holds no unit of side A or B")
        for r in tail_rows:
            if r in pair_rows:
                self._refuse(f"row {r} holds both pair and tail units: the tail has rows of its own")
            if r < max(pair_rows):
                self._refuse(f"tail row {r} lies above a pair row: the tail goes below the pair")
        counts = {side: sum(row.count(side) for row in self.rows) for side in SIDES}
        if counts["A"] != counts["B"]:
            self._refuse(f"unbalanced: {counts['A']} units of A against {counts['B']} of B")

        if self.common_centroid:
            self._check_centroids(list(SIDES), [self.rows[r] for r in pair_rows], "side",
                                  " of the pair rows")

    def symbols(self) -> list[str]:
        return list(SIDES) + ([TAIL] if self.has_tail else [])

    def role(self, symbol: str) -> Role:
        if symbol == TAIL:
            return Role("S", "B", {"G": "TAIL"}, prefix="T")
        return Role(f"D{symbol}", "S", {"G": f"G{symbol}"}, flip=symbol == "B", prefix=symbol)

    def right_strip_nets(self) -> list[str]:
        return ["S", "DA", "DB"]

    @property
    def ports(self) -> list[str]:
        return ["DA", "DB", "GA", "GB", "S"] + (["TAIL"] if self.has_tail else []) + ["B"]

    def offset_sigma_mv(self, avt_mv_um: float) -> float:
        """Hand sigma of the input offset, sqrt(2) A_VT / sqrt(W L) with W L one side's gate."""
        area = sum(row.count("A") for row in self.rows) * self.unit.w * self.unit.l / 1e6
        return 2 ** 0.5 * avt_mv_um / area ** 0.5
