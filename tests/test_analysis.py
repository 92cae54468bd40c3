# ----------------------------------------------------------------------------------------------
# test_analysis.py  hand analysis against the worked cascode example
# ----------------------------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import tempfile
from functools import lru_cache
from pathlib import Path

import pytest

from nipstack import analysis

# ----------------------------------------------------------------------------------------------
# worked example (Cascode circuits, section 2.3)
# ----------------------------------------------------------------------------------------------
GM      = 1.5e-3
RO      = 40e3
RS      = 1e3
CGS     = 50e-15
CGD     = 2e-15
RL      = 40e3
RL_HIGH = 200e3

FF   = 1e-15
GHZ  = 1e9
MOHM = 1e6


# ----------------------------------------------------------------------------------------------
# common source, section 2.3
# ----------------------------------------------------------------------------------------------
@pytest.mark.parametrize("rl,gain_vv,miller_ff,cin_ff,pole_ghz", [
    (RL, 30, 62, 112, 1.42),
    (RL_HIGH, 50, 102, 152, 1.05),
])
def test_common_source_figures(rl, gain_vv, miller_ff, cin_ff, pole_ghz):
    gain = analysis.cs_gain(GM, RO, rl)
    cin = analysis.input_cap(CGS, CGD, gain)

    # quoted as whole V/V and fF, the pole to three figures
    assert gain == pytest.approx(gain_vv, abs=0.5)
    assert analysis.miller_cap(CGD, gain) / FF == pytest.approx(miller_ff, abs=0.5)
    assert cin / FF == pytest.approx(cin_ff, abs=0.5)
    assert analysis.pole_hz(RS, cin) / GHZ == pytest.approx(pole_ghz, abs=0.005)


# ----------------------------------------------------------------------------------------------
# cascode, section 2.3
# ----------------------------------------------------------------------------------------------
def test_cascode_output_resistance():
    # "about 2.4 MOhm" is g_m r_o^2 to two figures
    assert analysis.cascode_rout(GM, RO, RO, full=False) / MOHM == pytest.approx(2.4, abs=0.05)

    # the full sum adds 2 r_o, so 2.48 MOhm to three figures
    assert analysis.cascode_rout(GM, RO, RO) / MOHM == pytest.approx(2.48, abs=0.005)


@pytest.mark.parametrize("full", [False, True])
def test_cascode_gain_with_40_kohm_load(full):
    rout = analysis.cascode_rout(GM, RO, RO, full=full)

    # quoted as whole V/V, from either form of R_out
    assert analysis.cascode_gain(GM, rout, RL) == pytest.approx(59, abs=0.5)


def test_cascode_input_figures():
    # M1 drives the low impedance 1 / g_m2 at M2's source
    gain = GM / GM
    cin = analysis.input_cap(CGS, CGD, gain)

    # quoted as whole fF, the pole to three figures
    assert analysis.miller_cap(CGD, gain) / FF == pytest.approx(4, abs=0.5)
    assert cin / FF == pytest.approx(54, abs=0.5)
    assert analysis.pole_hz(RS, cin) / GHZ == pytest.approx(2.95, abs=0.005)


# ----------------------------------------------------------------------------------------------
# the cascode stage's own forms (cascode_cs_stage)
# ----------------------------------------------------------------------------------------------
def test_cascode_input_cap_of_equal_devices_is_the_worked_example():
    # g_m1 = g_m2 gives C_gd counted twice: 54 fF and 2.95 GHz with 1 kOhm
    cin = analysis.cascode_input_cap(CGS, CGD, GM, GM)
    assert cin / FF == pytest.approx(54, abs=0.5)
    assert analysis.pole_hz(RS, cin) / GHZ == pytest.approx(2.95, abs=0.005)


@pytest.mark.parametrize("gm1, gm2, cin_ff", [(2 * GM, GM, 56.0), (GM, 2 * GM, 53.0)])
def test_cascode_input_cap_follows_the_ratio_in_either_order(gm1, gm2, cin_ff):
    assert analysis.cascode_input_cap(CGS, CGD, gm1, gm2) / FF == pytest.approx(cin_ff, rel=1e-12)


def test_stage_gain_under_a_cascoded_load():
    # equal cascodes of 2.48 MOhm halve the output resistance: 1.5 mS x 1.24 MOhm = 1,860 V/V
    rout = analysis.cascode_rout(GM, RO, RO)
    assert analysis.cascode_stage_gain(GM, rout, rout) == pytest.approx(1860, rel=1e-12)

    # the section 2.3 cascode into 40 kOhm, the load's R_out as R_L: 59 V/V
    assert analysis.cascode_stage_gain(GM, rout, RL) == pytest.approx(59, abs=0.5)


@pytest.mark.parametrize("rout_n, rout_p", [(1e6, 4e6), (4e6, 1e6)])
def test_stage_gain_is_symmetric_in_its_two_resistances(rout_n, rout_p):
    assert analysis.cascode_stage_gain(1e-3, rout_n, rout_p) == pytest.approx(800, rel=1e-12)


def test_gbw_of_one_pole():
    # 1.5 mS into 200 fF: 1.1937 GHz; 250 uS into 1 pF: 39.79 MHz
    assert analysis.gbw_hz(GM, 200e-15) / GHZ == pytest.approx(1.19366, rel=1e-5)
    assert analysis.gbw_hz(250e-6, 1e-12) / 1e6 == pytest.approx(39.7887, rel=1e-5)


# ----------------------------------------------------------------------------------------------
# sections 2.2 and 3.1
# ----------------------------------------------------------------------------------------------
def test_section_2_2_cascode_against_common_source():
    gm, ro, rl = 1e-3, 50e3, 100e3
    rout = analysis.cascode_rout(gm, ro, ro, full=False)

    # R_out to two figures
    assert rout / MOHM == pytest.approx(2.5, abs=0.05)

    # unloaded gains quoted as whole V/V
    assert analysis.cascode_gain(gm, rout, math.inf) == pytest.approx(2500, abs=0.5)
    assert analysis.cs_gain(gm, ro, math.inf) == pytest.approx(50, abs=0.5)

    # loaded gains quoted to three figures
    assert analysis.cascode_gain(gm, rout, rl) == pytest.approx(96.2, abs=0.05)
    assert analysis.cs_gain(gm, ro, rl) == pytest.approx(33.3, abs=0.05)


def test_section_3_1_headroom():
    # quoted to 0.1 V
    assert analysis.vcas_min(0.5, 0.2, 0.2) == pytest.approx(0.9, abs=0.05)
    assert analysis.vout_min(0.2, 0.2) == pytest.approx(0.4, abs=0.05)


# ----------------------------------------------------------------------------------------------
# square-law sizing
# ----------------------------------------------------------------------------------------------
def test_square_law_sizing_of_one_point():
    # 10 uA at K' = 100 uA/V^2 and W/L = 5 gives V_ov = 0.2 V and g_m = 100 uS
    assert analysis.vov_from_current(10e-6, 100e-6, 5) == pytest.approx(0.2, rel=1e-12)
    assert analysis.gm_from_current(10e-6, 0.2) == pytest.approx(100e-6, rel=1e-12)
    assert analysis.w_over_l_from_gm_over_id(10, 10e-6, 100e-6) == pytest.approx(5, rel=1e-12)


@pytest.mark.parametrize("i,kprime,w_over_l", [(2.5e-6, 60e-6, 12.0), (1e-3, 200e-6, 0.5),
                                               (40e-9, 30e-6, 400.0)])
def test_square_law_sizing_round_trip(i, kprime, w_over_l):
    vov = analysis.vov_from_current(i, kprime, w_over_l)
    gm = analysis.gm_from_current(i, vov)

    assert 0.5 * kprime * w_over_l * vov ** 2 == pytest.approx(i, rel=1e-12)
    assert gm / i == pytest.approx(2 / vov, rel=1e-12)
    assert analysis.w_over_l_from_gm_over_id(gm / i, i, kprime) == pytest.approx(w_over_l,
                                                                                 rel=1e-12)


def test_infinite_load_leaves_r_o():
    assert analysis.cs_gain(GM, RO, math.inf) == GM * RO
    assert analysis.cascode_gain(GM, 2.48e6, math.inf) == GM * 2.48e6


# ----------------------------------------------------------------------------------------------
# refusals
# ----------------------------------------------------------------------------------------------
LEAST = math.ulp(0.0)

NOMINAL = {
    analysis.cs_gain:                  dict(gm=GM, ro=RO, rl=RL),
    analysis.cascode_rout:             dict(gm2=GM, ro1=RO, ro2=RO),
    analysis.cascode_gain:             dict(gm1=GM, rout=2.48e6, rl=RL),
    analysis.miller_cap:               dict(cgd=CGD, gain=30.0),
    analysis.input_cap:                dict(cgs=CGS, cgd=CGD, gain=30.0),
    analysis.pole_hz:                  dict(r=RS, c=112e-15),
    analysis.vcas_min:                 dict(vth2=0.5, vov1=0.2, vov2=0.2),
    analysis.vout_min:                 dict(vov1=0.2, vov2=0.2),
    analysis.vov_from_current:         dict(i=10e-6, kprime=100e-6, w_over_l=5.0),
    analysis.w_over_l_from_gm_over_id: dict(gm_over_id=10.0, i=10e-6, kprime=100e-6),
    analysis.gm_from_current:          dict(i=10e-6, vov=0.2),
    analysis.cascode_stage_gain:       dict(gm1=GM, rout_n=2.48e6, rout_p=2.48e6),
    analysis.gbw_hz:                   dict(gm=GM, cl=200e-15),
    analysis.cascode_input_cap:        dict(cgs1=CGS, cgd1=CGD, gm1=GM, gm2=GM),
}
LOADS = {"rl"}
GAINS = {"gain"}

POSITIVE_REFUSED = [
    ("is not a positive", [0, 0.0, -0.0, -LEAST, -1.0, -math.inf]),
    ("is not a number", [math.nan, "1e-3", None, True, False]),
    ("is too large for a float", [10 ** 400]),
]
GAIN_REFUSED = [
    ("is negative", [-LEAST, -1.0, -math.inf]),
    ("is not a finite gain", [math.inf]),
    ("is not a number", [math.nan, "30", None, True, False]),
]


def label(value):
    text = repr(value)
    return text if len(text) < 16 else text[:12] + "..."


def refusals():
    for function, nominal in NOMINAL.items():
        for argument in nominal:
            table = GAIN_REFUSED if argument in GAINS else POSITIVE_REFUSED
            if argument not in GAINS and argument not in LOADS:
                table = table + [("is not a finite", [math.inf])]
            for reason, values in table:
                for value in values:
                    yield pytest.param(function, argument, value, reason,
                                       id=f"{function.__name__}-{argument}-{label(value)}")


@pytest.mark.parametrize("function,argument,value,reason", list(refusals()))
def test_bad_argument_is_refused(function, argument, value, reason):
    arguments = dict(NOMINAL[function], **{argument: value})
    with pytest.raises(ValueError) as refused:
        function(**arguments)
    message = str(refused.value)
    assert message.startswith(f"{argument} = {value!r} {reason}"), message


@pytest.mark.parametrize("value", [1, 0, "yes", None])
def test_full_that_is_not_a_bool_is_refused(value):
    with pytest.raises(ValueError, match=rf"^full = {re.escape(repr(value))} is not a bool$"):
        analysis.cascode_rout(GM, RO, RO, full=value)


# Partners are chosen so that the result stays within the float range.
ACCEPTED_AT_LIMIT = [
    (analysis.cs_gain, "gm", dict(gm=LEAST, ro=RO, rl=RL)),
    (analysis.cs_gain, "ro", dict(gm=1.0, ro=LEAST, rl=math.inf)),
    (analysis.cs_gain, "rl", dict(gm=1.0, ro=1.0, rl=LEAST)),
    (analysis.cascode_rout, "gm2", dict(gm2=LEAST, ro1=RO, ro2=RO)),
    (analysis.cascode_rout, "ro1", dict(gm2=GM, ro1=LEAST, ro2=RO)),
    (analysis.cascode_rout, "ro2", dict(gm2=GM, ro1=RO, ro2=LEAST)),
    (analysis.cascode_gain, "gm1", dict(gm1=LEAST, rout=2.48e6, rl=RL)),
    (analysis.cascode_gain, "rout", dict(gm1=1.0, rout=LEAST, rl=math.inf)),
    (analysis.cascode_gain, "rl", dict(gm1=1.0, rout=1.0, rl=LEAST)),
    (analysis.miller_cap, "cgd", dict(cgd=LEAST, gain=30.0)),
    (analysis.miller_cap, "gain", dict(cgd=CGD, gain=0)),
    (analysis.miller_cap, "gain", dict(cgd=CGD, gain=-0.0)),
    (analysis.input_cap, "cgs", dict(cgs=LEAST, cgd=CGD, gain=30.0)),
    (analysis.input_cap, "cgd", dict(cgs=CGS, cgd=LEAST, gain=30.0)),
    (analysis.input_cap, "gain", dict(cgs=CGS, cgd=CGD, gain=0)),
    (analysis.pole_hz, "r", dict(r=LEAST, c=1e300)),
    (analysis.pole_hz, "c", dict(r=1e300, c=LEAST)),
    (analysis.vcas_min, "vth2", dict(vth2=LEAST, vov1=0.2, vov2=0.2)),
    (analysis.vcas_min, "vov1", dict(vth2=0.5, vov1=LEAST, vov2=0.2)),
    (analysis.vcas_min, "vov2", dict(vth2=0.5, vov1=0.2, vov2=LEAST)),
    (analysis.vout_min, "vov1", dict(vov1=LEAST, vov2=0.2)),
    (analysis.vout_min, "vov2", dict(vov1=0.2, vov2=LEAST)),
    (analysis.vov_from_current, "i", dict(i=LEAST, kprime=100e-6, w_over_l=5.0)),
    (analysis.vov_from_current, "kprime", dict(i=10e-6, kprime=LEAST, w_over_l=5.0)),
    (analysis.vov_from_current, "w_over_l", dict(i=10e-6, kprime=100e-6, w_over_l=LEAST)),
    (analysis.w_over_l_from_gm_over_id, "gm_over_id", dict(gm_over_id=LEAST, i=1e290,
                                                            kprime=LEAST)),
    (analysis.w_over_l_from_gm_over_id, "i", dict(gm_over_id=10.0, i=LEAST, kprime=100e-6)),
    (analysis.w_over_l_from_gm_over_id, "kprime", dict(gm_over_id=1e-150, i=1e-6,
                                                        kprime=LEAST)),
    (analysis.gm_from_current, "i", dict(i=LEAST, vov=0.2)),
    (analysis.gm_from_current, "vov", dict(i=LEAST, vov=LEAST)),
]


@pytest.mark.parametrize("function,argument,arguments", [
    pytest.param(f, a, k, id=f"{f.__name__}-{a}-{label(k[a])}") for f, a, k in ACCEPTED_AT_LIMIT])
def test_value_just_inside_the_limit_is_accepted(function, argument, arguments):
    result = function(**arguments)
    assert isinstance(result, float) and 0 < result < math.inf


@pytest.mark.parametrize("function,arguments,result", [
    (analysis.pole_hz, dict(r=LEAST, c=CGS), "inf"),
    (analysis.cs_gain, dict(gm=1e300, ro=1e300, rl=math.inf), "inf"),
    (analysis.cascode_rout, dict(gm2=1e200, ro1=1e200, ro2=1e200), "inf"),
    (analysis.w_over_l_from_gm_over_id, dict(gm_over_id=LEAST, i=10e-6, kprime=100e-6), "0.0"),
])
def test_result_outside_the_float_range_is_refused(function, arguments, result):
    listed = ", ".join(f"{name} = {value!r}" for name, value in arguments.items())
    with pytest.raises(ValueError) as refused:
        function(**arguments)
    assert str(refused.value).startswith(f"{function.__name__}({listed}"), str(refused.value)
    assert str(refused.value).endswith(f") = {result} is outside the float range")


# ----------------------------------------------------------------------------------------------
# small-signal decks in ngspice
# ----------------------------------------------------------------------------------------------
DECKS = Path(__file__).parent / "cases" / "smallsignal"
FIGURES = ("rout", "gain", "input_pole")
LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
TIMEOUT = 120


class DeckFailure(Exception):
    pass


def run_deck(deck: Path) -> dict:
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise DeckFailure("ngspice is not on PATH")

    # AC analysis of a linear deck has no iteration count to bound, so only the wall time is.
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with tempfile.TemporaryDirectory() as folder:
        try:
            done = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, env=environment,
                                  capture_output=True, text=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise DeckFailure(f"{deck.name}: ngspice ran past {TIMEOUT} s") from None
    if done.returncode != 0:
        raise DeckFailure(f"{deck.name}: ngspice exited with {done.returncode}\n{done.stderr}")
    if "error" in done.stderr.lower():
        raise DeckFailure(f"{deck.name}: ngspice reported an error\n{done.stderr}")

    found = {}
    for line in done.stdout.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) not in FIGURES:
            continue
        name, text = match.groups()
        if name in found:
            raise DeckFailure(f"{deck.name}: {name} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise DeckFailure(f"{deck.name}: {name} = {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DeckFailure(f"{deck.name}: {name} = {text!r} is not finite")
        found[name] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise DeckFailure(f"{deck.name}: no line for {', '.join(missing)}\n{done.stdout}")
    return found


@lru_cache(maxsize=None)
def simulated(name: str) -> dict:
    return run_deck(DECKS / name)


def check(figure, hand, what, unit):
    assert figure == pytest.approx(hand, rel=0.01), (
        f"{what}: {figure:.6g} {unit} in ngspice, {hand:.6g} {unit} by hand, "
        f"{100 * (figure / hand - 1):+.2f} %")


# The decks carry the worked example's values as their own .param lines, with C_L left out.
def test_common_source_rout_in_ngspice():
    # R_out of the common source is r_o itself
    check(simulated("common_source.sp")["rout"], RO, "common-source R_out", "ohm")


def test_common_source_gain_in_ngspice():
    # signed, since the stage inverts
    hand = -analysis.cs_gain(GM, RO, RL)
    check(simulated("common_source.sp")["gain"], hand, "common-source gain", "V/V")


def test_common_source_input_pole_in_ngspice():
    # The deck holds the Miller gain at the hand value g_m (r_o || R_L) at every frequency. The
    # whole stage's input node falls 3 dB lower, near 1.25 GHz.
    cin = analysis.input_cap(CGS, CGD, analysis.cs_gain(GM, RO, RL))
    hand = analysis.pole_hz(RS, cin)
    check(simulated("common_source.sp")["input_pole"], hand, "common-source input pole", "Hz")


def test_cascode_rout_in_ngspice():
    hand = analysis.cascode_rout(GM, RO, RO, full=True)
    check(simulated("cascode.sp")["rout"], hand, "cascode R_out", "ohm")


# A listed miss (signoff/pending, nipstack:miss:cascode_gain_formula): the document's
# g_m1 (R_out || R_L) is 1.6 % over the circuit, which loses 1 / (g_m r_o) of M1's current
# into r_o1, so this comparison fails its 1 % and is kept as an expected failure.
@pytest.mark.xfail(strict=True, reason="g_m1 (R_out || R_L) leaves out the current into r_o1: "
                   "-58.10 against -59.05 V/V")
def test_cascode_gain_in_ngspice():
    # signed, since the stage inverts
    hand = -analysis.cascode_gain(GM, analysis.cascode_rout(GM, RO, RO, full=True), RL)
    check(simulated("cascode.sp")["gain"], hand, "cascode gain", "V/V")


def test_cascode_gain_with_its_own_transconductance_in_ngspice():
    gm = analysis.cascode_gm(GM, GM, RO, RO)
    hand = -analysis.cascode_gain(gm, analysis.cascode_rout(GM, RO, RO, full=True), RL)
    check(simulated("cascode.sp")["gain"], hand, "cascode gain, full", "V/V")


def test_cascode_gm_by_hand():
    # 1.5 mS x 40 k x 61 / 2.48 M = 1.4758 mS, 1.6 % under g_m1
    assert analysis.cascode_gm(GM, GM, RO, RO) == pytest.approx(1.5e-3 * 40e3 * 61 / 2.48e6, rel=1e-12)
    with pytest.raises(ValueError, match="gm1 = 0"):
        analysis.cascode_gm(0, GM, RO, RO)
    with pytest.raises(ValueError, match="ro2 = 'x'"):
        analysis.cascode_gm(GM, GM, RO, "x")


def test_cascode_input_pole_in_ngspice():
    # The deck holds the Miller gain at the hand value g_m1 / g_m2 at every frequency. The whole
    # stage's own low-frequency gain to M1's drain is nearer 1.9 with R_L = 40 kOhm.
    cin = analysis.input_cap(CGS, CGD, GM / GM)
    hand = analysis.pole_hz(RS, cin)
    check(simulated("cascode.sp")["input_pole"], hand, "cascode input pole", "Hz")


# ----------------------------------------------------------------------------------------------
# deck runner failures
# ----------------------------------------------------------------------------------------------
def write_deck(folder: Path, control: str) -> Path:
    deck = folder / "probe.sp"
    deck.write_text(f"probe\nr1 a 0 1\nv1 a 0 dc 0 ac 1\n.control\nac lin 1 1 1\n{control}\n"
                    f".endc\n.end\n")
    return deck


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    deck = write_deck(tmp_path, 'echo "rout = 1"')
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DeckFailure, match="ngspice is not on PATH"):
        run_deck(deck)


def test_nonzero_exit_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nr1 a 0\n.end\n")
    with pytest.raises(DeckFailure, match="broken.sp: ngspice exited with 1"):
        run_deck(deck)


def test_failed_measurement_fails(tmp_path):
    deck = write_deck(tmp_path, "meas ac never when vm(a) = 5\n"
                                'echo "rout = 1"\necho "gain = 1"\necho "input_pole = $&never"')
    with pytest.raises(DeckFailure, match="ngspice reported an error"):
        run_deck(deck)


def test_unparsed_figure_fails(tmp_path):
    deck = write_deck(tmp_path, 'echo "rout = 1"\necho "gain = high"\necho "input_pole = 1"')
    with pytest.raises(DeckFailure, match="gain = 'high' is not a number"):
        run_deck(deck)


def test_missing_figure_fails(tmp_path):
    deck = write_deck(tmp_path, 'echo "rout = 1"\necho "gain = 1"')
    with pytest.raises(DeckFailure, match="no line for input_pole"):
        run_deck(deck)


def test_repeated_figure_fails(tmp_path):
    deck = write_deck(tmp_path, 'echo "rout = 1"\necho "gain = 1"\necho "gain = 2"\n'
                                'echo "input_pole = 1"')
    with pytest.raises(DeckFailure, match="gain is printed twice"):
        run_deck(deck)


# ---- the block's hand values -------------------------------------------------------------------
def test_beta_current_by_both_laws_at_the_margins_point():
    """tt, 27 C, 3.3 V of the margins run: K' 72.0 uA/V^2, R 22.65 kohm, n 2.324 (1.69, 3.68 uA)."""
    assert analysis.beta_current_square_law(4, 72.0e-6, 8, 22.65e3) == pytest.approx(1.692e-6, rel=1e-3)
    assert analysis.beta_current_weak_inversion(2.32433, 4, 22652.5, 27) == pytest.approx(3.679e-6, rel=1e-3)


def test_beta_current_needs_k_above_one():
    analysis.beta_current_square_law(1.001, 72e-6, 8, 22e3)
    analysis.beta_current_weak_inversion(1, 1.001, 22e3, 27)
    for k in (1, 0.999, -4):
        with pytest.raises(ValueError, match="k = "):
            analysis.beta_current_square_law(k, 72e-6, 8, 22e3)
        with pytest.raises(ValueError, match="k = "):
            analysis.beta_current_weak_inversion(2, k, 22e3, 27)


def test_weak_inversion_needs_a_slope_factor_of_one_or_more():
    with pytest.raises(ValueError, match="n = 0.999"):
        analysis.beta_current_weak_inversion(0.999, 4, 22e3, 27)


def test_thermal_voltage_and_slope_factor():
    assert analysis.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)
    assert analysis.slope_factor(1 / (1.5 * analysis.thermal_voltage(27)), 27) == pytest.approx(1.5)
    analysis.thermal_voltage(-273.0)
    for temp in (-273.15, -274, math.nan, "27"):
        with pytest.raises(ValueError, match="temp_c"):
            analysis.thermal_voltage(temp)


def test_cascode_rout_body_adds_the_body_transconductance():
    plain = analysis.cascode_rout(1e-4, 2e6, 3e6, full=False)
    assert analysis.cascode_rout_body(1e-4, 0, 2e6, 3e6) == pytest.approx(plain)
    assert analysis.cascode_rout_body(1e-4, 2e-5, 2e6, 3e6) == pytest.approx(1.2 * plain)
    with pytest.raises(ValueError, match="gmb2"):
        analysis.cascode_rout_body(1e-4, -1e-12, 2e6, 3e6)
    with pytest.raises(ValueError, match="gmb2"):
        analysis.cascode_rout_body(1e-4, None, 2e6, 3e6)


def test_mismatch_sigma_and_the_area_it_asks_are_inverse():
    """The worst g_m/I_D of the margins run, 17.15 /V: 1.189 % on 279.8 um^2, 274.7 um^2 for 1.2 %."""
    area = 4 * 13.2 * 5.3
    assert analysis.mismatch_sigma_pct(17.15, 8.2, area) == pytest.approx(1.1889, rel=1e-4)
    asked = analysis.gate_area_for_sigma(17.15, 8.2, 1.2)
    assert asked == pytest.approx(274.68, rel=1e-4)
    assert analysis.mismatch_sigma_pct(17.15, 8.2, asked) == pytest.approx(1.2)
    assert analysis.mismatch_sigma_pct(17.15, 8.2, asked * 0.999) > 1.2
    assert analysis.mismatch_sigma_pct(17.15, 8.2, asked * 1.001) < 1.2


def test_mismatch_refuses_bad_inputs():
    for bad in (0, -1, math.inf, math.nan, "8.2", None, True):
        with pytest.raises(ValueError):
            analysis.mismatch_sigma_pct(17.15, bad, 280)
        with pytest.raises(ValueError):
            analysis.gate_area_for_sigma(17.15, 8.2, bad)
