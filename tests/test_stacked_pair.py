"""StackedPair: both views from one parameter object; the layout draws what the parameters say."""
import pytest

from nipstack.primitives import StackedPair
from nipstack.rules import rule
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
    # one strip: both gates lie on the one diffusion
    (_, d0, dy0, d1, dy1), = boxes(sp, diff)
    assert d0 < a0 < a1 < b0 < b1 < d1 and dy0 == ay0 and dy1 == ay1
    # the shared node is not contacted: no diffusion contact between the two gates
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
    # at w = 0.42 um a 0.23 um wide column over the diffusion is 0.36 um long, 0.0828 um^2:
    # it must grow to the 0.083 um^2 of m1.6
    sp = StackedPair("n", w=w, l=0.5, lc=0.5, contact_mid=True)
    for t in sp.terminals():
        assert (t.x1 - t.x0) * (t.y1 - t.y0) >= rule("m1.6"), t
