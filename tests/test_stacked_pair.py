# ----------------------------------------------------------------------------------------------
# test_stacked_pair.py  StackedPair views and refused parameters
# ----------------------------------------------------------------------------------------------
import re

import pytest

from nipstack import kit
from nipstack.primitives import StackedPair
from nipstack.rules import rule, um_text
from tests.conftest import tcl_boxes


def boxes(sp, layer):
    return [b for b in tcl_boxes(sp.tcl()) if b[0] == layer]


@pytest.mark.parametrize("kind,diff,fet,dc", [("n", "mvndiff", "mvnmos", "mvndiffc"),
                                             ("p", "mvpdiff", "mvpmos", "mvpdiffc")])
def test_one_strip_two_gates_of_the_given_lengths(kind, diff, fet, dc):
    sp = StackedPair(kind, w=10, l=6.5, lc=1)
    assert len(boxes(sp, diff)) == 1
    fets = sorted(boxes(sp, fet), key=lambda b: b[1])
    assert len(fets) == 2
    (_, a0, ay0, a1, ay1), (_, b0, by0, b1, by1) = fets
    assert round((a1 - a0) * 1000) == 6500 and round((b1 - b0) * 1000) == 1000  # l, lc
    assert round((ay1 - ay0) * 1000) == 10000 and round((by1 - by0) * 1000) == 10000  # w

    # one diffusion under both gates
    (_, d0, dy0, d1, dy1), = boxes(sp, diff)
    assert d0 < a0 < a1 < b0 < b1 < d1 and dy0 == ay0 and dy1 == ay1

    # uncontacted middle node
    contacts = boxes(sp, dc)
    assert len(contacts) == 2
    assert not [c for c in contacts if c[1] < b0 and c[3] > a1]
    assert round((b0 - a1) * 1000) == max(rule("poly.2"), rule("poly.7"))


def test_contacted_middle_node_has_its_contact_and_port():
    sp = StackedPair("n", w=10, l=6.5, lc=1, contact_mid=True)
    fets = sorted(boxes(sp, "mvnmos"), key=lambda b: b[1])
    a1, b0 = fets[0][3], fets[1][1]
    mids = [c for c in boxes(sp, "mvndiffc") if c[1] > a1 and c[3] < b0]
    assert len(mids) == 1
    assert round((mids[0][1] - a1) * 1000) == rule("licon.11")
    assert sp.ports == ["D", "G2", "M", "G1", "S", "B"]
    assert sp.name.endswith("_mc")


def test_every_coordinate_on_grid():
    for sp in (StackedPair("n", 10, 6.5, 1), StackedPair("p", 0.42, 0.5, 0.5, True),
               StackedPair("n", 5.005, 2.715, 0.855)):
        for b in tcl_boxes(sp.tcl()):
            for v in b[1:]:
                nm = round(v * 1000)
                assert abs(v * 1000 - nm) < 1e-6 and nm % 5 == 0, (sp.name, b)


def test_spice_lists_the_devices_drawn():
    sp = StackedPair("p", w=10, l=6.5, lc=1)
    text = sp.spice()
    assert ".subckt nip_stack_p_w10_l6p5_lc1 D G2 G1 S B" in text
    assert "XM1 M G1 S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=6.5" in text
    assert "XM2 D G2 M B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1" in text
    assert len(boxes(sp, "mvpmos")) == len(sp.devices()) == 2


@pytest.mark.parametrize("param", ["l", "lc"])
def test_gate_length_just_under_the_least_is_refused(param):
    sizes = {"w": 10, "l": 6.5, "lc": 1}
    sizes[param] = 0.495
    with pytest.raises(ValueError, match=rf"{param} = 0.495 um is under .* \(poly.1b_hv\)"):
        StackedPair("n", **sizes)
    sizes[param] = 0.5
    StackedPair("n", **sizes).tcl()


def test_width_just_under_the_least_is_refused():
    with pytest.raises(ValueError, match=r"w = 0.415 um .*diff/tap.2"):
        StackedPair("n", w=0.415, l=1, lc=1)
    StackedPair("n", w=0.42, l=1, lc=1).tcl()


@pytest.mark.parametrize("param", ["w", "l", "lc"])
def test_off_grid_size_is_refused(param):
    sizes = {"w": 10, "l": 6.5, "lc": 1}
    sizes[param] += 0.002
    with pytest.raises(ValueError, match=rf"{param} = .* off the 5 nm grid"):
        StackedPair("p", **sizes)


@pytest.mark.parametrize("kind", ["q", "N", "", None])
def test_unknown_kind_is_refused(kind):
    with pytest.raises(ValueError, match="kind"):
        StackedPair(kind, 10, 6.5, 1)


@pytest.mark.parametrize("bad", ["10", None, True])
def test_non_number_size_is_refused(bad):
    with pytest.raises(ValueError, match="w = .* not a number"):
        StackedPair("n", bad, 6.5, 1)


@pytest.mark.parametrize("w", [0.42, 0.425, 0.6, 10])
def test_every_metal1_terminal_meets_the_least_area(w):
    # At w = 0.42 um a 0.23 um wide column over the diffusion is 0.36 um long (0.0828 um^2),
    # so it must grow to the 0.083 um^2 of m1.6.
    sp = StackedPair("n", w=w, l=0.5, lc=0.5, contact_mid=True)
    for t in sp.terminals():
        assert (t.x1 - t.x0) * (t.y1 - t.y0) >= rule("m1.6"), t


# ----------------------------------------------------------------------------------------------
# refused parameters
# ----------------------------------------------------------------------------------------------
@pytest.mark.parametrize("param", ["w", "l", "lc"])
@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf")])
def test_size_that_is_not_finite_is_refused(param, value):
    sizes = {"w": 10, "l": 6.5, "lc": 1}
    sizes[param] = value
    with pytest.raises(ValueError, match=rf"^{param} = {value!r} is not a finite size in um$"):
        StackedPair("n", **sizes)


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("param", ["l", "lc"])
def test_gate_length_just_over_the_longest_bin_is_refused(kind, param):
    bins = kit.bins(StackedPair(kind, 10, 6.5, 1).device)
    over = int(bins.lmax) + 5
    sizes = {"w": 10, "l": 6.5, "lc": 1}
    sizes[param] = over / 1000
    message = (f"{param} = {um_text(over)} um is over {bins.lmax_um} um, the longest length "
               f"the kit's models bin for {bins.device} ({bins.source})")
    with pytest.raises(ValueError, match=f"^{re.escape(message)}$"):
        StackedPair(kind, **sizes)
    sizes[param] = int(bins.lmax) / 1000
    StackedPair(kind, **sizes).tcl()


@pytest.mark.parametrize("kind", ["n", "p"])
def test_width_just_over_the_widest_bin_is_refused(kind):
    bins = kit.bins(StackedPair(kind, 10, 6.5, 1).device)
    over = int(bins.wmax) + 5
    message = (f"w = {um_text(over)} um is over {bins.wmax_um} um, the largest width "
               f"the kit's models bin for {bins.device} ({bins.source})")
    with pytest.raises(ValueError, match=f"^{re.escape(message)}$"):
        StackedPair(kind, w=over / 1000, l=6.5, lc=1)
    StackedPair(kind, w=int(bins.wmax) / 1000, l=6.5, lc=1).tcl()


def test_far_too_large_sizes_are_refused():
    with pytest.raises(ValueError, match=r"^w = 1000000 um is over 1010 um, the largest width"):
        StackedPair("n", w=1e6, l=6.5, lc=1)
    with pytest.raises(ValueError, match=r"^l = 10000 um is over 20.2 um, the longest length"):
        StackedPair("n", w=10, l=1e4, lc=1)


@pytest.mark.parametrize("value", ["no", "yes", "", "False", 0, 1, None, 1.0])
def test_contact_mid_that_is_not_a_bool_is_refused(value):
    with pytest.raises(ValueError, match=rf"^contact_mid = {re.escape(repr(value))} is not a bool"):
        StackedPair("n", 10, 6.5, 1, contact_mid=value)
