# ----------------------------------------------------------------------------------------------
# test_mirror_array.py  MirrorArray patterns, refusals and both views
# ----------------------------------------------------------------------------------------------
import re
from collections import Counter

import pytest

from nipstack.primitives import Device, MirrorArray, StackedPair

CC = ["D 0123 R 3210 D", "D 3210 D 0123 D"]


def stack(**sizes):
    return StackedPair("n", **{"w": 10, "l": 6.5, "lc": 1, **sizes})


# ---- refusals --------------------------------------------------------------------------------
@pytest.mark.parametrize("pattern,legs,match", [
    (["D 0123 R 3210 D", "D 3210 D 0124 D"], 4, r"legs \[4\] are beyond legs = 4"),
    (["D 012 R 210 D"], 4, r"legs \[3\] have no unit"),
    (["D 0123 Q 3210 D"], 4, r"holds 'Q'"),
    (["D 0123 r 3210 D"], 4, r"holds 'r'"),
    (["D 0123 R 3210 D", "D 3210 D 0123 DD"], 4, r"unequal length \[11, 12\]"),
    (["D 0123 R 3210 D", ""], 4, r"row 1 is empty"),
    (["D 0123 R 3210 D", "   "], 4, r"row 1 is empty"),
    (["0123 R 3210 D"], 4, r"row 0 must start and end with a dummy"),
    (["D 0123 R 3210"], 4, r"row 0 must start and end with a dummy"),
])
def test_bad_pattern_is_refused_naming_it(pattern, legs, match):
    with pytest.raises(ValueError, match=match) as err:
        MirrorArray(stack(), pattern, legs)
    assert "pattern 'D" in str(err.value) or "pattern ''" in str(err.value) or "pattern '0" in str(err.value)


def test_common_centroid_holds_for_the_test_cell_and_fails_one_swap_away():
    MirrorArray(stack(), CC, 4, common_centroid=True)
    # one unit of leg 0 and one of leg 1 swapped in one row: no longer symmetric about the centre
    swapped = ["D 1023 R 3210 D", "D 3210 D 0123 D"]
    with pytest.raises(ValueError, match=r"pattern 'D1023R3210D / D3210D0123D': leg 0 is centred at .* not common-centroid"):
        MirrorArray(stack(), swapped, 4, common_centroid=True)
    # the same pattern is a legal interdigitated array when common centroid is not asked
    MirrorArray(stack(), swapped, 4)


def test_a_leg_off_centre_by_one_row_is_refused():
    with pytest.raises(ValueError, match="leg 0 is centred at row 0.6667, column 2.5"):
        MirrorArray(stack(), ["D 0110 D", "D 0000 D"], 2, common_centroid=True)
    with pytest.raises(ValueError, match="leg 0 is centred at row 0.3333, column 2.5"):
        MirrorArray(stack(), ["D 0000 D", "D 0110 D"], 2, common_centroid=True)
    MirrorArray(stack(), ["D 0110 D", "D 0110 D"], 2, common_centroid=True)


@pytest.mark.parametrize("legs", [0, 11, 2.0, True, "4"])
def test_bad_leg_count_is_refused(legs):
    with pytest.raises(ValueError, match="legs = "):
        MirrorArray(stack(), ["D 01 D"], legs)


def test_other_refusals():
    with pytest.raises(ValueError, match="not a StackedPair or a Device"):
        MirrorArray("stack", CC, 4)
    with pytest.raises(ValueError, match="middle node contacted"):
        MirrorArray(StackedPair("n", 10, 6.5, 1, contact_mid=True), CC, 4)
    with pytest.raises(ValueError, match="common_centroid = 'yes'"):
        MirrorArray(stack(), CC, 4, common_centroid="yes")
    with pytest.raises(ValueError, match="not a string or a list"):
        MirrorArray(stack(), 42, 4)


def test_strip_too_narrow_for_its_tracks_is_refused():
    # six tracks (S, four legs, REF) need 2.32 um of column; w = 2.4 um leaves 2.34 um
    MirrorArray(stack(w=2.4), CC, 4)
    with pytest.raises(ValueError, match=r"w = 2.35 um leaves 2.29 um of column for 6 tracks \(S, OUT0, OUT1, OUT2, OUT3, REF\)"):
        MirrorArray(stack(w=2.35), CC, 4)


# ---- both views ------------------------------------------------------------------------------
def layout_units(array):
    """Unit cells the layout places, by instance name prefix, and which cell each is."""
    return Counter((u.name.rsplit("_", 2)[0], u.cell.name) for u in array.cell().uses)


@pytest.mark.parametrize("unit,pattern,legs,cc", [
    (stack(), CC, 4, True),
    (Device("p", 10, 4), ["D 0123 R 3210 D"], 4, False),
    (Device("n", 5, 1), ["D 0101 D", "D 1010 D"], 2, True),
])
def test_template_lists_the_units_the_layout_places_and_no_dummy(unit, pattern, legs, cc):
    array = MirrorArray(unit, pattern, legs, common_centroid=cc)
    text = array.spice()
    listed = Counter(m.group(1) for m in re.finditer(r"^X(OUT\d|REF)_\d+ ", text, re.M))
    placed = layout_units(array)
    for net in array.drain_nets:
        symbol = "R" if net == "REF" else net[3:]
        count = sum(row.count(symbol) for row in array.rows)
        assert listed[net] == count == placed[(f"x{net.lower()}", unit.name)], net
    dummies = sum(row.count("D") for row in array.rows)
    assert placed[("xdummy", array.dummy.name)] == dummies
    assert "dummy" not in text.split(".subckt " + array.name)[1].lower()
    # every listed unit's devices: the unit's own, one series pair or one device
    assert len(array.devices()) == sum(listed.values()) * len(unit.devices())


def test_dummy_of_a_stack_has_its_middle_node_contacted():
    array = MirrorArray(stack(), CC, 4)
    assert array.dummy.contact_mid and array.dummy.name.endswith("_mc")
    assert not array.unit.contact_mid


def test_ports_and_subcircuit_line():
    array = MirrorArray(stack(), CC, 4)
    assert array.ports == ["OUT0", "OUT1", "OUT2", "OUT3", "REF", "G2", "G1", "S", "B"]
    assert f".subckt {array.name} OUT0 OUT1 OUT2 OUT3 REF G2 G1 S B" in array.spice()
    plain = MirrorArray(Device("p", 10, 4), ["D 0101 D"], 2)
    assert plain.ports == ["OUT0", "OUT1", "G", "S", "B"]
    assert "XOUT1_1 OUT1 G S B nip_fet_p_w10_l4" in plain.spice()


def test_every_coordinate_on_grid():
    from tests.conftest import tcl_boxes
    for array in (MirrorArray(stack(), CC, 4), MirrorArray(Device("p", 10, 4), ["D 0123 R 3210 D"], 4)):
        for box in tcl_boxes(array.tcl()):
            for v in box[1:]:
                nm = round(v * 1000)
                assert abs(v * 1000 - nm) < 1e-6 and nm % 5 == 0, box


def test_template_refuses_a_missing_parameter():
    import jinja2

    from nipstack.spice import render
    params = dict(name="nip_mirror_x", ports=["OUT0", "G", "S", "B"], lines=["XOUT0_0 OUT0 G S B u"],
                  pattern="D0D", unit="u")
    render("mirror_array.spice.j2", **params)
    for missing in params:
        with pytest.raises(jinja2.UndefinedError):
            render("mirror_array.spice.j2", **{k: v for k, v in params.items() if k != missing})
