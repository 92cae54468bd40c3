# ----------------------------------------------------------------------------------------------
# test_ring_cuts.py  ring mcon cuts against m1.4 and m1.5
# ----------------------------------------------------------------------------------------------
"""The ring's mcon cuts, placed as Magic's squares-grid places them, against metal 1.

This is a Tcl-level check beside the DRC of signoff/primitives.toml (ring_case1..8 and
ring_sweep_p, ring_sweep_n), never instead of it.
"""
import importlib.util
from pathlib import Path

import klayout.db as kdb
import pytest

from nipstack.primitives import GuardRing, StackedPair
from nipstack.rules import rule
from nipstack.tcl import Rect

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("primitives_design", ROOT / "blocks" / "primitives" / "design.py")
design = importlib.util.module_from_spec(spec)
spec.loader.exec_module(design)

# ---- Magic's cut placement ------------------------------------------------------------------
# sky130A.tech, cifoutput MCON: squares-grid 0 170 190.  Measured on Magic 8.3 by writing GDS of
# strips 1000 to 1180 nm long at offsets 0 to 35 nm: cuts centred, the half residue floored to 5 nm.
SIZE, SPACE, GRID = 170, 190, 5


def squares_grid(low: int, high: int) -> list[int]:
    length = high - low
    count = (length + SPACE) // (SIZE + SPACE)
    if count < 1:
        return []
    residue = length - count * SIZE - (count - 1) * SPACE
    start = low + (residue // 2) // GRID * GRID
    return [start + i * (SIZE + SPACE) for i in range(count)]


def magic_cuts(mcon: list[Rect]) -> list[tuple[int, int, int, int]]:
    region = kdb.Region()
    for r in mcon:
        region.insert(kdb.Box(r.x0, r.y0, r.x1, r.y1))
    region.merged_semantics = True
    cuts = []
    for poly in region.merged().each():
        box = poly.bbox()
        if not poly.is_box():
            raise ValueError(f"mcon area {poly} is not a rectangle: its cuts are not modelled here")
        for x in squares_grid(box.left, box.right):
            for y in squares_grid(box.bottom, box.top):
                cuts.append((x, y, x + SIZE, y + SIZE))
    return cuts


# ---- enclosure ---------------------------------------------------------------------------
def enclosures(cut, metal: kdb.Region, reach: int = 100) -> dict[str, int]:
    """Metal 1 beyond each edge of a cut, in grid steps up to reach (nm)."""
    x0, y0, x1, y1 = cut
    out = {}
    for side in ("left", "bottom", "right", "top"):
        got = 0
        for d in range(GRID, reach + GRID, GRID):
            strip = {"left": (x0 - d, y0, x0, y1), "right": (x1, y0, x1 + d, y1),
                     "bottom": (x0, y0 - d, x1, y0), "top": (x0, y1, x1, y1 + d)}[side]
            if not (kdb.Region(kdb.Box(*strip)) - metal).is_empty():
                break
            got = d
        out[side] = got
    if not (kdb.Region(kdb.Box(*cut)) - metal).is_empty():
        out = {side: -1 for side in out}
    return out


def enclosure_faults(rects: list[Rect]) -> list[str]:
    """m1.4 and m1.5 (both decks' readings) of every cut Magic would write."""
    metal = kdb.Region()
    for r in rects:
        if r.layer == "metal1":
            metal.insert(kdb.Box(r.x0, r.y0, r.x1, r.y1))
    metal.merge()
    least, one_way = rule("m1.4"), rule("m1.5")
    faults = []
    for cut in magic_cuts([r for r in rects if r.layer == "mcon"]):
        e = enclosures(cut, metal)
        if min(e.values()) < least:
            faults.append(f"m1.4 at {cut}: {e}")
        short = {side for side, d in e.items() if d < one_way}
        # KLayout: two adjacent short edges; Magic: no direction long on both sides
        adjacent = any({a, b} <= short for a, b in (("left", "bottom"), ("bottom", "right"),
                                                    ("right", "top"), ("top", "left")))
        directional = not ({"left", "right"} & short) or not ({"bottom", "top"} & short)
        if adjacent or not directional:
            faults.append(f"m1.5 at {cut}: {e}")
    return faults


# ---- the checker itself ------------------------------------------------------------------
def test_squares_grid_matches_the_measured_cuts():
    assert squares_grid(0, 1000) == [55, 415, 775]
    assert squares_grid(0, 1005) == [55, 415, 775]
    assert squares_grid(0, 1010) == [60, 420, 780]
    assert squares_grid(5, 1010) == [60, 420, 780]
    assert squares_grid(0, 1180) == [145, 505, 865]
    assert squares_grid(0, 170) == [0]
    assert squares_grid(0, 165) == []


def cut_in_metal(left, bottom, right, top):
    return [Rect("mcon", 0, 0, 170, 170), Rect("metal1", -left, -bottom, 170 + right, 170 + top)]


def test_cut_at_the_limits_passes_and_just_past_fails():
    assert enclosure_faults(cut_in_metal(60, 30, 60, 30)) == []
    assert enclosure_faults(cut_in_metal(30, 60, 30, 60)) == []
    assert enclosure_faults(cut_in_metal(55, 30, 60, 30))
    assert enclosure_faults(cut_in_metal(60, 30, 55, 30))
    assert enclosure_faults(cut_in_metal(60, 25, 60, 30))


@pytest.mark.parametrize("short", [("left", "bottom"), ("right", "top"), ("bottom", "right"), ("top", "left")])
def test_two_adjacent_short_edges_fail_in_every_corner(short):
    sides = {side: (30 if side in short else 100) for side in ("left", "bottom", "right", "top")}
    faults = enclosure_faults(cut_in_metal(**sides))
    assert faults and faults[0].startswith("m1.5")


def test_a_cut_outside_metal_fails():
    assert enclosure_faults([Rect("mcon", 0, 0, 170, 170), Rect("metal1", 50, -30, 300, 200)])


def test_an_l_shaped_mcon_area_is_refused():
    with pytest.raises(ValueError, match="not a rectangle"):
        magic_cuts([Rect("mcon", 0, 0, 1000, 170), Rect("mcon", 0, 0, 170, 1000)])


def test_the_old_strip_ring_is_caught():
    # the ring of ring_case1 as drawn before: mcon strips running into the corners
    sp = StackedPair(*design.RING_CASES[0][:4], contact_mid=design.RING_CASES[0][4])
    ring = GuardRing.around(sp.cell(), "p")
    X0, Y0, X1, Y1 = ring.outer
    li, ct, space = ring.li_inset, rule("ct.1"), rule("ct.2")
    strips = [Rect("mcon", X0 + li, Y0 + li, X1 - li, Y0 + li + ct),
              Rect("mcon", X0 + li, Y1 - li - ct, X1 - li, Y1 - li),
              Rect("mcon", X0 + li, Y0 + li + ct + space, X0 + li + ct, Y1 - li - ct - space),
              Rect("mcon", X1 - li - ct, Y0 + li + ct + space, X1 - li, Y1 - li - ct - space)]
    rects = [r for r in ring.cell().rects if r.layer != "mcon"] + strips
    assert len(enclosure_faults(rects)) == 4


# ---- the ring at every size ---------------------------------------------------------------
@pytest.mark.parametrize("case", design.RING_CASES, ids=[f"ring_case{i}" for i in range(1, 9)])
def test_ring_cases_are_clean(case):
    kind, w, l, lc, mid = case
    ring = GuardRing.around(StackedPair(kind, w, l, lc, contact_mid=mid).cell(), "p" if kind == "n" else "n")
    assert enclosure_faults(ring.cell().rects) == []


@pytest.mark.parametrize("width", [0.29, 0.3, 0.35, 0.5])
@pytest.mark.parametrize("kind", ["p", "n"])
def test_every_residue_of_the_cut_pitch_is_clean(kind, width):
    for step in range(design.SWEEP_STEPS):
        side = design.SWEEP_BASE + GRID * step
        ring = GuardRing(kind, (0, 0, side, side + GRID * (step * 29 % design.SWEEP_STEPS)), width=width)
        assert enclosure_faults(ring.cell().rects) == [], (side, width)
