# ----------------------------------------------------------------------------------------------
# test_cascode_cs_stage.py  the stage's circuit and the arithmetic of its benches
# ----------------------------------------------------------------------------------------------
import cmath
import math
import re
import subprocess
from pathlib import Path

import pytest

from nipstack.__main__ import load_design
from nipstack.bench import guard

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "blocks" / "cascode_cs_stage" / "benches"
CONFIG = ROOT / "signoff" / "cascode_cs_stage.toml"
FIGURE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")
ERROR = re.compile(r"^Error|^Warning", re.MULTILINE)
FIGURES = {"ac": {"gain_db", "gbw_mhz", "phase_margin_deg", "cin_ff", "noise_nv_rthz",
                   "supply_ua", "ibias_v"},
           "swing": {"swing_v"}}
STATE = {"out_error_mv", "in_v", "vbp_v", "vcasn_v", "vcasp_v"}


design = load_design("cascode_cs_stage", ROOT)


def parts() -> dict[str, tuple[object, dict[str, str]]]:
    return {name: (primitive, nets) for name, primitive, nets in design.circuit()}


# ---- circuit ---------------------------------------------------------------------------------
def test_ports_in_the_plans_order():
    assert ".subckt cascode_cs_stage VDD VSS IN OUT IBIAS\n" in design.netlist()


def test_every_device_is_a_thick_oxide_fet():
    devices = {word for line in design.netlist().splitlines() if line.startswith("XM")
               for word in line.split() if word.startswith("sky130_")}
    assert devices == {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"}


def test_no_multiplier_and_no_element_but_subcircuits():
    text = design.netlist()
    assert " m=" not in text
    body = [line for line in text.splitlines() if line and not line.startswith(("*", "."))]
    assert body and all(line.startswith("X") for line in body)


def test_input_under_its_cascode_on_one_strip():
    primitive, nets = parts()["Xinput"]
    assert type(primitive).__name__ == "StackedPair" and primitive.kind == "n"
    assert not primitive.contact_mid
    assert (nets["D"], nets["G2"], nets["G1"], nets["S"]) == ("OUT", "vcasn", "IN", "VSS")


def test_load_is_a_wide_swing_cascoded_pmos_mirror():
    primitive, nets = parts()["Xpmos"]
    assert primitive.unit.kind == "p" and type(primitive.unit).__name__ == "StackedPair"
    assert nets["OUT0"] == "OUT" and nets["G2"] == "vcasp"
    assert nets["G1"] == nets["REF"] == "vbp"


def test_bias_branches_run_at_a_quarter_of_ibias():
    nmos, nmos_nets = parts()["Xnmos"]
    pmos, _ = parts()["Xpmos"]
    assert nmos_nets["G"] == nmos_nets["REF"] == "IBIAS"
    assert len(nmos.units("R")) == 4
    assert len(nmos.units("0")) == len(nmos.units("1")) == 1
    assert len(pmos.units("R")) == len(pmos.units("1")) == 1
    assert len(pmos.units("0")) == 8


@pytest.mark.parametrize("name, net, rail", [("Xreplica_n", "vcasn", "VSS"),
                                             ("Xreplica_p", "vcasp", "VDD")])
def test_cascode_gates_from_self_cascode_replicas(name, net, rail):
    primitive, nets = parts()[name]
    assert type(primitive).__name__ == "StackedPair" and not primitive.contact_mid
    assert nets["D"] == nets["G2"] == nets["G1"] == net and nets["S"] == rail


def test_nmos_replica_cascode_copies_the_input_cascode():
    input_stack, _ = parts()["Xinput"]
    replica, _ = parts()["Xreplica_n"]
    assert replica.lc == input_stack.lc
    assert replica.w * 8 == input_stack.w


def test_part_with_a_missing_net_is_refused(monkeypatch):
    whole = design.circuit()
    name, primitive, nets = whole[0]
    cut = {port: net for port, net in nets.items() if port != "G2"}
    monkeypatch.setattr(design, "circuit", lambda: [(name, primitive, cut), *whole[1:]])
    with pytest.raises(ValueError, match="Xinput"):
        design.netlist()


def test_build_writes_the_netlist(tmp_path):
    design.build(tmp_path / "out")
    assert (tmp_path / "out" / "cascode_cs_stage.spice").read_text() == design.netlist()


# ---- bench arithmetic on stand-in stages -------------------------------------------------------
# Each stand-in replaces the block by ideal elements with a known answer, run by ngspice alone.
RAILS = """\
Isupply VDD VSS 20u
Rbias IBIAS VSS 100k
Vbp vbp VSS {vbp}
Vcasn vcasn VSS 1.4
Vcasp vcasp VSS {{vdd - 1.7}}
"""


def two_pole(gain: float, first_hz: float, second_hz: float, centre: float = 1.0,
             vbp: str = "{vdd - 1.2}") -> str:
    """-V(OUT)/V(IN) = gain / ((1 + jf/first) (1 + jf/second)); 50 fF and 100 kOhm of noise on
    IN, 20 uA from VDD, IBIAS 1 V with 10 uA."""
    r1 = gain / 1e-3
    return f"""\
.subckt cascode_cs_stage VDD VSS IN OUT IBIAS
Cinput IN VSS 50f
Rnoise IN a 100k
G1 p1 VSS a VSS 1m
R1 p1 ref1 {r1:.6g} noisy=0
C1 p1 VSS {1 / (2 * math.pi * r1 * first_hz):.9g}
Vref ref1 VSS {{vdd / 2 + {gain * centre:.9g}}}
E2 q VSS p1 VSS 1
R2 q p2 1k noisy=0
C2 p2 VSS {1 / (2 * math.pi * 1e3 * second_hz):.9g}
E3 OUT VSS p2 VSS 1
{RAILS.format(vbp=vbp)}.ends cascode_cs_stage
"""


def plateau(peak: float, width: float, centre: str = "{vdd / 2}") -> str:
    """A stage whose gain is peak / (1 + ((V(OUT) - centre) / width)^4): a current source that
    balances -peak (V(IN) - 1) against the integral of 1 / gain over V(OUT)."""
    x = f"(v(OUT) - {centre})"
    fifth = " * ".join([x] * 5)
    return f"""\
.subckt cascode_cs_stage VDD VSS IN OUT IBIAS
Bstage OUT VSS I = 1m * ((v(IN) - 1) + ({x} + {fifth} / {5 * width ** 4:.9g}) / {peak})
{RAILS.format(vbp="{vdd - 1.2}")}.ends cascode_cs_stage
"""


def crossing(peak: float, width: float) -> float:
    """Distance of OUT from the centre where the plateau's gain is 100 V/V."""
    return width * (peak / 100 - 1) ** 0.25


def run(bench: str, stage: str, folder: Path, vdd: float = 3.3) -> dict[str, float]:
    """The bench's deck with the stand-in in place of the block; every 'name = value' line."""
    title, *body = (BENCHES / f"{bench}.sp").read_text().splitlines()
    deck = folder / f"{bench}.sp"
    deck.write_text("\n".join([title, f".param vdd={vdd}", stage, *body]) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not ERROR.search(done.stdout + done.stderr), done.stdout + done.stderr
    figures = {}
    measured = folder / "measured.txt"
    for line in measured.read_text().splitlines() if measured.is_file() else []:
        match = FIGURE.fullmatch(line)
        if match:
            figures[match[1]] = float(match[2])
    return figures


def guarded(folder: Path) -> int:
    """The configuration's post command on a run's state files: 0 where it prints figures."""
    post = next(line for line in CONFIG.read_text().splitlines() if line.startswith("post = "))
    words = post.split('"')[1].split()
    arguments = [str(folder / word) if word.endswith((".dat", ".txt")) else word
                 for word in words[words.index("nipstack.bench.guard") + 1:]]
    return guard.main(arguments)


def unity(gain: float, first_hz: float, second_hz: float) -> tuple[float, float]:
    """Unity-gain frequency and phase margin of the two-pole response."""
    def magnitude(f: float) -> float:
        return abs(gain / ((1 + 1j * f / first_hz) * (1 + 1j * f / second_hz)))
    low, high = first_hz, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    f = math.sqrt(low * high)
    lag = -math.degrees(cmath.phase(1 / ((1 + 1j * f / first_hz) * (1 + 1j * f / second_hz))))
    return f, 180 - lag


def second_pole_for(margin: float, gain: float = 1000, first_hz: float = 1e4) -> float:
    """The second pole that gives the two-pole stage this phase margin."""
    low, high = 1e5, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (low, middle) if unity(gain, first_hz, middle)[1] > margin else (middle, high)
    return math.sqrt(low * high)


def test_guard_passes_a_sound_state(tmp_path):
    run("ac", two_pole(1000, 1e4, 5e7), tmp_path)
    assert guarded(tmp_path) == 0


def test_ac_figures_of_a_known_stage(tmp_path):
    second = 5e7
    figures = run("ac", two_pole(1000, 1e4, second), tmp_path)
    fu, margin = unity(1000, 1e4, second)
    assert figures["out_error_mv"] <= 1
    assert figures["gain_db"] == pytest.approx(60, abs=0.01)
    assert figures["gbw_mhz"] == pytest.approx(fu / 1e6, rel=1e-3)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.05)
    assert figures["cin_ff"] == pytest.approx(50, abs=0.05)
    assert figures["noise_nv_rthz"] == pytest.approx(40.71, abs=0.05)
    assert figures["supply_ua"] == pytest.approx(20, abs=1e-3)
    assert figures["ibias_v"] == pytest.approx(1, abs=1e-3)


@pytest.mark.parametrize("margin", [59.8, 60.2])
def test_phase_margin_either_side_of_60(tmp_path, margin):
    figures = run("ac", two_pole(1000, 1e4, second_pole_for(margin)), tmp_path)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.05)
    assert (figures["phase_margin_deg"] >= 60) == (margin >= 60)


@pytest.mark.parametrize("bench", ["ac", "swing"])
def test_search_that_misses_prints_no_figure(tmp_path, bench):
    # OUT reaches VDD / 2 only at IN = 4 V, beyond the search's bracket of 0 to VDD
    stage = two_pole(1000, 1e4, 5e7, centre=4.0) if bench == "ac" else \
        plateau(31600, 0.25).replace("(v(IN) - 1)", "(v(IN) - 4)")
    figures = run(bench, stage, tmp_path)
    assert figures["out_error_mv"] > 10
    assert not FIGURES[bench] & set(figures)
    assert guarded(tmp_path) == 1


@pytest.mark.parametrize("bench", ["ac", "swing"])
def test_net_beyond_the_rail_prints_no_figure(tmp_path, bench):
    stage = two_pole(1000, 1e4, 5e7, vbp="{vdd + 0.5}") if bench == "ac" else \
        plateau(31600, 0.25).replace("Vbp vbp VSS {vdd - 1.2}", "Vbp vbp VSS {vdd + 0.5}")
    figures = run(bench, stage, tmp_path)
    assert figures["out_error_mv"] <= 1
    assert not FIGURES[bench] & set(figures)
    assert guarded(tmp_path) == 1


def test_ac_prints_the_state_it_measured(tmp_path):
    figures = run("ac", two_pole(1000, 1e4, 5e7), tmp_path)
    assert STATE <= set(figures)
    assert figures["vbp_v"] == pytest.approx(2.1) and figures["vcasp_v"] == pytest.approx(1.6)


@pytest.mark.parametrize("centre, shift", [("{vdd / 2}", 0.0), ("{vdd / 2 + 0.25}", 0.25),
                                           ("{vdd / 2 - 0.3}", -0.3)])
def test_swing_of_a_known_curve(tmp_path, centre, shift):
    peak, width = 31600, 0.25
    figures = run("swing", plateau(peak, width, centre), tmp_path)
    half = crossing(peak, width)
    assert 1.65 + shift + half < 3.3 and 1.65 + shift - half > 0
    assert figures["swing_v"] == pytest.approx(2 * half, abs=5e-4)
    away = figures["out_v"] - 1.65 - shift
    assert figures["gain_op"] == pytest.approx(peak / (1 + (away / width) ** 4), rel=0.03)


@pytest.mark.parametrize("gain_at_ends", [99.5, 100.5])
def test_gain_just_under_and_over_40_db_at_both_ends_of_1_8_v(tmp_path, gain_at_ends):
    peak = 31600
    width = 0.9 / (peak / gain_at_ends - 1) ** 0.25
    figures = run("swing", plateau(peak, width), tmp_path)
    assert (figures["swing_v"] >= 1.8) == (gain_at_ends >= 100)
    assert figures["swing_v"] == pytest.approx(2 * crossing(peak, width), abs=5e-4)


def test_gain_under_40_db_at_the_operating_point_prints_no_figure(tmp_path):
    figures = run("swing", plateau(99, 0.25), tmp_path)
    assert figures["out_error_mv"] <= 1
    assert "swing_v" not in figures


def test_gain_over_40_db_beyond_the_sweep_prints_no_figure(tmp_path):
    # the gain is still some 3,000 V/V 10 mV of IN each side of the operating point
    figures = run("swing", plateau(31600, 2.0), tmp_path)
    assert figures["out_error_mv"] <= 1
    assert "swing_v" not in figures


# ---- the block through signoff -----------------------------------------------------------------
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cascode_cs_stage")
    design.build(folder)
    return folder


@pytest.mark.parametrize("bench", ["ac", "swing"])
def test_block_prints_every_figure_at_tt(tmp_path, built, bench):
    out = tmp_path / "out"
    done = subprocess.run(["signoff", "sim", str(CONFIG), bench, "--schematic", "--corner", "tt",
                           "--at", "temp=27", "--at", "vdd=3.3", "-j", "1", "-D",
                           f"built={built}", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    log = next((out / "spec" / bench).iterdir()) / "post.log"
    figures = dict(guard.read_printed(log))
    assert FIGURES[bench] <= set(figures)
    assert figures["out_error_mv"] <= 10


# ---- sizing from the hand engine ---------------------------------------------------------------
def test_load_units_come_from_the_gbw_row():
    # 7 units give 25.75 MHz against the 25 MHz aimed at, rounded up to 8 for the pattern
    assert design.load_units() == 8
    assert design.PMOS_PATTERN.count("0") == 8


@pytest.mark.parametrize("pattern", ["D 000 1R 000 D", "D 00000 1R 00000 D"])
def test_pattern_off_the_sizing_is_refused(monkeypatch, pattern):
    monkeypatch.setattr(design, "PMOS_PATTERN", pattern)
    with pytest.raises(ValueError, match="the GBW row asks 8"):
        design.check_sizes()


@pytest.mark.parametrize("cgs, passes", [(40e-15, True), (70e-15, False)])
def test_input_capacitance_by_hand_against_the_row(monkeypatch, cgs, passes):
    # C_gd1 (1 + g_m1 / g_m2) = 33.3 fF, so C_gs1 of 66.7 fF reaches the 100 fF row
    monkeypatch.setattr(design, "CGS1", cgs)
    if passes:
        design.check_sizes()
    else:
        with pytest.raises(ValueError, match="C_in by hand"):
            design.check_sizes()
