# ----------------------------------------------------------------------------------------------
# test_bounds.py  upper bounds of the primitives, taken and refused
# ----------------------------------------------------------------------------------------------
import importlib.util
import sys

import klayout.db as kdb
import pytest

from nipstack.checks import guard_rings as ring_check
from nipstack.primitives import Device, DiffPair, GuardRing, MirrorArray, ResArray, StackedPair
from nipstack.primitives import guard_ring, res_array, unit_array
from nipstack.primitives.guard_ring import BOX_MAX, TAP
from nipstack.tcl import GDS_LIMIT, NET_MAX, Cell
from tests.conftest import ROOT


def refused(call, *words):
    with pytest.raises(ValueError) as caught:
        call()
    message = str(caught.value)
    for word in words:
        assert word in message, message
    return message


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


def mirror(pattern, legs=2):
    return MirrorArray(Device("n", 5, 1), pattern, legs=legs, common_centroid=True)


# ---- reference of a common-centroid mirror ---------------------------------------------------
NOT_CENTRED = "not common-centroid"


def test_reference_two_and_a_half_columns_off_the_centre_is_refused():
    refused(lambda: mirror(["D R 0110 D D"]),
            "pattern 'DR0110DD': reference R is centred at row 0, column 1, not at the array's "
            "centre, row 0, column 3.5", "nor within 0.5 column of it", NOT_CENTRED)


# One unit stands half a column off a centre between two columns, or half a row off one between
# two rows; two units, one in each row, stand on it.
REFERENCE = [
    (["D 01R D10 D"], True),
    (["D 0R1 1D0 D"], False),
    (["D 01D R D10 D", "D 10D D D01 D"], True),
    (["D 01R D D10 D", "D 10D D D01 D"], False),
    (["D 0R1 1D0 D", "D 1D0 0R1 D"], True),
    (["D 0R1 1R0 D", "D 1D0 0D1 D"], False),
]


@pytest.mark.parametrize("pattern,taken", REFERENCE, ids=[" / ".join(p) for p, _ in REFERENCE])
def test_reference_as_near_the_centre_as_its_units_stand(pattern, taken):
    if taken:
        assert mirror(pattern).has_reference
    else:
        refused(lambda: mirror(pattern), "reference R is centred at", NOT_CENTRED)


def test_reference_off_the_centre_is_taken_without_common_centroid():
    assert MirrorArray(Device("n", 5, 1), ["D R 0110 D D"], legs=2).has_reference


def test_projects_own_reference_patterns_are_taken():
    block = load("cascode_bias_design_bounds", "blocks/cascode_bias/design.py")
    cells = load("primitives_design_bounds", "blocks/primitives/design.py")
    for legs in range(1, 11):
        for units in range(2, 13, 2):
            mirror(block.leg_pattern(legs, units), legs)
    mirror(block.PMOS_PATTERN, 3)
    MirrorArray(StackedPair("n", **cells.UNIT), cells.MIRROR_N, legs=4, common_centroid=True)


# ---- pattern length --------------------------------------------------------------------------
MOST = unit_array.UNITS_MAX
OVER = "over the 1000 that a pattern may hold"


def test_units_max_is_the_stated_bound():
    assert unit_array.UNITS_MAX == res_array.UNITS_MAX == 1000


# two rows, as one row of 1,000 of these units is too long for its ring
def test_mirror_pattern_up_to_the_most_units_is_taken():
    rows = ["D" + "01" * (MOST // 4 - 1) + "D", "D" + "10" * (MOST // 4 - 1) + "D"]
    array = MirrorArray(Device("n", 5, 1), rows, legs=2, common_centroid=True)
    assert sum(map(len, array.rows)) == MOST
    refused(lambda: MirrorArray(Device("n", 5, 1), rows + ["D1D"], legs=2),
            "pattern = 'D01", "holds 1003 units", OVER)


def test_mirror_pattern_of_twenty_thousand_units_is_refused():
    refused(lambda: MirrorArray(Device("n", 5, 1), "D" + "01" * 9999 + "D", legs=2),
            "holds 20000 units", OVER)


def test_pair_pattern_up_to_the_most_units_is_taken():
    rows = ["D" + "AB" * (MOST // 4 - 1) + "D", "D" + "BA" * (MOST // 4 - 1) + "D"]
    pair = DiffPair(Device("n", 5, 1), rows, common_centroid=True)
    assert sum(map(len, pair.rows)) == MOST
    refused(lambda: DiffPair(Device("n", 5, 1), [rows[0] + "D", rows[1] + "D"]),
            "pattern = 'DAB", "holds 1002 units", OVER)


def test_array_too_long_for_its_ring_is_refused_by_its_pattern():
    refused(lambda: MirrorArray(Device("n", 5, 1), "D" + "01" * (MOST // 2 - 1) + "D", legs=2),
            "pattern = 'D0101", "of nip_fet_n_w5_l1: 1000 columns at a 2.03 um pitch",
            "over the largest side of 2000 um that a GuardRing takes")


def test_resistor_pattern_up_to_the_most_units_is_taken():
    assert len(ResArray(0.35, 10, "D" + "A" * (MOST - 2) + "D").pattern) == MOST
    refused(lambda: ResArray(0.35, 10, "D" + "A" * (MOST - 1) + "D"),
            "pattern = 'DAAA", "holds 1001 units", OVER)
    refused(lambda: ResArray(0.35, 10, "D" + "A" * 19998 + "D"), "holds 20000 units", OVER)


def test_spaces_do_not_count_as_units():
    assert len(ResArray(0.35, 10, "D " + "AA " * (MOST // 2 - 1) + "D").pattern) == MOST


# ---- array size against the ring -------------------------------------------------------------
NO_RING = "over the largest side of 2000 um that a GuardRing takes"


def ring_side(primitive, kind="p"):
    x0, y0, x1, y1 = GuardRing.around(primitive, kind).box
    return max(x1 - x0, y1 - y0)


def three_rows(w):
    return MirrorArray(Device("n", w, 4), ["D 0 D"] * 3, legs=1)


def test_rows_up_to_the_ring_are_taken():
    assert ring_side(three_rows(665.52)) <= BOX_MAX
    assert ring_side(DiffPair(Device("n", 665.24, 4), ["D AB D"] * 3)) <= BOX_MAX


@pytest.mark.parametrize("mirror_w,pair_w", [(665.525, 665.245), (1010, 1010)])
def test_rows_past_the_ring_are_refused_by_pattern_and_w(mirror_w, pair_w):
    refused(lambda: three_rows(mirror_w), "pattern = 'D0D / D0D / D0D' of nip_fet_n_w",
            f"3 rows of w = {mirror_w} um take a ring", NO_RING, "fewer rows or a narrower unit")
    refused(lambda: DiffPair(Device("n", pair_w, 4), ["D AB D"] * 3),
            "pattern = 'DABD / DABD / DABD' of nip_fet_n_w", f"3 rows of w = {pair_w} um", NO_RING)


def test_columns_up_to_the_ring_are_taken_and_one_more_refused():
    unit = Device("n", 5, 1)
    assert ring_side(MirrorArray(unit, "D" + "0" * 982 + "D", legs=1)) <= BOX_MAX
    assert ring_side(DiffPair(unit, "D" + "AB" * 491 + "D")) <= BOX_MAX
    refused(lambda: MirrorArray(unit, "D" + "0" * 983 + "D", legs=1), "pattern = 'D000",
            "985 columns at a 2.03 um pitch", NO_RING, "fewer columns or a shorter unit")
    refused(lambda: DiffPair(unit, "D" + "AB" * 491 + "DD"), "pattern = 'DABAB",
            "985 columns at a 2.03 um pitch", NO_RING)


# Each strip between rows adds 30 nm, which takes 178 rows that fit bare past the ring.
def test_rows_whose_tap_strips_pass_the_ring_are_refused():
    assert ring_side(MirrorArray(Device("n", 10, 5), ["D 0 D"] * 177, legs=1)) <= BOX_MAX
    refused(lambda: MirrorArray(Device("n", 10, 5), ["D 0 D"] * 178, legs=1),
            "pattern = 'D0D / D0D", "178 rows of w = 10 um and 88 tap strips", NO_RING)


def test_resistors_up_to_the_ring_are_taken_and_one_more_refused():
    assert ring_side(ResArray(5.73, 10, "D" + "A" * 311 + "D")) <= BOX_MAX
    refused(lambda: ResArray(5.73, 10, "D" + "A" * 312 + "D"), "pattern = 'DAAA",
            "holds 314 units of w = 5.73 um, l = 10 um", NO_RING, "fewer units")


# ---- net name length -------------------------------------------------------------------------
LONGEST_NET = "over the 64 that a net name may have"


def test_net_max_is_the_stated_bound():
    assert NET_MAX == 64


def test_net_names_up_to_64_characters_are_taken():
    name = "V" * 64
    array = ResArray(0.35, 10, "D AAAA D", series=2, rail=name)
    assert array.rail == name and GuardRing.around(array, "p", net=name).net == name
    assert GuardRing("p", (0, 0, 2000, 2000), net=name).net == name
    assert GuardRing.around(Device("n", 5, 1).cell(), "p", net=name).net == name


@pytest.mark.parametrize("length", [65, 5000])
def test_net_names_over_64_characters_are_refused(length):
    name = "V" * length
    said = f"is {length} characters long, {LONGEST_NET}"
    calls = [("rail", lambda: ResArray(0.35, 10, "D AAAA D", series=2, rail=name)),
             ("net", lambda: GuardRing("p", (0, 0, 2000, 2000), net=name)),
             ("net", lambda: GuardRing.around(Device("n", 5, 1).cell(), "p", net=name))]
    for parameter, call in calls:
        message = refused(call, f"{parameter} = 'VVV", said)
        assert len(message) < 200, message


# ---- resistor length -------------------------------------------------------------------------
LONGEST = "over 500 um, the longest body a ResArray draws"


@pytest.mark.parametrize("l", [500, 500.0])
def test_resistor_up_to_500_um_is_taken(l):
    assert ResArray(0.35, l, "D A D").l == 500_000


@pytest.mark.parametrize("l,named", [(500.005, "l = 500.005 um"), (1e5, "l = 100000.0 um")])
def test_resistor_over_500_um_is_refused(l, named):
    refused(lambda: ResArray(0.35, l, "D A D"), named, LONGEST, "set no lmax")


# ---- ring box --------------------------------------------------------------------------------
LARGEST = "over the largest side of 2000 um that a ring takes"


@pytest.mark.parametrize("box", [(0, 0, 2_000_000, 2000), (0, 0, 2000, 2_000_000),
                                 (-1_000_000, -1_000_000, 1_000_000, 1_000_000)])
def test_ring_box_up_to_2000_um_is_taken(box):
    assert GuardRing("p", box).box == box


@pytest.mark.parametrize("box", [(0, 0, 2_000_005, 2000), (0, 0, 2000, 2_000_005),
                                 (0, 0, 100_000_000, 100_000_000)])
def test_ring_box_over_2000_um_is_refused(box):
    x0, y0, x1, y1 = box
    refused(lambda: GuardRing("p", box), f"box = {box} is {x1 - x0} x {y1 - y0} nm inside", LARGEST)


def test_ring_around_a_cell_over_2000_um_is_refused():
    cell = Cell("long")
    cell.box("poly", 0, 0, 2_000_000, 500)
    refused(lambda: GuardRing.around(cell, "p"), "box = (-55, -55, 2000055, ", LARGEST)


# The outer edge lies the ring's width beyond the box, and an n ring's nwell 0.33 um further.
EDGE = {"p": 2147483355, "n": 2147483025}


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_up_to_the_gds_limit_is_taken(kind):
    edge = EDGE[kind]
    for box in [(edge - 2000, 0, edge, 2000), (0, edge - 2000, 2000, edge),
                (-edge, 0, 2000 - edge, 2000), (0, -edge, 2000, 2000 - edge)]:
        ring = GuardRing(kind, box)
        drawn = [v for r in ring.cell().flat() for v in (r.x0, r.y0, r.x1, r.y1)]
        assert max(map(abs, drawn)) <= GDS_LIMIT
        assert ring.tcl()


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_past_the_gds_limit_is_refused_by_its_box(kind):
    edge = EDGE[kind] + 5
    for what, box in [("x1", (edge - 2000, 0, edge, 2000)), ("y1", (0, edge - 2000, 2000, edge)),
                      ("x0", (-edge, 0, 2000 - edge, 2000)), ("y0", (0, -edge, 2000, 2000 - edge))]:
        value = box[("x0", "y0", "x1", "y1").index(what)]
        refused(lambda: GuardRing(kind, box), f"box {what} = {value} nm puts the ring's outer",
                "a GDS coordinate can hold")
    refused(lambda: GuardRing(kind, (2147481645, 0, 2147483645, 2000)), "box x1 = 2147483645 nm")


@pytest.mark.parametrize("kind", ["n", "p"])
def test_widest_device_the_kit_bins_has_its_ring(kind):
    stack = StackedPair(kind, 1010, 0.5, 0.5)
    x0, y0, x1, y1 = GuardRing.around(stack, "p" if kind == "n" else "n").box
    assert y1 - y0 > 1_010_000


# ---- ring width ------------------------------------------------------------------------------
WIDEST = "over 2 um: the ring's one licon row runs down the middle of its tap"


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_up_to_2_um_wide_is_taken(kind):
    ring = GuardRing(kind, (0, 0, 5000, 5000), width=2)
    x0, y0, x1, y1 = ring.box
    assert ring.outer == (x0 - 2000, y0 - 2000, x1 + 2000, y1 + 2000)


@pytest.mark.parametrize("width,named", [(2.005, "width = 2.005 um"), (1e5, "width = 100000.0 um")])
def test_ring_over_2_um_wide_is_refused(width, named):
    refused(lambda: GuardRing("p", (0, 0, 5000, 5000), width=width), named, WIDEST)
    refused(lambda: GuardRing.around(Device("n", 5, 1), "p", width=width), named, WIDEST)


# ---- ring contact pitch ----------------------------------------------------------------------
PITCH = "over 1.66 um: at a corner the ring could run over 2 um without licon"


def test_contact_gap_is_the_ring_checks_own():
    assert guard_ring.CONTACT_GAP == round(ring_check.RING_CONTACT_GAP_UM * 1000)
    assert GuardRing.most_pitch() == 1660


@pytest.mark.parametrize("width", [0.29, 2])
def test_ring_up_to_a_1p66_um_pitch_is_taken(width):
    assert GuardRing("p", (0, 0, 5000, 5000), width=width, pitch=1.66).pitch == 1660


@pytest.mark.parametrize("pitch,named", [(1.665, "pitch = 1.665 um"), (1e5, "pitch = 100000.0 um")])
def test_ring_over_a_1p66_um_pitch_is_refused(pitch, named):
    refused(lambda: GuardRing("p", (0, 0, 5000, 5000), pitch=pitch), named, PITCH,
            "nipstack.checks.guard_rings", "LU.2 and LU.3")
    refused(lambda: GuardRing.around(Device("n", 5, 1), "p", pitch=pitch), named, PITCH)


def longest_bare(ring):
    """Longest stretch of the ring's centre line without licon, by the ring check."""
    outer, inner = kdb.Box(*ring.outer), kdb.Box(*ring.box)
    polygon = kdb.Polygon(outer)
    polygon.insert_hole(inner)
    licon = kdb.Region()
    for r in ring.cell().rects:
        if r.layer == TAP[ring.kind][1]:
            licon.insert(kdb.Box(r.x0, r.y0, r.x1, r.y1))
    bare, longest, _ = ring_check.contact_check(polygon, kdb.Polygon(inner), licon)
    assert bare is None
    return longest


def worst_ring(width, pitch):
    """The box whose horizontal and vertical licon rows both end farthest from its top-right
    corner, over one whole pitch of each side."""
    def tail(box, vertical):
        ring = GuardRing("p", box, width=width, pitch=pitch / 1000)
        _, y0, x1, y1 = ring.outer
        bottom, top = y0 + ring.li_inset, y1 - ring.width + ring.li_inset
        cuts = [r for r in ring.cell().rects if r.layer == TAP["p"][1]]
        if vertical:
            return y1 - max(r.y1 for r in cuts
                            if r.x0 == x1 - ring.width + ring.li_inset and bottom < r.y0 < top)
        return x1 - max(r.x1 for r in cuts if r.y0 == bottom)

    base = 5000
    across = max(range(0, pitch, 5), key=lambda a: tail((0, 0, base + a, base), False))
    up = max(range(0, pitch, 5), key=lambda b: tail((0, 0, base, base + b), True))
    return GuardRing("p", (0, 0, base + across, base + up), width=width, pitch=pitch / 1000)


@pytest.mark.parametrize("width", [0.29, 0.5, 2])
def test_longest_pitch_passes_the_ring_check_at_its_worst_box(width):
    assert longest_bare(worst_ring(width, 1660)) <= guard_ring.CONTACT_GAP


def test_a_pitch_20_nm_past_the_bound_fails_the_ring_check(monkeypatch):
    monkeypatch.setattr(guard_ring, "CONTACT_GAP", 10_000)
    assert longest_bare(worst_ring(0.29, 1680)) > 2000
