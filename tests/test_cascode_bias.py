# ----------------------------------------------------------------------------------------------
# test_cascode_bias.py  the block's circuit, pattern and channel router
# ----------------------------------------------------------------------------------------------
import importlib.util
import sys
from fractions import Fraction
from pathlib import Path

import pytest

from nipstack.route import (JOG_PITCH, M2_WIRE, M3_PITCH, M3_WIRE, TRACK_PITCH, VIA2_PAD, Pin, Riser,
                            channel, order_tracks, staircase)
from nipstack.tcl import Cell

ROOT = Path(__file__).resolve().parents[1]


def load():
    spec = importlib.util.spec_from_file_location("cascode_bias_design",
                                                  ROOT / "blocks" / "cascode_bias" / "design.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


design = load()


# ---- circuit ---------------------------------------------------------------------------------
def test_ports_in_the_plans_order():
    text = design.circuit().spice()
    assert ".subckt cascode_bias VDD VSS OUT0 OUT1 OUT2 OUT3\n" in text


def test_every_device_is_a_kit_device():
    text = design.circuit().spice()
    devices = [word for line in text.splitlines() if line.startswith(("XM", "XR", "XDUMMY"))
               for word in line.split() if word.startswith("sky130_")]
    assert devices
    assert set(devices) <= {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5",
                            "sky130_fd_pr__res_xhigh_po_0p35"}


def test_no_multiplier_on_own_subcircuits():
    assert " m=" not in design.circuit().spice()


def test_mn2_is_k_cascoded_copies_of_mn1():
    parts = {p.name: p for p in design.circuit().parts}
    mn1 = parts["Xmn1"].primitive
    mn2 = [p for name, p in parts.items() if name.startswith("Xmn2_")]
    assert len(mn2) == design.K
    for p in mn2:
        assert (p.primitive.kind, p.primitive.w, p.primitive.l) == (mn1.kind, mn1.w, mn1.l)
        assert dict(zip(p.primitive.ports, p.nets))["G2"] == "vcas"


def test_every_pmos_copy_is_cascoded_from_vbpc():
    parts = {p.name: p for p in design.circuit().parts}
    pmos = parts["Xpmos"]
    nets = dict(zip(pmos.primitive.ports, pmos.nets))
    assert nets["G2"] == "vbpc" and nets["G1"] == nets["REF"] == "vbp"


def test_named_inner_nets():
    nets = {n for p in design.circuit().parts for n in p.nets}
    assert {"vbn", "vcas", "vbp", "vst", "vbpc"} <= nets


@pytest.mark.parametrize("legs, leg_ua", [(0, 10.0), (11, 10.0), (True, 10.0), (4, 7.5),
                                          (4, 2.5), (4, 12.5), (4, float("nan"))])
def test_refuses_bad_legs_and_currents(legs, leg_ua):
    with pytest.raises(ValueError):
        design.circuit(legs, leg_ua)


def test_connection_checked_against_ports():
    c = design.Circuit(1, 5.0)
    dev = design.Device("n", 1, 1)
    with pytest.raises(ValueError, match="not connected"):
        c.add("Xa", dev, D="a", G="b", S="c")
    with pytest.raises(ValueError, match="not ports"):
        c.add("Xb", dev, D="a", G="b", S="c", B="d", X="e")


# ---- pattern ---------------------------------------------------------------------------------
@pytest.mark.parametrize("legs, units", [(4, 4), (3, 2), (2, 6)])
def test_leg_pattern_is_common_centroid(legs, units):
    rows = ["".join(r.split()) for r in design.leg_pattern(legs, units)]
    centre = (Fraction(len(rows) - 1, 2), Fraction(len(rows[0]) - 1, 2))
    for leg in map(str, range(legs)):
        places = [(r, c) for r, row in enumerate(rows) for c, ch in enumerate(row) if ch == leg]
        assert len(places) == units
        assert (Fraction(sum(p[0] for p in places), units),
                Fraction(sum(p[1] for p in places), units)) == centre
    assert sum(row.count("R") for row in rows) == 1


def test_leg_pattern_refuses_odd_units():
    with pytest.raises(ValueError, match="even"):
        design.leg_pattern(4, 3)


# ---- router ----------------------------------------------------------------------------------
def test_channel_refuses_risers_just_too_close():
    risers = [Riser("a", 0, 0), Riser("b", M3_PITCH - 5, 0)]
    with pytest.raises(ValueError, match="closer"):
        channel(Cell("t"), risers, ["a", "b"], 5000)
    channel(Cell("t"), [Riser("a", 0, 0), Riser("b", M3_PITCH, 0)], ["a", "b"], 5000)


def test_channel_refuses_a_riser_inside_the_channel():
    with pytest.raises(ValueError, match="inside the channel"):
        channel(Cell("t"), [Riser("a", 0, 0), Riser("b", 2000, 5000 + TRACK_PITCH)], ["a", "b"],
                5000)
    channel(Cell("t"), [Riser("a", 0, 0), Riser("b", 2000, 5005 + TRACK_PITCH)], ["a", "b"], 5000)


def test_channel_brings_a_riser_from_above_down_to_its_track():
    cell = Cell("t")
    channel(cell, [Riser("a", 0, 9000)], ["a"], 5000)
    m3 = [r for r in cell.shapes("metal3") if r.y1 - r.y0 > 1000]
    assert [(r.y0, r.y1) for r in m3] == [(5000, 9000 + M3_WIRE // 2)]


def test_channel_lets_close_risers_cross_only_below_the_upper_track():
    below, above = Riser("a", 0, 0), Riser("b", M3_PITCH - 5, 9000)
    channel(Cell("t"), [below, above], ["a", "b"], 5000)
    with pytest.raises(ValueError, match="overlap"):
        channel(Cell("t"), [below, above], ["b", "a"], 5000)
    channel(Cell("t"), [below, Riser("b", M3_PITCH, 9000)], ["b", "a"], 5000)


def test_channel_runs_supplies_to_the_left_edge():
    tracks = channel(Cell("t"), [Riser("a", 5000, 0)], ["a"], 5000, left_edge={"a": -300})
    assert tracks["a"][0] == -300


def test_order_tracks_keeps_the_preferred_order_where_nothing_is_close():
    risers = [Riser("a", 0, 0), Riser("b", M3_PITCH, 9000)]
    assert order_tracks(risers, 5000, ["b", "a"]) == ["b", "a"]


def test_order_tracks_lifts_the_upper_net_of_a_close_pair():
    risers = [Riser("a", 0, 0), Riser("b", M3_PITCH - 5, 9000)]
    assert order_tracks(risers, 5000, ["b", "a", "c"]) == ["a", "b", "c"]
    risers = [Riser("b", 0, 0), Riser("a", M3_PITCH - 5, 9000)]
    assert order_tracks(risers, 5000, ["b", "a", "c"]) == ["b", "a", "c"]


def test_order_tracks_refuses_a_cycle_and_one_net_from_both_sides():
    risers = [Riser("a", 0, 0), Riser("b", 100, 9000), Riser("b", 5000, 0), Riser("a", 5100, 9000)]
    with pytest.raises(ValueError, match="cycle"):
        order_tracks(risers, 5000, ["a", "b"])
    with pytest.raises(ValueError, match="both sides"):
        order_tracks([Riser("a", 0, 0), Riser("a", 100, 9000)], 5000, ["a"])
    with pytest.raises(ValueError, match="no track"):
        order_tracks([Riser("a", 0, 0), Riser("z", 100, 9000)], 5000, ["a"])


def test_channel_refuses_a_net_without_track_or_riser():
    with pytest.raises(ValueError, match="no track"):
        channel(Cell("t"), [Riser("a", 0, 0), Riser("b", 1000, 0)], ["a"], 5000)
    with pytest.raises(ValueError, match="no riser"):
        channel(Cell("t"), [Riser("a", 0, 0)], ["a", "b"], 5000)


def test_channel_runs_an_output_to_the_edge():
    tracks = channel(Cell("t"), [Riser("a", 0, 0)], ["a"], 5000, right_edge={"a": 9000})
    assert tracks["a"][2] == 9000


def test_staircase_jogs_fall_from_left_to_right():
    pins = [Pin("b", 400, 0), Pin("a", 0, 0), Pin("c", 800, 0)]
    risers = staircase(Cell("t"), pins, 2000, 1500)
    assert [r.net for r in risers] == ["a", "b", "c"]
    assert [r.y for r in risers] == sorted((r.y for r in risers), reverse=True)
    assert [r.x for r in risers] == [1500, 1500 + M3_PITCH, 1500 + 2 * M3_PITCH]


def test_staircase_runs_an_exit_to_the_edge_with_no_riser():
    pins = [Pin("a", 0, 0), Pin("b", 400, 0)]
    cell = Cell("t")
    risers = staircase(cell, pins, 2000, 1500, exits={"a": 9000})
    assert risers[0] == Riser("a", 9000, 2000 + JOG_PITCH)
    assert len(cell.shapes("via2")) == 1
    assert max(r.x1 for r in cell.shapes("metal2")) == 9000 + M2_WIRE // 2


def test_staircase_refuses_an_exit_short_of_the_risers():
    pins = [Pin("a", 0, 0), Pin("b", 400, 0)]
    last = 1500 + M3_PITCH + VIA2_PAD // 2
    with pytest.raises(ValueError, match="not right of the last riser"):
        staircase(Cell("t"), pins, 2000, 1500, exits={"a": last})
    staircase(Cell("t"), pins, 2000, 1500, exits={"a": last + 5})


def test_staircase_refuses_risers_over_the_pins():
    with pytest.raises(ValueError, match="not right of"):
        staircase(Cell("t"), [Pin("a", 0, 0), Pin("b", 400, 0)], 2000, 400)


# ---- layout ----------------------------------------------------------------------------------
def test_layout_routes_a_narrow_replica(monkeypatch):
    """The fault vcas_copy_width cuts the replica's copy to 0.8 um; its risers must still fit."""
    monkeypatch.setattr(design, "REPLICA", dict(design.REPLICA, w=0.8))
    top = design.layout(design.circuit())
    assert {label.text for label in top.labels} >= {"VDD", "VSS", "OUT0", "vcas"}


def test_leg_gate_area_comes_from_the_hand_engine(monkeypatch):
    """274.7 um^2 asked at 17.15 /V for 1.2 %; four units of 13.2 x 5.3 hold 279.8."""
    design.circuit()
    monkeypatch.setattr(design, "UNIT", dict(design.UNIT, l=5.2))
    with pytest.raises(ValueError, match="under the 274.7 um"):
        design.circuit()
