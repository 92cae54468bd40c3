# ----------------------------------------------------------------------------------------------
# test_latchup.py  tap reach of stacks, strips and test cells
# ----------------------------------------------------------------------------------------------
import importlib.util

import pytest

from nipstack.primitives import Device, DiffPair, MirrorArray, StackedPair, unit_array
from nipstack.primitives.unit_array import plan_strips, unreached
from nipstack.rules import latchup, rule
from tests.conftest import ROOT

spec = importlib.util.spec_from_file_location("primitives_design", ROOT / "blocks" / "primitives" / "design.py")
design = importlib.util.module_from_spec(spec)
spec.loader.exec_module(design)

@pytest.fixture(scope="module")
def built():
    return design.cells()


DIFF = {"n": ({"mvndiff", "mvndiffc"}, "mvnmos", "mvpsubdiffcont"),
        "p": ({"mvpdiff", "mvpdiffc"}, "mvpmos", "mvnsubdiffcont")}


# ---- measure from the drawn layout -----------------------------------------------------------
def diffusion_pieces(flat, kind):
    """Diffusion outside the gates, as rectangles; every gate crosses its strip whole."""
    layers, fet, _ = DIFF[kind]
    gates = [r for r in flat if r.layer == fet]
    out = []
    for d in (r for r in flat if r.layer in layers):
        spans = [(d.x0, d.x1)]
        for g in gates:
            if g.x1 <= d.x0 or g.x0 >= d.x1 or g.y1 <= d.y0 or g.y0 >= d.y1:
                continue
            assert g.y0 <= d.y0 and g.y1 >= d.y1, "a gate ends inside its diffusion"
            spans = [piece for a, b in spans
                     for piece in ((a, min(b, g.x0)), (max(a, g.x1), b)) if piece[1] > piece[0]]
        out += [(a, d.y0, b, d.y1) for a, b in spans]
    return out


def out_of_reach(cell, kind):
    """Pieces of diffusion not covered by a tap contact grown square-wise to the reach, as
    Magic's full rules grow it: 15 um from the contact's centre along x and along y."""
    flat = cell.flat()
    _, reach = latchup(kind)
    grow = reach - rule("licon.1") // 2
    contacts = [(r.x0 - grow, r.y0 - grow, r.x1 + grow, r.y1 + grow)
                for r in flat if r.layer == DIFF[kind][2]]
    assert contacts, "no tap contact drawn"
    missed = []
    for x0, y0, x1, y1 in diffusion_pieces(flat, kind):
        near = [c for c in contacts if c[0] < x1 and c[2] > x0 and c[1] < y1 and c[3] > y0]
        xs = sorted({x0, x1} | {v for c in near for v in (c[0], c[2]) if x0 < v < x1})
        ys = sorted({y0, y1} | {v for c in near for v in (c[1], c[3]) if y0 < v < y1})
        for xa, xb in zip(xs, xs[1:]):
            for ya, yb in zip(ys, ys[1:]):
                x, y = (xa + xb) / 2, (ya + yb) / 2
                if not any(c[0] <= x <= c[2] and c[1] <= y <= c[3] for c in near):
                    missed.append((xa, ya, xb, yb))
    return missed


# ---- the rule ------------------------------------------------------------------------------
def test_latchup_rule_by_diffusion_kind():
    assert latchup("n") == ("LU.2", 15000)
    assert latchup("p") == ("LU.3", 15000)


@pytest.mark.parametrize("kind", ["N", "", None, "nokit", 1])
def test_latchup_rule_of_an_unknown_kind_is_refused(kind):
    with pytest.raises(ValueError, match="latch-up reach"):
        latchup(kind)


# ---- a stack alone -------------------------------------------------------------------------
# At l = lc = 15 um the middle diffusion is out of reach along x, so its farthest point lies
# w/2 + 0.74 um from the ring's contact rows: 0.17 um poly contact, its 0.19 or 0.235 um to the
# diffusion and to the ring's tap, and 0.145 um of tap to the contact's centre.
@pytest.mark.parametrize("kind,rule_name", [("n", "LU.2"), ("p", "LU.3")])
def test_widest_stack_at_l_15_is_accepted_and_one_step_wider_is_refused(kind, rule_name):
    StackedPair(kind, w=28.52, l=15, lc=15)
    message = (rf"{kind} stack w = 28.525 um, l = 15 um, lc = 15 um: .* 15.00\d um from the "
               rf"nearest .-tap contact outside the strip, beyond the 15 um reach of {rule_name}")
    with pytest.raises(ValueError, match=message):
        StackedPair(kind, w=28.525, l=15, lc=15)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_issue_sizes(kind):
    StackedPair(kind, w=26, l=15, lc=15)
    with pytest.raises(ValueError, match="w = 32 um, l = 15 um, lc = 15 um"):
        StackedPair(kind, w=32, l=15, lc=15)


# Along x the nearer of the two ends counts: the middle lies l + 1.03 um (n) or l + 0.93 um (p)
# from the left contact row, the 0.37 or 0.27 um of tap spacing and the source's 0.265 um.
@pytest.mark.parametrize("kind,longest", [("n", 13.97), ("p", 14.07)])
def test_tall_stack_is_reached_from_its_nearer_end_in_both_orders(kind, longest):
    StackedPair(kind, w=32, l=longest, lc=20)
    StackedPair(kind, w=32, l=20, lc=longest)
    for l, lc in ((longest + 0.005, 20), (20, longest + 0.005)):
        with pytest.raises(ValueError, match="beyond the 15 um reach"):
            StackedPair(kind, w=32, l=l, lc=lc)


def test_a_device_has_no_diffusion_between_gates_and_is_never_refused():
    Device("n", w=100, l=15)
    Device("p", w=100, l=15)


@pytest.mark.parametrize("kind,w,reached", [("n", 28.52, True), ("n", 28.525, False),
                                           ("p", 28.52, True), ("p", 28.525, False)])
def test_refusal_agrees_with_the_drawn_ring(monkeypatch, kind, w, reached):
    monkeypatch.setattr(StackedPair, "_check_reach", lambda self: None)
    cell, _ = design.ringed_stack("probe", kind, w=w, l=15, lc=15)
    assert (not out_of_reach(cell, kind)) == reached


# ---- arrays ----------------------------------------------------------------------------------
def arrays():
    return {
        "mirror_lu_n": MirrorArray(Device("n", w=10, l=5), design.LU_MIRROR, legs=2),
        "diffpair_lu_p": DiffPair(Device("p", w=10, l=5), design.LU_PAIR),
        "mirror_lu_wide_n": MirrorArray(Device("n", w=30, l=4), design.LU_WIDE, legs=2),
        "diffpair_lu_wide_p": DiffPair(Device("p", w=30, l=4), design.LU_WIDE_PAIR),
    }


def test_issue_arrays_are_out_of_reach_without_strips(monkeypatch):
    monkeypatch.setattr(unit_array, "plan_strips", lambda *args: [])
    for name, array in arrays().items():
        assert not array.strips
        cell, _ = design.ringed_array(name, array)
        missed = out_of_reach(cell, array.kind)
        assert missed, name
        if len(array.rows) == 3:
            middle = (array.row_y[1], array.row_y[1] + array.unit.w)
            assert all(middle[0] <= y0 and y1 <= middle[1] for _, y0, _, y1 in missed), name
    two_rows = MirrorArray(Device("n", w=10, l=5), design.LU_MIRROR[:2], legs=2)
    assert not out_of_reach(design.ringed_array("two", two_rows)[0], "n")


def test_issue_arrays_take_strips_and_are_in_reach():
    found = arrays()
    assert [len(a.strips) for a in found.values()] == [2, 2, 1, 1]
    assert [a.strip_axis for a in found.values()] == ["y", "y", "x", "x"]
    for name, array in found.items():
        cell, _ = design.ringed_array(name, array)
        assert not out_of_reach(cell, array.kind), name


def test_first_two_rows_need_no_strip():
    assert MirrorArray(Device("n", w=10, l=5), design.LU_MIRROR[:2], legs=2).strips == []


def test_strips_keep_the_rows_symmetric_so_the_centroid_holds():
    array = MirrorArray(Device("n", w=10, l=5), design.LU_MIRROR, legs=2, common_centroid=True)
    ys = array.row_y
    assert len({ys[r] + ys[-1 - r] for r in range(len(ys))}) == 1
    wide = arrays()["mirror_lu_wide_n"]
    xs = wide.column_x
    assert len({xs[c] + xs[-1 - c] for c in range(len(xs))}) == 1


@pytest.mark.parametrize("name", ["mirror_n", "mirror_p", "diffpair_n", "diffpair_p"])
def test_earlier_test_cells_are_in_reach_and_take_no_strip(built, name):
    cell, _ = built[name]
    array = next(u.cell for u in cell.uses if u.name == "xarray")
    assert not [r for r in array.rects if r.layer.endswith("subdiff")]
    kind = "n" if name.endswith("_n") else "p"
    assert not out_of_reach(cell, kind)


@pytest.mark.parametrize("name", ["mirror_lu_n", "diffpair_lu_p", "mirror_lu_wide_n",
                                  "diffpair_lu_wide_p", "stack_lu_n", "stack_lu_p", "stack_n",
                                  "stack_p"])
def test_test_cells_are_in_reach(built, name):
    cell, _ = built[name]
    kind = "p" if "_p" in name else "n"
    assert not out_of_reach(cell, kind)


def test_strip_is_tied_to_the_ring_in_metal_1():
    for name, array in arrays().items():
        cell, _ = design.ringed_array(name, array)
        ring = next(u.cell for u in cell.uses if u.name == "xring")
        ring_m1 = [r for r in ring.rects if r.layer == "metal1"]
        ties = [r for r in cell.rects if r.layer == "metal1"]
        for x0, y0, x1, y1 in array.strip_plates():
            touching = [t for t in ties if t.x0 <= x1 and t.x1 >= x0 and t.y0 <= y1 and t.y1 >= y0]
            assert touching, name
            assert any(t.x0 <= m.x1 and t.x1 >= m.x0 and t.y0 <= m.y1 and t.y1 >= m.y0
                       for t in touching for m in ring_m1), name


def test_an_array_no_strip_can_reach_is_refused():
    # the dummy at the right end is reached from the right alone, where the array's port
    # columns keep the ring 1.3 um farther off than around a stack alone
    unit = StackedPair("n", w=32, l=20, lc=13)
    StackedPair("n", w=32, l=20, lc=13, contact_mid=True)
    MirrorArray(StackedPair("n", w=32, l=20, lc=12.5), ["D 0 D"], legs=1)
    with pytest.raises(ValueError, match=r"no tap strip between rows or columns .* 15 um of LU.2"):
        MirrorArray(unit, ["D 0 D"], legs=1)


# ---- the planner -----------------------------------------------------------------------------
# Slots of 10 spans at a pitch of 12, contact lines 1 before the first and after the last,
# strips 11 past their slot's origin and adding 2 of pitch, reach 15.
def plan(count, reach=15, first=-1, last=11, extra=2):
    origins = [12 * i for i in range(count)]
    pieces = [[(0, 10)] for _ in range(count)]
    return plan_strips(pieces, origins, first, last, [11] * (count - 1), extra, reach)


def test_planner_adds_no_strip_where_the_ring_reaches():
    assert plan(2) == []


def test_planner_places_mirrored_strips_just_past_the_limit():
    # three slots: the middle one spans 12 to 22, its midpoint 18 from both contact lines
    assert plan(3, reach=18) == []
    assert plan(3, reach=17) == [0, 1]


def test_planner_refuses_a_slot_no_strip_can_reach():
    # a span of 10 between lines 1 from each side needs a reach of 6
    assert plan(1, reach=6) == []
    assert plan(1, reach=5) is None
    assert plan(3, reach=5) is None


def test_planner_takes_the_nearer_line_in_both_orders():
    # the same slot, with the far line before it and then after it
    origins, pieces = [0], [[(0, 10)]]
    assert unreached(pieces, origins, [], -1, 30, [], 0, 11) == []
    assert unreached(pieces, origins, [], -20, 11, [], 0, 11) == []
    assert unreached(pieces, origins, [], -20, 30, [], 0, 11) == [0]


def test_strip_room_takes_the_tightest_gap_in_both_orders():
    # rooms of 0.1 and 0.2 um between three slots, in both orders: a 0.29 um strip needs 0.19 um
    array = DiffPair(Device("p", w=10, l=5), design.LU_PAIR)
    pitch = array.pitch_y
    tight, loose = (0, pitch - 100, 0, 0), (0, pitch - 200, 0, 0)
    for clear in ([tight, loose, (0, 0, 0, 0)], [loose, tight, (0, 0, 0, 0)]):
        extra, starts = array._strip_room(clear, pitch)
        assert extra == 190
        assert sorted(starts) == [pitch - 150, pitch - 100]


def test_strip_between_n_diffusion_keeps_hvntm_spacing_in_both_orders():
    # n diffusion 1.0 and 1.05 um apart across a p strip with room enough for its tap: the
    # nearer pair needs 0.07 um more for hvntm.2 + 2 hvntm.3 = 1.07 um
    array = MirrorArray(Device("n", w=10, l=5), design.LU_MIRROR, legs=2)
    pitch = array.pitch_y
    near, far = (0, 0, 0, pitch - 1000), (0, 0, 0, pitch - 1050)
    for clear in ([near, far, (0, 0, 0, 0)], [far, near, (0, 0, 0, 0)]):
        assert array._strip_room(clear, pitch)[0] == 70
    assert array._strip_room([(0, 0, 0, pitch - 1070), (0, 0, 0, 0)], pitch)[0] == 0
    assert array._strip_room([(0, 0, 0, pitch - 1065), (0, 0, 0, 0)], pitch)[0] == 10


def test_ring_ties_reach_every_side_a_strip_needs():
    from nipstack.primitives import GuardRing
    rows = MirrorArray(Device("n", w=10, l=5), ["D 0110 D", "D 1001 D", "D 0110 D"], legs=2)
    columns = MirrorArray(Device("n", w=30, l=4), ["D 0101 1010 D"], legs=2)
    for array, vertical in ((rows, 0), (columns, 2 * len(columns.rail_columns()))):
        ring = GuardRing.around(array.cell(), "p", net="VSS")
        ties = array.ring_ties(ring, 1000, 2000)
        left = ring.outer[0] + ring.m1_inset
        assert sum(t[0] == left for t in ties) == len(array.rail_plates())
        assert len(ties) - len(array.rail_plates()) == vertical
    assert columns.rail_columns()
