# ----------------------------------------------------------------------------------------------
# test_device.py  single-transistor unit, both views
# ----------------------------------------------------------------------------------------------
import math

import jinja2
import pytest

from nipstack.primitives import Device
from nipstack.spice import render
from tests.conftest import tcl_boxes


@pytest.mark.parametrize("kind,fet,diff", [("n", "mvnmos", "mvndiff"), ("p", "mvpmos", "mvpdiff")])
def test_one_gate_on_one_strip(kind, fet, diff):
    d = Device(kind, 10, 4)
    boxes = tcl_boxes(d.tcl())
    gates = [b for b in boxes if b[0] == fet]
    assert len(gates) == 1 and round((gates[0][3] - gates[0][1]) * 1000) == 4000
    assert len([b for b in boxes if b[0] == diff]) == 1
    assert d.ports == ["D", "G", "S", "B"]
    assert f"XM1 D G S B {d.device} w=10 l=4" in d.spice()
    assert [t.net for t in d.terminals()] == ["S", "D", "G"]


def test_refusals_name_the_parameter():
    with pytest.raises(ValueError, match=r"l = 0.495 um is under"):
        Device("n", 10, 0.495)
    with pytest.raises(ValueError, match=r"l = 20.205 um is over 20.2 um"):
        Device("n", 10, 20.205)
    Device("n", 10, 20.2)
    with pytest.raises(ValueError, match=r"w = nan"):
        Device("p", math.nan, 1)
    with pytest.raises(ValueError, match="kind"):
        Device("x", 10, 1)


def test_template_refuses_a_missing_parameter():
    params = dict(name="nip_fet_n_w10_l4", device="sky130_fd_pr__nfet_g5v0d10v5", w=10000, l=4000,
                  ports=["D", "G", "S", "B"])
    assert render("device.spice.j2", **params) == Device("n", 10, 4).spice()
    for missing in params:
        with pytest.raises(jinja2.UndefinedError):
            render("device.spice.j2", **{k: v for k, v in params.items() if k != missing})
