# ----------------------------------------------------------------------------------------------
# test_symbol.py  the block's xschem symbol against its netlist
# ----------------------------------------------------------------------------------------------
import importlib.util
import shutil
import subprocess

import pytest

from nipstack.checks import symbol
from tests.conftest import ROOT

CELL      = "cascode_bias"
SYMBOL    = ROOT / "blocks" / "cascode_bias" / "cascode_bias.sym"
SCHEMATIC = ROOT / "tests" / "cases" / "cascode_bias_symbol" / "tb_symbol.sch"
NETLIST   = ROOT / "build" / "cascode_bias" / "cascode_bias.spice"
SWAP      = ROOT / "tests" / "faults" / "symbol_swapped_pins.patch"
PORTS     = ["VDD", "VSS", "OUT0", "OUT1", "OUT2", "OUT3"]

spec = importlib.util.spec_from_file_location(
    "symbol_check", ROOT / "blocks" / "cascode_bias" / "symbol_check.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


@pytest.fixture(scope="module")
def ports():
    assert NETLIST.is_file(), f"{NETLIST} is missing: `make` builds it"
    return symbol.subckt_ports(NETLIST, CELL)


def netlisted(library, folder):
    text = symbol.netlist(SCHEMATIC, [library], folder)
    return text, *symbol.instance(text, CELL)


def swapped(tmp_path):
    """A copy of the symbol with the deliberate bug of SWAP, in a library folder of its own."""
    copy = tmp_path / "tree"
    (copy / "blocks" / "cascode_bias").mkdir(parents=True)
    shutil.copy(SYMBOL, copy / "blocks" / "cascode_bias")
    tool = shutil.which("patch")
    assert tool, "patch is not on PATH"
    done = subprocess.run([tool, "-d", str(copy), "-p1", "--forward", "--quiet", "-i", str(SWAP)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy / "blocks" / "cascode_bias"


# ----------------------------------------------------------------------------------------------
# the symbol as drawn
# ----------------------------------------------------------------------------------------------
def test_ports_are_the_block_s(ports):
    assert ports == PORTS


def test_symbol_pins_are_the_ports(ports):
    assert symbol.symbol_faults(SYMBOL, ports) == []


def test_pin_kinds():
    pins = {pin.name: pin.properties for pin in symbol.read_symbol(SYMBOL).pins}
    assert (pins["VDD"]["dir"], pins["VDD"]["supply"]) == ("inout", "power")
    assert (pins["VSS"]["dir"], pins["VSS"]["supply"]) == ("inout", "ground")
    for k in range(4):
        assert pins[f"OUT{k}"]["dir"] == "out" and "supply" not in pins[f"OUT{k}"]


# ----------------------------------------------------------------------------------------------
# xschem's netlist of the test schematic
# ----------------------------------------------------------------------------------------------
def test_instance_line_follows_the_ports(ports, tmp_path):
    text, name, nets = netlisted(SYMBOL.parent, tmp_path)
    assert symbol.pin_faults(nets, ports) == []
    assert f"{name} {' '.join(PORTS)} {CELL}" in text.splitlines()
    assert ".subckt cascode_bias" not in text.lower()


def test_swapped_pins_fail_the_instance_line(ports, tmp_path):
    _, _, nets = netlisted(swapped(tmp_path), tmp_path / "xschem")
    assert symbol.pin_faults(nets, ports) == ["port 2 (OUT0) is on net OUT1",
                                              "port 3 (OUT1) is on net OUT0"]


def test_swapped_pins_fail_the_symbol_check(ports, tmp_path):
    faults = symbol.symbol_faults(swapped(tmp_path) / "cascode_bias.sym", ports)
    assert faults == ["pin OUT0 at (90, -10) is drawn as OUT1",
                      "pin OUT1 at (90, -30) is drawn as OUT0"]


def test_missing_symbol_fails(tmp_path):
    with pytest.raises(symbol.SymbolError, match="Symbol not found"):
        netlisted(tmp_path, tmp_path / "xschem")


def test_missing_xschem_fails(tmp_path):
    with pytest.raises(symbol.SymbolError, match="not on PATH"):
        symbol.netlist(SCHEMATIC, [SYMBOL.parent], tmp_path, xschem=str(tmp_path / "no-xschem"))


def test_netlist_with_its_own_cards_is_refused():
    with pytest.raises(bench.BenchError, match="its own cards"):
        bench.circuit("x1 VDD VSS OUT0 OUT1 OUT2 OUT3 cascode_bias\n.lib models.lib tt\n.end\n")


# ----------------------------------------------------------------------------------------------
# legs through the symbol against the block instantiated directly
# ----------------------------------------------------------------------------------------------
def test_legs_through_the_symbol_match_the_block(ports, tmp_path):
    text, name, nets = netlisted(SYMBOL.parent, tmp_path / "xschem")
    assert symbol.pin_faults(nets, ports) == []
    decks = {"symbol": bench.deck("* cascode_bias through its xschem symbol",
                                  bench.circuit(text), name, NETLIST),
             "direct": bench.deck("* cascode_bias instantiated directly",
                                  bench.DIRECT, "Xdut", NETLIST)}
    legs = bench.simulate(decks, tmp_path / "runs")
    assert bench.leg_faults(legs["symbol"], legs["direct"]) == []


def test_leg_difference_fails():
    faults = bench.leg_faults([10.0, 10.0, 10.02, 10.0], [10.0] * 4)
    assert len(faults) == 1 and faults[0].startswith("OUT2: 10.02 uA")


def write_run(folder, leg_ua):
    """A finished run of typical nets whose four legs read leg_ua."""
    names = ["vdd", *bench.NETS]
    typical = {"vdd": 3.3, "vbn": 0.92, "vcas": 1.2, "vbp": 1.92, "vbr": 0.83, "vr": 0.056,
               "vst": 0.006, "vbpc": 1.4}
    rows = [" ".join(f"{value:e}" for value in [time, *(typical[n] for n in names)])
            for time in (0, 21e-6)]
    (folder / "nets.dat").write_text("\n".join(["time " + " ".join(names), *rows]) + "\n")
    legs = f"leg_ua = {leg_ua}\ndrift_pct = 0\n" * 4
    (folder / "measured.txt").write_text("vdd_end = 3.3\n" + legs)
    (folder / "ngspice.log").write_text("")


def test_state_inside_the_bounds_is_read(tmp_path):
    write_run(tmp_path, 9.41)
    assert bench.read_run(tmp_path, 0) == [9.41] * 4


def test_state_outside_the_bounds_is_not_compared(tmp_path):
    write_run(tmp_path, 0.5)
    with pytest.raises(bench.BenchError, match="leg_ua at 0.5, outside 2 to 40"):
        bench.read_run(tmp_path, 0)


def test_unknown_kit_fails():
    with pytest.raises(bench.BenchError, match="nokit"):
        bench.models("nokit")
