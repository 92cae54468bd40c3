# ----------------------------------------------------------------------------------------------
# mirror_array.py  matched mirror units placed by a pattern
# ----------------------------------------------------------------------------------------------
"""MirrorArray: units of one StackedPair or Device, placed row by row from a pattern.

A pattern row holds one character a unit: a digit k for a unit of leg k (drain on OUTk), R for
a reference unit (drain on REF) and D for a dummy. Every unit shares the gates and the source S,
and a dummy is tied to S. The placement and wiring are UnitArray's. With common_centroid, each
leg is centred on the middle of the array and the reference as near it as its units can stand.
"""
from __future__ import annotations

import hashlib

from .stacked_pair import StackedPair
from .unit_array import DUMMY, Role, UnitArray, parse_pattern

REFERENCE = "R"
__all__ = ["MirrorArray", "parse_pattern", "DUMMY", "REFERENCE"]


class MirrorArray(UnitArray):
    """Units placed by pattern rows; legs 0..legs-1, an optional reference, dummy ends."""

    alphabet = f"a unit is a leg digit, {REFERENCE} (reference) or {DUMMY} (dummy)"
    template = "mirror_array.spice.j2"

    def __init__(self, unit: StackedPair, pattern: str | list[str], legs: int,
                 common_centroid: bool = False):
        super().__init__(unit, pattern)
        if isinstance(legs, bool) or not isinstance(legs, int) or not 1 <= legs <= 10:
            raise ValueError(f"legs = {legs!r} is not a whole number from 1 to 10")
        if not isinstance(common_centroid, bool):
            raise ValueError(f"common_centroid = {common_centroid!r} is not a bool")
        self.legs = legs
        self.common_centroid = common_centroid
        self._check_pattern()
        self.has_reference = any(REFERENCE in r for r in self.rows)
        digest = hashlib.sha1(f"{self.text}|{legs}|{common_centroid}".encode()).hexdigest()[:8]
        self.name = f"nip_mirror_{unit.name[4:]}_{len(self.rows)}x{len(self.rows[0])}_{digest}"
        self._geometry()

    # ------------------------------------------------------------------------------------------
    # pattern
    # ------------------------------------------------------------------------------------------
    def _check_pattern(self) -> None:
        rows = self.rows
        self._check_rows("0123456789" + REFERENCE)
        found = {int(ch) for row in rows for ch in row if ch.isdigit()}
        want = set(range(self.legs))
        if found != want:
            extra, missing = sorted(found - want), sorted(want - found)
            parts = ([f"legs {extra} are beyond legs = {self.legs}"] if extra else []) + \
                    ([f"legs {missing} have no unit"] if missing else [])
            self._refuse("; ".join(parts))
        if self.common_centroid:
            self._check_centroids([str(leg) for leg in range(self.legs)], rows, "leg", "")

            # A single reference unit over two rows stands half a row off the centre at best,
            # so the reference is held to the nearest place its count reaches.
            if any(REFERENCE in row for row in rows):
                self._check_centroids([REFERENCE], rows, "reference", "", nearest=True)

    def symbols(self) -> list[str]:
        return [str(k) for k in range(self.legs)] + ([REFERENCE] if self.has_reference else [])

    def role(self, symbol: str) -> Role:
        net = "REF" if symbol == REFERENCE else f"OUT{symbol}"
        return Role(net, "S", {gate: gate for gate in self.gate_nets}, prefix=net)

    def right_strip_nets(self) -> list[str]:
        return self.drain_nets

    @property
    def gate_nets(self) -> list[str]:
        return [g[0] for g in self.unit.gates()]

    @property
    def drain_nets(self) -> list[str]:
        return [f"OUT{k}" for k in range(self.legs)] + (["REF"] if self.has_reference else [])

    @property
    def ports(self) -> list[str]:
        return self.drain_nets + list(reversed(self.gate_nets)) + ["S", "B"]
