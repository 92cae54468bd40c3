# ----------------------------------------------------------------------------------------------
# test_guard_ring.py  GuardRing spacings, closure and refusals
# ----------------------------------------------------------------------------------------------
"""GuardRing: closed, contacted, at the least legal distance from what it encloses."""
import pytest

from nipstack.primitives import GuardRing, StackedPair
from nipstack.rules import rule

GRID = 5


def spacing_to_tap(ring, rects):
    """Least distance, over the four sides, from the rectangles' extent to the tap's inner edge."""
    x0, y0, x1, y1 = ring.box
    return min(min(r.x0 for r in rects) - x0, min(r.y0 for r in rects) - y0,
               x1 - max(r.x1 for r in rects), y1 - max(r.y1 for r in rects))


@pytest.mark.parametrize("kind,ring_kind,diff_rule", [("n", "p", "difftap.15b"), ("p", "n", "difftap.3")])
def test_ring_spacings_equal_the_rules_to_the_grid_step(kind, ring_kind, diff_rule):
    cell = StackedPair(kind, 10, 6.5, 1).cell()
    ring = GuardRing.around(cell, ring_kind)
    flat = cell.flat()
    diff = [r for r in flat if r.layer.startswith("mv") and "diff" in r.layer or r.layer.endswith("mos")]
    pc = [r for r in flat if r.layer == "polycont"]
    li = [r for r in flat if r.layer in ("locali", "mcon", "polycont", "mvndiffc", "mvpdiffc")]
    m1 = [r for r in flat if r.layer in ("metal1", "mcon")]
    pc_rule = rule("licon.9") if ring_kind == "p" else rule("licon.14")
    need = {
        "diff": (spacing_to_tap(ring, diff), rule(diff_rule)),
        "poly contact": (spacing_to_tap(ring, pc), pc_rule),
        "li": (spacing_to_tap(ring, li) + ring.li_inset, rule("li.3")),
        "m1": (spacing_to_tap(ring, m1) + ring.m1_inset, rule("m1.2")),
    }
    x0, y0, x1, y1 = ring.box
    for what, (got, least) in need.items():
        assert got >= least, (what, got, least)
    # on each side, one layer sets the distance, to within one grid step
    for side in range(4):
        gaps = []
        for rects, least, inset in ((diff, rule(diff_rule), 0), (pc, pc_rule, 0),
                                    (li, rule("li.3"), ring.li_inset), (m1, rule("m1.2"), ring.m1_inset)):
            ext = (min(r.x0 for r in rects) - x0, min(r.y0 for r in rects) - y0,
                   x1 - max(r.x1 for r in rects), y1 - max(r.y1 for r in rects))[side]
            gaps.append(ext + inset - least)
        assert 0 <= min(gaps) < GRID, (side, gaps)


def test_n_ring_draws_its_nwell_at_the_enclosure_rule():
    ring = GuardRing.around(StackedPair("p", 10, 6.5, 1).cell(), "n")
    (nw,) = ring.cell().shapes("nwell")
    X0, Y0, X1, Y1 = ring.outer
    e = rule("difftap.19")
    assert (nw.x0, nw.y0, nw.x1, nw.y1) == (X0 - e, Y0 - e, X1 + e, Y1 + e)
    assert not GuardRing.around(StackedPair("n", 10, 6.5, 1).cell(), "p").cell().shapes("nwell")


@pytest.mark.parametrize("kind,tap,cont", [("p", "mvpsubdiff", "mvpsubdiffcont"),
                                          ("n", "mvnsubdiff", "mvnsubdiffcont")])
def test_ring_is_closed_and_contacted_along_each_side(kind, tap, cont):
    ring = GuardRing(kind, (0, 0, 10000, 6000))
    cell = ring.cell()
    X0, Y0, X1, Y1 = ring.outer
    t = ring.width
    taps = cell.shapes(tap)
    assert len(taps) == 4

    def covered(x, y):
        return any(r.x0 <= x <= r.x1 and r.y0 <= y <= r.y1 for r in taps)
    # walk the ring's centre line in grid steps: no gap anywhere
    cx0, cy0, cx1, cy1 = X0 + t // 2, Y0 + t // 2, X1 - t // 2, Y1 - t // 2
    pts = [(x, cy0) for x in range(cx0, cx1 + 1, GRID)] + [(x, cy1) for x in range(cx0, cx1 + 1, GRID)]
    pts += [(cx0, y) for y in range(cy0, cy1 + 1, GRID)] + [(cx1, y) for y in range(cy0, cy1 + 1, GRID)]
    assert all(covered(x, y) for x, y in pts)
    cs = cell.shapes(cont)
    for side, sel in (("bottom", lambda r: r.y1 <= 0), ("top", lambda r: r.y0 >= 6000),
                      ("left", lambda r: r.x1 <= 0), ("right", lambda r: r.x0 >= 10000)):
        on = [r for r in cs if sel(r)]
        assert len(on) >= 10, side
    for r in cs:  # each contact inside the tap by licon.5c across, spaced by licon.2
        assert r.w == r.h == rule("licon.1")
        assert any(tp.x0 + rule("licon.5c") <= r.x0 and r.x1 <= tp.x1 - rule("licon.5c") or
                   tp.y0 + rule("licon.5c") <= r.y0 and r.y1 <= tp.y1 - rule("licon.5c") for tp in taps)
    for i, a in enumerate(cs):
        for b in cs[i + 1:]:
            dx = max(b.x0 - a.x1, a.x0 - b.x1)
            dy = max(b.y0 - a.y1, a.y0 - b.y1)
            assert max(dx, dy) >= rule("licon.2")


def test_ring_refusals_just_past_each_limit():
    with pytest.raises(ValueError, match="kind"):
        GuardRing("x", (0, 0, 1000, 1000))
    with pytest.raises(ValueError, match=r"width = 0.285 um"):
        GuardRing("p", (0, 0, 1000, 1000), width=0.285)
    GuardRing("p", (0, 0, 1000, 1000), width=0.29)
    with pytest.raises(ValueError, match=r"pitch = 0.335 um"):
        GuardRing("p", (0, 0, 1000, 1000), pitch=0.335)
    GuardRing("p", (0, 0, 1000, 1000), pitch=0.34)
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        GuardRing("p", (0, 0, 1002, 1000))
    with pytest.raises(ValueError, match="empty"):
        GuardRing("p", (0, 0, 0, 1000))
