# ----------------------------------------------------------------------------------------------
# test_res_array.py  ResArray refusals, nets and both views
# ----------------------------------------------------------------------------------------------
import re

import jinja2
import pytest

from nipstack.primitives import ResArray
from nipstack.spice import render
from tests.conftest import tcl_boxes


@pytest.mark.parametrize("w", [0.35, 0.69, 1.41, 2.85, 5.73])
def test_every_kit_width_is_taken(w):
    r = ResArray(w, 10, "D AA D", series=2)
    assert r.model == f"sky130_fd_pr__res_xhigh_po_{w:.2f}".replace(".", "p")


@pytest.mark.parametrize("w", [0.345, 0.355, 0.7, 1.0])
def test_a_width_that_is_not_the_kits_is_refused(w):
    with pytest.raises(ValueError, match=rf"w = {w} um is not one of the kit's res_xhigh_po widths"):
        ResArray(w, 10, "D A D")


def test_length_just_under_the_least_is_refused():
    with pytest.raises(ValueError, match=r"l = 0.495 um is under the least length"):
        ResArray(0.35, 0.495, "D A D")
    ResArray(0.35, 0.5, "D A D")


@pytest.mark.parametrize("pattern,series,match", [
    ("D AAA D", 2, r"resistor A has 3 units, not a whole number of strings of series = 2"),
    ("D AAAABBB D", 4, r"resistor B has 3 units"),
    ("D AA1A D", 1, r"holds '1'"),
    ("D aa D", 1, r"holds 'a'"),
    ("AAAA D", 4, r"must start and end with a dummy"),
    ("D AAAA", 4, r"must start and end with a dummy"),
    ("D D", 1, r"holds no resistor"),
    ("", 1, r"holds no unit"),
    ("   ", 1, r"holds no unit"),
])
def test_pattern_that_does_not_match_the_units_is_refused(pattern, series, match):
    with pytest.raises(ValueError, match=rf"pattern '{re.escape(pattern)}': {match}"):
        ResArray(0.35, 10, pattern, series=series)


@pytest.mark.parametrize("series", [0, -1, 2.0, True, "2"])
def test_bad_series_is_refused(series):
    with pytest.raises(ValueError, match="series = "):
        ResArray(0.35, 10, "D AA D", series=series)


def test_series_string_snakes_and_every_junction_is_a_port():
    r = ResArray(0.35, 10, "D AAAA D", series=4, rail="VSS")
    assert r.ports == ["A_P", "A_N", "A_1", "A_2", "A_3", "VSS"]
    assert [u[1:] for u in r.units()] == [("VSS", "VSS"), ("A_P", "A_1"), ("A_2", "A_1"),
                                          ("A_2", "A_3"), ("A_N", "A_3"), ("VSS", "VSS")]


def test_two_strings_in_parallel_share_their_ends():
    r = ResArray(0.35, 10, "D ABBA ABBA D", series=2)
    ends = {u[0]: u[1:] for u in r.units()}
    assert ends["XRA0"] == ("A_P", "A_0_1") and ends["XRA2"] == ("A_P", "A_1_1")
    assert ends["XRA1"] == ("A_N", "A_0_1") and ends["XRA3"] == ("A_N", "A_1_1")
    assert set(r.ports) >= {"A_P", "A_N", "B_P", "B_N", "A_0_1", "A_1_1", "B_0_1", "B_1_1"}


def test_template_lists_every_unit_the_layout_draws_dummies_too():
    r = ResArray(0.35, 10, "D AAAAAAAA D", series=8, rail="VSS")
    text = r.spice()
    listed = re.findall(r"^X\S+ (\S+) (\S+) VSS sky130_fd_pr__res_xhigh_po_0p35 l=10$", text, re.M)
    bodies = [b for b in tcl_boxes(r.tcl()) if b[0] == "uhrpoly"]
    assert len(listed) == len(bodies) == 10
    assert listed[0] == ("VSS", "VSS") and listed[-1] == ("VSS", "VSS")
    # drawn body 0.16 um short of l, which Magic adds back on extraction
    assert all(round((b[4] - b[2]) * 1000) == 10000 - 160 for b in bodies)
    assert all(round((b[3] - b[1]) * 1000) == 350 for b in bodies)


def test_heads_are_the_kits_xpc_length_and_on_grid():
    r = ResArray(0.69, 4, "D AB D")
    heads = [b for b in tcl_boxes(r.tcl()) if b[0] == "xpc"]
    assert len(heads) == 8 and all(round((b[4] - b[2]) * 1000) == 2160 for b in heads)
    for box in tcl_boxes(r.tcl()):
        for v in box[1:]:
            nm = round(v * 1000)
            assert abs(v * 1000 - nm) < 1e-6 and nm % 5 == 0, box


def test_template_refuses_a_missing_parameter():
    params = dict(name="nip_res_x", ports=["A_P", "A_N", "B"], lines=["XRA0 A_P A_N B m l=1"],
                  pattern="DAD", model="m", series=1)
    render("res_array.spice.j2", **params)
    for missing in params:
        with pytest.raises(jinja2.UndefinedError):
            render("res_array.spice.j2", **{k: v for k, v in params.items() if k != missing})
