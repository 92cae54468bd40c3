# ----------------------------------------------------------------------------------------------
# test_templates.py  SPICE templates render and refuse
# ----------------------------------------------------------------------------------------------
"""Templates render every parameter, and refuse a missing one (StrictUndefined)."""
import jinja2
import pytest

from nipstack.primitives import GuardRing, StackedPair
from nipstack.spice import render

STACK = dict(name="nip_stack_n_w10_l6p5_lc1", device="sky130_fd_pr__nfet_g5v0d10v5", w=10000,
             l=6500, lc=1000, contact_mid=False, ports=["D", "G2", "G1", "S", "B"])
RING = dict(name="nip_ring_p_x", kind="p", net="VSS")


def test_stack_template_renders_every_parameter():
    text = render("stacked_pair.spice.j2", **STACK)
    for piece in (".subckt nip_stack_n_w10_l6p5_lc1 D G2 G1 S B", "w=10 l=6.5", "w=10 l=1",
                  "sky130_fd_pr__nfet_g5v0d10v5", "not contacted", ".ends nip_stack_n_w10_l6p5_lc1"):
        assert piece in text
    assert text == StackedPair("n", 10, 6.5, 1).spice()


def test_ring_template_renders_every_parameter():
    text = render("guard_ring.spice.j2", **RING)
    assert "nip_ring_p_x" in text and "VSS" in text and "substrate" in text
    assert "nwell" in GuardRing("n", (0, 0, 1000, 1000), net="VDD").spice()


@pytest.mark.parametrize("template,params", [("stacked_pair.spice.j2", STACK), ("guard_ring.spice.j2", RING)])
def test_missing_parameter_is_an_error(template, params):
    for missing in params:
        less = {k: v for k, v in params.items() if k != missing}
        with pytest.raises(jinja2.UndefinedError):
            render(template, **less)
