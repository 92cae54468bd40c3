# ----------------------------------------------------------------------------------------------
# test_lef.py  the block's LEF read by OpenROAD against its GDS
# ----------------------------------------------------------------------------------------------
import re

import pytest

from nipstack import magic
from nipstack.checks import lef as check
from nipstack.tcl import Cell
from tests.conftest import ROOT

LEF = ROOT / "build" / "lef" / "cascode_bias.lef"
GDS = ROOT / "build" / "cascode_bias" / "cascode_bias.gds"
SPICE = ROOT / "build" / "cascode_bias" / "cascode_bias.spice"
PORTS = ["VDD", "VSS", "OUT0", "OUT1", "OUT2", "OUT3"]
INNER = ["vbn", "vcas", "vbp", "vbr", "vr", "vst", "vbpc"]
KINDS = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}


@pytest.fixture(scope="module")
def built():
    for path in (LEF, GDS, SPICE):
        assert path.is_file(), f"{path} is missing: `make` builds it"
    return LEF.read_text()


def edited(tmp_path, text):
    path = tmp_path / "cascode_bias.lef"
    path.write_text(text)
    return path


def faults(tmp_path, text):
    """The check's faults of an edited copy of the LEF, in one line."""
    return " | ".join(check.faults(edited(tmp_path, text), GDS, SPICE))


def pin_block(text, name):
    match = re.search(rf"^  PIN {name}\n.*?^  END {name}\n", text, re.M | re.S)
    assert match, f"no PIN {name} in the LEF"
    return match[0]


# ---- the block's LEF -------------------------------------------------------------------------
def test_tech_lef_is_in_the_kit():
    assert check.tech_lef().is_file()


def test_block_lef_agrees_with_its_gds(built):
    assert check.faults(LEF, GDS, SPICE) == []


def test_box_is_the_gds_box(built):
    cell, box, _, _ = check.read_gds(GDS)
    macro = check.read_macro(LEF, cell)
    assert macro.kind == "BLOCK"
    assert all(abs(a - b) <= check.TOLERANCE_NM for a, b in zip(macro.box, box)), (macro.box, box)


def test_pins_are_the_ports_on_their_label_metal(built):
    cell, _, ports, _ = check.read_gds(GDS)
    macro = check.read_macro(LEF, cell)
    assert [pin.name for pin in macro.pins] == PORTS
    assert [port.name for port in sorted(ports, key=lambda p: PORTS.index(p.name))] == PORTS
    pins = {pin.name: pin for pin in macro.pins}
    for port in ports:
        pin = pins[port.name]
        assert port.layer == "met2"
        assert any(layer == "met2" and check.covers(shape, port.box)
                   for layer, *shape in pin.shapes), port.name
        assert (pin.direction, pin.use) == KINDS.get(port.name, ("OUTPUT", "SIGNAL"))


def test_inner_labels_are_no_pins(built):
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(str(GDS))
    labels = layout.top_cell().each_shape(layout.layer(69, check.LABEL))
    texts = {shape.text.string for shape in labels if shape.is_text()}
    assert set(INNER) <= texts
    assert not set(INNER) & {pin.name for pin in check.read_macro(LEF, "cascode_bias").pins}


# ---- a LEF that must fail --------------------------------------------------------------------
def test_missing_lef_fails(built, tmp_path):
    with pytest.raises(check.LefError, match="no LEF"):
        check.faults(tmp_path / "cascode_bias.lef", GDS, SPICE)


def test_cut_lef_fails(built, tmp_path):
    with pytest.raises(check.LefError, match="OpenROAD could not read"):
        check.faults(edited(tmp_path, built[:len(built) // 2]), GDS, SPICE)


def test_garbled_lef_fails(built, tmp_path):
    text = built.replace("SIZE", "SIZ E", 1)
    with pytest.raises(check.LefError, match="OpenROAD could not read"):
        check.faults(edited(tmp_path, text), GDS, SPICE)


def test_lef_of_another_cell_fails(built, tmp_path):
    text = re.sub(r"(MACRO|END) cascode_bias", r"\1 other", built)
    with pytest.raises(check.LefError, match="0 macros named cascode_bias"):
        check.faults(edited(tmp_path, text), GDS, SPICE)


def test_short_size_fails(built, tmp_path):
    width, height = re.search(r"SIZE (\S+) BY (\S+) ;", built).groups()
    text = built.replace(f"SIZE {width} BY", f"SIZE {float(width) - 0.01:.3f} BY")
    assert "ORIGIN and SIZE" in faults(tmp_path, text)


def test_magic_box_without_hvi_fails(built, tmp_path):
    text = re.sub(r"ORIGIN \S+ \S+ ;", "ORIGIN 0.000 0.000 ;", built)
    assert "ORIGIN and SIZE" in faults(tmp_path, text)


def test_class_core_fails(built, tmp_path):
    text = built.replace("CLASS BLOCK", "CLASS CORE")
    assert "CLASS CORE, not BLOCK" in faults(tmp_path, text)


def test_swapped_pin_order_fails(built, tmp_path):
    vdd, vss = pin_block(built, "VDD"), pin_block(built, "VSS")
    text = built.replace(vdd + vss, vss + vdd)
    assert "the .subckt line has" in faults(tmp_path, text)


def test_missing_pin_fails(built, tmp_path):
    text = built.replace(pin_block(built, "OUT3"), "")
    assert "port OUT3 has no PIN" in faults(tmp_path, text)


def test_inner_label_as_pin_fails(built, tmp_path):
    out3 = pin_block(built, "OUT3")
    text = built.replace(out3, out3 + out3.replace("OUT3", "vbn"))
    assert "PIN vbn is no port of the GDS" in faults(tmp_path, text)


def test_pin_on_another_net_fails(built, tmp_path):
    rect = lambda name: re.search(r"RECT [^;]*;", pin_block(built, name))[0]
    vdd = pin_block(built, "VDD")
    text = built.replace(vdd, vdd.replace(rect("VDD"), rect("VSS")))
    found = faults(tmp_path, text)
    assert "PIN VDD does not cover its label" in found
    assert re.search(r"PIN VDD has met2 at \S+ \S+ \S+ \S+ um off its net", found)


def test_pin_on_another_layer_fails(built, tmp_path):
    vdd = pin_block(built, "VDD")
    text = built.replace(vdd, vdd.replace("LAYER met2", "LAYER met3"))
    assert "PIN VDD does not cover its label" in faults(tmp_path, text)


def test_lost_power_use_fails(built, tmp_path):
    text = built.replace("    USE POWER ;\n", "", 1)
    assert "PIN VDD is INOUT SIGNAL, not INOUT POWER" in faults(tmp_path, text)


# ---- a check that cannot run -----------------------------------------------------------------
def test_missing_tech_lef_fails(built, tmp_path):
    with pytest.raises(check.LefError, match="no technology LEF"):
        check.faults(LEF, GDS, SPICE, tech=tmp_path / "none.tlef")
    with pytest.raises(check.LefError, match="nokit"):
        check.tech_lef("nokit")


def test_no_openroad_fails(built, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(check.LefError, match="not on PATH"):
        check.faults(LEF, GDS, SPICE)


def test_missing_gds_fails(built, tmp_path):
    with pytest.raises(check.LefError, match="no GDS"):
        check.faults(LEF, tmp_path / "cascode_bias.gds", SPICE)


def test_command_line(built, tmp_path, capsys):
    assert check.main([str(LEF), str(GDS), "--spice", str(SPICE)]) == 0
    short = edited(tmp_path, re.sub(r"SIZE \S+", "SIZE 1.000", built))
    assert check.main([str(short), str(GDS)]) == 1
    assert check.main([str(tmp_path / "none.lef"), str(GDS)]) == 2
    assert "FAIL  ORIGIN and SIZE" in capsys.readouterr().out


# ---- the writer on a small cell --------------------------------------------------------------
def test_small_cell_lef_has_its_ports_in_index_order(tmp_path):
    cell = Cell("nip_t_lef")
    cell.box("metal2", 0, 0, 4000, 400)
    cell.box("metal2", 0, 800, 4000, 1200)
    cell.box("metal2", 0, 1600, 4000, 2000)
    cell.label("OUT", "metal2", 3600, 0, 4000, 400, port=1)
    cell.label("VSS", "metal2", 0, 800, 400, 1200, port=0)
    cell.label("inner", "metal2", 0, 1600, 400, 2000)
    made = magic.build(cell, tmp_path, lef=True)
    assert check.faults(made["lef"], made["gds"]) == []
    assert [pin.name for pin in check.read_macro(made["lef"], "nip_t_lef").pins] == ["VSS", "OUT"]


def test_cell_without_ports_gets_no_lef(tmp_path):
    cell = Cell("nip_t_noport")
    cell.box("metal2", 0, 0, 4000, 400)
    with pytest.raises(magic.MagicError, match="no port"):
        magic.build(cell, tmp_path, lef=True)
