# ----------------------------------------------------------------------------------------------
# test_tcl.py  Magic Tcl writer on the grid
# ----------------------------------------------------------------------------------------------
"""nipstack.tcl: the Magic Tcl writer keeps every coordinate on the 5 nm grid."""
import pytest

from nipstack.tcl import Cell
from tests.conftest import tcl_boxes


def test_box_on_grid_is_written_in_um():
    c = Cell("t")
    c.box("metal1", 0, 5, 290, 1000)
    assert "box 0.000um 0.005um 0.290um 1.000um\npaint metal1" in c.tcl()


@pytest.mark.parametrize("coord", [3, 1002, 998])
def test_off_grid_coordinate_is_refused_and_named(coord):
    c = Cell("t")
    with pytest.raises(ValueError, match=f"{coord} nm is off the 5 nm grid"):
        c.box("metal1", 0, 0, 1000, coord)


def test_float_coordinate_is_refused():
    with pytest.raises(ValueError, match="not an integer"):
        Cell("t").box("metal1", 0, 0, 10.0, 10)


def test_unknown_layer_and_empty_box_are_refused():
    c = Cell("t")
    with pytest.raises(ValueError, match="notalayer"):
        c.box("notalayer", 0, 0, 10, 10)
    with pytest.raises(ValueError, match="empty box"):
        c.box("metal1", 0, 0, 0, 10)


def test_path_is_manhattan_with_square_ends():
    c = Cell("t")
    rs = c.path("metal1", 140, [(0, 0), (1000, 0), (1000, 500)])
    assert [(r.x0, r.y0, r.x1, r.y1) for r in rs] == [(-70, -70, 1070, 70), (930, -70, 1070, 570)]
    with pytest.raises(ValueError, match="not Manhattan"):
        c.path("metal1", 140, [(0, 0), (10, 10)])
    with pytest.raises(ValueError, match="multiple of 10"):
        c.path("metal1", 145, [(0, 0), (10, 0)])


def test_children_written_first_and_once():
    child = Cell("child")
    child.box("metal1", 0, 0, 200, 200)
    top = Cell("top")
    top.use(child, 0, 0)
    top.use(child, 1000, 0, orient="FN")
    tcl = top.tcl()
    assert tcl.count("load child -silent") == 1
    assert tcl.index("load child") < tcl.index("load top")
    assert "getcell child h child 0 0 parent 1.000um 0.000um" in tcl
    assert top.bbox() == (0, 0, 1000, 200)


def test_ports_are_made_in_order():
    c = Cell("t")
    c.box("metal1", 0, 0, 300, 300)
    c.label("B", "metal1", 0, 0, 100, 100, port=1)
    c.label("A", "metal1", 200, 200, 300, 300, port=0)
    tcl = c.tcl()
    assert tcl.index("findlabel A\nport make 0") < tcl.index("findlabel B\nport make 1")


def test_parse_helper_reads_all_boxes():
    c = Cell("t")
    c.box("metal1", 0, 0, 300, 300)
    c.box("locali", 5, 5, 295, 295)
    assert tcl_boxes(c.tcl()) == [("metal1", 0.0, 0.0, 0.3, 0.3), ("locali", 0.005, 0.005, 0.295, 0.295)]
