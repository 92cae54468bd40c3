# ----------------------------------------------------------------------------------------------
# test_model.py  cascode_bias Verilog-A model against the extracted block
# ----------------------------------------------------------------------------------------------
import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL_DIR = ROOT / "blocks" / "cascode_bias" / "model"
CASES = ROOT / "tests" / "cases" / "cascode_bias_model"


def load(name):
    spec = importlib.util.spec_from_file_location(name, MODEL_DIR / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


reference = load("reference")
compare = load("compare")
fit = load("fit")

TEMPS = compare.TEMPS
TYPICAL = {"ileg_ua": [9.28, 9.28, 9.28, 9.28], "rout_mohm": [409.0, 409.0, 409.0, 409.0],
           "overhead_ua": 11.9, "knee_v": 0.234}


# ---------------------------------------------------------------------------
# runs shared by the module
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The extracted block's figures, from the dc, knee and supply benches run now (about a
    minute)."""
    return reference.collect(tmp_path_factory.mktemp("extracted"), TEMPS, compare.VDD)


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return {temp: compare.run_model(compare.OSDI, temp, folder / f"temp_{temp:g}")
            for temp in TEMPS}


# ---------------------------------------------------------------------------
# the model against the extracted block
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("temp", TEMPS)
def test_model_follows_extracted(temp, model, extracted):
    rows = compare.judge({temp: model[temp]}, {temp: extracted[temp]})
    assert len(rows) == 10
    failed = [str(row) for row in rows if not row.passed]
    assert not failed, "\n".join(failed)


@pytest.mark.parametrize("temp", TEMPS)
def test_model_follows_the_supply_ramp(temp, model, extracted):
    rows = compare.judge_ramp({temp: model[temp]}, {temp: extracted[temp]})
    assert len(rows) == 10
    failed = [str(row) for row in rows if not row.passed]
    assert not failed, "\n".join(failed)


def test_model_sweep_is_faster(model, extracted):
    for temp in TEMPS:
        slow, fast = extracted[temp]["sweep_s"], model[temp]["sweep_s"]
        assert fast > 0 and slow > fast


# A model with one parameter moved past its figure's limit must fail the same comparison.
MUTANTS = [
    ("ileg", 1.03, "ileg_ua"), ("ileg", 0.97, "ileg_ua"),
    ("rout", 1.3, "rout_mohm"), ("rout", 0.7, "rout_mohm"),
    ("overhead", 1.06, "overhead_ua"), ("overhead", 0.94, "overhead_ua"),
    ("knee", 1.5, "knee_v"), ("knee", 0.5, "knee_v"),
]


def moved_model(tmp_path, parameter, factor, temp):
    """A copy of the model with one parameter scaled, compiled and run at temp."""
    declared = re.search(rf"parameter real {parameter} += (\S+)", fit.MODEL.read_text())
    source = tmp_path / "cascode_bias.va"
    source.write_text(fit.MODEL.read_text())
    fit.write({parameter: float(declared[1]) * factor}, source)
    done, target = make_model(tmp_path, MODEL_SOURCE=source)
    assert done.returncode == 0, done.stdout + done.stderr
    return compare.run_model(target, temp, tmp_path / "run")


@pytest.mark.parametrize("parameter, factor, figure", MUTANTS)
def test_moved_model_fails(tmp_path, extracted, parameter, factor, figure):
    temp = 27
    moved = moved_model(tmp_path, parameter, factor, temp)
    rows = compare.judge({temp: moved}, {temp: extracted[temp]})
    assert {row.figure for row in rows if not row.passed} == {figure}


# A moved turn-on or supply curvature must fail the ramp and leave the 3.3 V figures alone.
RAMP_MUTANTS = [
    ("ileg_von", 1.1, {"leg_ramp_ua", "leg_on_v"}),
    ("ileg_von", 0.9, {"leg_ramp_ua", "leg_on_v"}),
    ("ileg_width", 1.5, {"leg_ramp_ua"}),
    ("overhead_von", 1.1, {"supply_ramp_ua", "supply_on_v"}),
    ("overhead_von", 0.9, {"supply_ramp_ua", "supply_on_v"}),
    ("overhead_curve", 3.0, {"supply_ramp_ua"}),
]


@pytest.mark.parametrize("parameter, factor, figures", RAMP_MUTANTS)
def test_moved_turn_on_fails(tmp_path, extracted, parameter, factor, figures):
    temp = 27
    moved = moved_model(tmp_path, parameter, factor, temp)
    rows = compare.judge_ramp({temp: moved}, {temp: extracted[temp]})
    assert {row.figure for row in rows if not row.passed} == figures
    assert all(row.passed for row in compare.judge({temp: moved}, {temp: extracted[temp]}))


# ---------------------------------------------------------------------------
# limits
# ---------------------------------------------------------------------------
EDGES = [
    ("ileg_ua", 1.9, True), ("ileg_ua", 2.1, False),
    ("ileg_ua", -1.9, True), ("ileg_ua", -2.1, False),
    ("rout_mohm", 24.9, True), ("rout_mohm", 25.1, False),
    ("rout_mohm", -24.9, True), ("rout_mohm", -25.1, False),
    ("overhead_ua", 4.9, True), ("overhead_ua", 5.1, False),
    ("overhead_ua", -4.9, True), ("overhead_ua", -5.1, False),
    ("knee_v", 0.099, True), ("knee_v", 0.101, False),
    ("knee_v", -0.099, True), ("knee_v", -0.101, False),
]


def shifted(figure, offset, leg=None):
    """TYPICAL with one figure moved, in % or in V as its limit is given."""
    unit, _ = compare.TOLERANCES[figure]
    move = (lambda value: value * (1 + offset / 100)) if unit == "%" else (
        lambda value: value + offset)
    figures = {name: list(value) if isinstance(value, list) else value
               for name, value in TYPICAL.items()}
    if isinstance(figures[figure], list):
        figures[figure][leg or 0] = move(figures[figure][leg or 0])
    else:
        figures[figure] = move(figures[figure])
    return figures


@pytest.mark.parametrize("figure, offset, passes", EDGES)
def test_limit_edges(figure, offset, passes):
    rows = compare.judge({27: shifted(figure, offset)}, {27: TYPICAL})
    failed = [row for row in rows if not row.passed]
    if passes:
        assert not failed
    else:
        assert [(row.figure, row.leg) for row in failed] == [
            (figure, 0 if isinstance(TYPICAL[figure], list) else None)]


def test_limit_on_the_last_leg():
    rows = compare.judge({27: shifted("ileg_ua", -2.1, leg=3)}, {27: TYPICAL})
    assert [(row.figure, row.leg) for row in rows if not row.passed] == [("ileg_ua", 3)]


def test_every_temperature_is_judged():
    rows = compare.judge({temp: TYPICAL for temp in TEMPS}, {temp: TYPICAL for temp in TEMPS})
    assert sorted({row.temp for row in rows}) == sorted(TEMPS)
    assert all(row.passed for row in rows)


@pytest.mark.parametrize("model_figures, extracted_figures, says", [
    ({k: v for k, v in TYPICAL.items() if k != "knee_v"}, TYPICAL, "model has no knee_v"),
    (TYPICAL, {k: v for k, v in TYPICAL.items() if k != "overhead_ua"}, "extracted block has no"),
    ({**TYPICAL, "ileg_ua": [9.28] * 3}, TYPICAL, "3 legs in the model"),
    ({**TYPICAL, "rout_mohm": 409.0}, TYPICAL, "one value against a list"),
    (TYPICAL, {**TYPICAL, "overhead_ua": 0.0}, "is 0"),
])
def test_judge_refuses_incomplete(model_figures, extracted_figures, says):
    with pytest.raises(compare.CompareError, match=says):
        compare.judge({27: model_figures}, {27: extracted_figures})


# ---------------------------------------------------------------------------
# limits of the supply ramp
# ---------------------------------------------------------------------------
STEPS = [volt / 100 for volt in range(0, 364)]
STEPS[-1] = reference.SUPPLY_TOP
FINALS = {"leg0": 9.28e-6, "leg1": 9.28e-6, "leg2": 9.28e-6, "leg3": 9.28e-6, "supply": 12.1e-6}


def share(volt):
    """Off to 1.0 V, 85 % at 1.4 V, then 10 %/V through 90 % at 1.9 V to 95 % at 2.4 V, and full
    from 3.0 V. The slope at the crossing is gentle, so a shift of the curve moves its 90 % point
    and hardly its current."""
    corners = [(0.0, 0.0), (1.0, 0.0), (1.4, 0.85), (2.4, 0.95), (3.0, 1.0)]
    for (low, below), (high, above) in zip(corners, corners[1:]):
        if volt <= high:
            return below + (volt - low) / (high - low) * (above - below)
    return 1.0


def curves(changes=None):
    """Every curve against STEPS; changes maps a curve to (shift in V, factor, {volt: part of
    the final current added there})."""
    ramp = {"vdd": list(STEPS)}
    for curve, final in FINALS.items():
        shift, factor, bumps = (changes or {}).get(curve, (0, 1, {}))
        amps = [factor * final * share(volt - shift) for volt in STEPS]
        for where, part in bumps.items():
            amps[STEPS.index(where)] += part * final
        ramp[curve] = amps
    return ramp


def judge_curves(changes):
    """The failed (figure, leg) of the model's curves changed as said, and every row."""
    rows = compare.judge_ramp({27: {"ramp": curves(changes)}}, {27: {"ramp": curves()}})
    return [(row.figure, row.leg) for row in rows if not row.passed], rows


RAMP_EDGES = [
    ({"leg2": (0, 1.019, {})}, []),
    ({"leg2": (0, 1.021, {})}, [("leg_ramp_ua", 2)]),
    ({"leg2": (0, 0.981, {})}, []),
    ({"leg2": (0, 0.979, {})}, [("leg_ramp_ua", 2)]),
    ({"supply": (0, 1.021, {})}, [("supply_ramp_ua", None)]),
    ({"supply": (0, 0.979, {})}, [("supply_ramp_ua", None)]),
    ({"leg1": (0.099, 1, {})}, []),
    ({"leg1": (0.101, 1, {})}, [("leg_on_v", 1)]),
    ({"leg1": (-0.099, 1, {})}, []),
    ({"leg1": (-0.101, 1, {})}, [("leg_on_v", 1)]),
    ({"supply": (0.101, 1, {})}, [("supply_on_v", None)]),
    ({"supply": (-0.101, 1, {})}, [("supply_on_v", None)]),
]


@pytest.mark.parametrize("changes, fails", RAMP_EDGES)
def test_ramp_limit_edges(changes, fails):
    failed, _ = judge_curves(changes)
    assert failed == fails


@pytest.mark.parametrize("bumps, worst, at, passes", [
    ({2.5: 0.015, 3.0: -0.021}, -2.1, 3.0, False),
    ({2.5: -0.021, 3.0: 0.015}, -2.1, 2.5, False),
    ({2.5: 0.019, 3.0: -0.010}, 1.9, 2.5, True),
    ({2.5: -0.010, 3.0: 0.019}, 1.9, 3.0, True),
])
def test_ramp_picks_the_worst_point(bumps, worst, at, passes):
    _, rows = judge_curves({"leg0": (0, 1, bumps)})
    row = next(row for row in rows if row.figure == "leg_ramp_ua" and row.leg == 0)
    assert row.deviation == pytest.approx(worst, abs=1e-9)
    assert row.at == pytest.approx(at) and row.passed == passes


@pytest.mark.parametrize("shifts, fails", [
    ({"leg0": 0.05, "leg3": 0.101}, [("leg_on_v", 3)]),
    ({"leg0": 0.101, "leg3": 0.05}, [("leg_on_v", 0)]),
])
def test_ramp_judges_each_leg(shifts, fails):
    failed, _ = judge_curves({curve: (shift, 1, {}) for curve, shift in shifts.items()})
    assert failed == fails


def test_ramp_ignores_points_far_from_the_final():
    """A model off by 5 % of the final current where the block is under 90 % of it passes."""
    failed, _ = judge_curves({"leg0": (0, 1, {1.2: 0.05, 1.8: -0.05})})
    assert failed == []


@pytest.mark.parametrize("model_ramp, extracted_ramp, says", [
    (None, curves(), "model has no supply ramp"),
    (curves(), None, "extracted block has no supply ramp"),
    ({**curves(), "leg0": [0.0] * len(STEPS)}, curves(), "never ran"),
    ({**curves(), "supply": [12.1e-6] * len(STEPS)}, curves(), "holds no turn-on"),
    (curves(), {**curves(), "leg3": [0.0] * len(STEPS)}, "extracted final current is 0"),
    ({**curves(), "vdd": [volt / 2 for volt in STEPS]}, curves(), "outside the ramp"),
])
def test_judge_ramp_refuses_incomplete(model_ramp, extracted_ramp, says):
    model = {} if model_ramp is None else {"ramp": model_ramp}
    extracted = {} if extracted_ramp is None else {"ramp": extracted_ramp}
    with pytest.raises(reference.ReferenceError, match=says):
        compare.judge_ramp({27: model}, {27: extracted})


def test_judge_ramp_refuses_missing_temperature():
    with pytest.raises(compare.CompareError, match="no run at 125"):
        compare.judge_ramp({27: {"ramp": curves()}}, {27: {"ramp": curves()}, 125: {"ramp": curves()}})


def test_crossing_interpolates_from_the_top():
    volts = [0.0, 1.0, 1.2, 1.4, 1.6, 3.63]
    amps = [0.0, 0.95, 0.5, 0.8, 1.0, 1.0]
    assert reference.crossing(volts, amps) == pytest.approx(1.5)


def test_judge_refuses_missing_temperature():
    with pytest.raises(compare.CompareError, match="no run at 125"):
        compare.judge({27: TYPICAL}, {27: TYPICAL, 125: TYPICAL})


# ---------------------------------------------------------------------------
# model runs that must fail
# ---------------------------------------------------------------------------
def test_missing_osdi(tmp_path):
    with pytest.raises(compare.CompareError, match="no compiled model"):
        compare.run_model(tmp_path / "cascode_bias.osdi", 27, tmp_path / "run")


def test_garbled_osdi(tmp_path):
    with pytest.raises(compare.CompareError, match="ngspice exited"):
        compare.run_model(CASES / "not_osdi.txt", 27, tmp_path / "run")


def test_missing_ngspice(tmp_path):
    with pytest.raises(compare.CompareError, match="not on PATH"):
        compare.run_model(compare.OSDI, 27, tmp_path / "run", ngspice=str(tmp_path / "ngspice"))


def test_missing_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(reference.ReferenceError, match="signoff did not start"):
        reference.run_benches(tmp_path / "out", "dc", TEMPS)


# ---------------------------------------------------------------------------
# garbled results
# ---------------------------------------------------------------------------
MEASURED = ["overhead_ua = 11.9"] + ["ileg_ua = 9.28"] * 4 + ["rout_mohm = 409"] * 4
SWEEP = ["v-sweep leg0"] + [f"{volt / 100:.2f} {9.28e-6 * min(1, volt / 30):.6e}"
                            for volt in range(10, 301)]
RAMP = ["vdd " + " ".join(reference.CURVES)] + [
    f"{volt:.2f}" + "".join(f" {FINALS[curve] * share(volt):.6e}" for curve in reference.CURVES)
    for volt in STEPS]


def write_run(folder, measured=MEASURED, sweep=SWEEP, stamps=("1.0", "1.004", "1.007"),
              supply=RAMP):
    folder.mkdir(parents=True, exist_ok=True)
    if measured is not None:
        (folder / "measured.txt").write_text("".join(f"{line}\n" for line in measured))
    if sweep is not None:
        (folder / "knee.dat").write_text("\n".join(sweep) + "\n")
    if supply is not None:
        (folder / "supply.dat").write_text("".join(f"{line}\n" for line in supply))
    for name, stamp in zip(("start", "end", "after"), stamps):
        (folder / f"sweep_{name}.txt").write_text(stamp + "\n")
    return folder


def test_read_model_of_a_good_run(tmp_path):
    figures = compare.read_model(write_run(tmp_path))
    assert figures["ileg_ua"] == [9.28] * 4
    assert figures["knee_v"] == pytest.approx(0.294)
    assert figures["sweep_s"] == pytest.approx(0.001)


@pytest.mark.parametrize("measured, says", [
    (MEASURED[:-1], "3 values of rout_mohm"),
    (MEASURED[1:], "0 values of overhead_ua"),
    (["overhead_ua = "] + MEASURED[1:], "not 'name = number'"),
    (["overhead_ua = 11.9x"] + MEASURED[1:], "not 'name = number'"),
    (["overhead_ua = nan"] + MEASURED[1:], "not 'name = number'"),
    (["overhead_ua = 1e999"] + MEASURED[1:], "not finite"),
    (MEASURED + ["garbage"], "not 'name = number'"),
    ([], "empty"),
    ([""], "not 'name = number'"),
])
def test_garbled_measured(tmp_path, measured, says):
    with pytest.raises(reference.ReferenceError, match=says):
        compare.read_model(write_run(tmp_path, measured=measured))


def test_missing_measured(tmp_path):
    with pytest.raises(reference.ReferenceError, match="no file"):
        compare.read_model(write_run(tmp_path, measured=None))


@pytest.mark.parametrize("sweep, says", [
    (None, "no file"),
    (SWEEP[:1], "two points"),
    (["v-sweep leg0 leg1"] + [row + " 1e-6" for row in SWEEP[1:]], "2 currents"),
    (["time leg0"] + SWEEP[1:], "no header"),
    (SWEEP[:50] + ["0.59 x"] + SWEEP[51:], "not a number"),
    (SWEEP[:50] + ["0.59 nan"] + SWEEP[51:], "not finite"),
    (SWEEP[:50] + ["0.59"] + SWEEP[51:], "columns"),
    ([SWEEP[0]] + [row for row in SWEEP[1:] if not row.startswith("2.00 ")], "no point at 2.0"),
    ([SWEEP[0]] + [f"{volt / 100:.2f} 9.28e-06" for volt in range(10, 301)], "no knee"),
])
def test_garbled_sweep(tmp_path, sweep, says):
    with pytest.raises(reference.ReferenceError, match=says):
        compare.read_model(write_run(tmp_path, sweep=sweep))


@pytest.mark.parametrize("stamps, says", [
    (("1.0", "1.004"), "no file"),
    (("1.0", "soon", "1.007"), "not one time"),
    (("1.0", "0.9", "1.007"), "out of order"),
])
def test_garbled_stamps(tmp_path, stamps, says):
    with pytest.raises(reference.ReferenceError, match=says):
        compare.read_model(write_run(tmp_path, stamps=stamps))


def test_read_model_reads_the_ramp(tmp_path):
    figures = compare.read_model(write_run(tmp_path))
    assert figures["ramp"]["vdd"][-1] == reference.SUPPLY_TOP
    assert reference.crossing(figures["ramp"]["vdd"], figures["ramp"]["leg0"]) == (
        pytest.approx(1.9, abs=1e-4))


@pytest.mark.parametrize("supply, says", [
    (None, "no file"),
    ([], "empty"),
    (RAMP[:2], "two points"),
    (["time " + RAMP[0].removeprefix("vdd ")] + RAMP[1:], "no header starting with 'vdd'"),
    ([RAMP[0].removesuffix(" supply")] + [row.rsplit(" ", 1)[0] for row in RAMP[1:]],
     "not leg0 leg1 leg2 leg3 supply"),
    (RAMP[:100] + ["0.99 1e-6 1e-6 x 1e-6 1e-6"] + RAMP[101:], "not a number"),
    (RAMP[:100] + ["0.99 1e-6 1e-6 nan 1e-6 1e-6"] + RAMP[101:], "not finite"),
    (RAMP[:100] + ["0.99 1e-6 1e-6"] + RAMP[101:], "3 columns"),
    (RAMP[:100] + RAMP[99:100] + RAMP[101:], "does not increase"),
    (RAMP[:-1], "not from 0 to 3.63 V"),
    ([RAMP[0]] + RAMP[2:], "not from 0 to 3.63 V"),
])
def test_garbled_ramp(tmp_path, supply, says):
    with pytest.raises(reference.ReferenceError, match=says):
        compare.read_model(write_run(tmp_path, supply=supply))


def test_supply_post_prints_the_figures(tmp_path, capsys):
    write_run(tmp_path)
    assert reference.main(["--supply", str(tmp_path / "supply.dat")]) == 0
    (tmp_path / "post.log").write_text(capsys.readouterr().out)
    printed = reference.read_figures(tmp_path / "post.log", reference.SUPPLY_FIGURES)
    assert printed["supply_final_ua"] == [12.1]
    assert printed["leg_on_v"] == pytest.approx([1.9] * 4, abs=1e-4)
    assert reference.read_supply_run(tmp_path)["supply"][-1] == 12.1e-6


@pytest.mark.parametrize("supply, says", [
    (None, "no file"),
    ([RAMP[0]] + [row.rsplit(" ", 1)[0] + " 0" for row in RAMP[1:]], "never ran"),
])
def test_supply_post_fails_on_bad_data(tmp_path, capsys, supply, says):
    write_run(tmp_path, supply=supply)
    assert reference.main(["--supply", str(tmp_path / "supply.dat")]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and says in captured.err


@pytest.mark.parametrize("log, says", [
    (None, "no file"),
    ("leg_final_ua = 9.28\n", "1 values of leg_final_ua"),
    ("guard.py: vr at 1.2 V, not under 1 V\n", "guard refused"),
])
def test_supply_run_needs_its_guarded_figures(tmp_path, log, says):
    write_run(tmp_path)
    if log is not None:
        (tmp_path / "post.log").write_text(log)
    with pytest.raises(reference.ReferenceError, match=says):
        reference.read_supply_run(tmp_path)


def test_guard_refusal_is_no_figure(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("pin_ua = 0.02\nguard.py: a pin carries 0.02 uA, more than 0.01 uA\n")
    with pytest.raises(reference.ReferenceError, match="guard refused"):
        reference.read_figures(log, reference.KNEE_FIGURES)


# ---------------------------------------------------------------------------
# knee
# ---------------------------------------------------------------------------
def test_knee_interpolates_the_crossing():
    volts = [0.1, 0.2, 0.3, 2.0]
    amps = [0.5, 0.96, 1.0, 1.0]
    assert reference.knee_voltage(volts, amps) == pytest.approx(0.25)


def test_knee_ignores_a_turn_near_zero():
    volts = [0.0, 0.1, 0.2, 0.3, 2.0]
    amps = [0.99, 0.5, 0.96, 1.0, 1.0]
    assert reference.knee_voltage(volts, amps) == pytest.approx(0.25)


def test_knee_refuses_a_falling_scale():
    with pytest.raises(reference.ReferenceError, match="rise"):
        reference.knee_voltage([0.1, 0.3, 0.2, 2.0], [0.5, 1.0, 0.9, 1.0])


# ---------------------------------------------------------------------------
# fit
# ---------------------------------------------------------------------------
def test_quadratic_recovers_its_coefficients():
    temps = fit.TEMPS
    values = [fit.evaluate(2.0, 3e-3, -1e-6, temp) for temp in temps]
    assert fit.quadratic(temps, values) == pytest.approx((2.0, 3e-3, -1e-6))


def test_knee_scale_puts_the_fall_at_the_knee():
    current, resistance, knee = 9.28e-6, 409e6, 0.234
    scale = fit.knee_scale(knee, current, resistance)
    at_knee = (current + (knee - 2.0) / resistance) * math.tanh(knee / scale)
    assert at_knee / current == pytest.approx(0.98, rel=1e-9)


def test_supply_terms_recover_a_parabola():
    line, curve = 0.0365, 0.0093
    figures = {(27, vdd): {"overhead_ua": 11.9 * (1 + line * (vdd - 3.3) + curve * (vdd - 3.3) ** 2)}
               for vdd in fit.VDDS}
    assert fit.supply_terms(figures, 27) == pytest.approx((line, curve))


def test_logistic_recovers_its_midpoint_and_width():
    volts = [volt / 100 for volt in range(0, 364)]
    plateau = [9.28e-6 * (1 + 2e-4 * (volt - 3.3)) for volt in volts]
    amps = [top / (1 + math.exp(-(volt - 1.32) / 0.078)) for volt, top in zip(volts, plateau)]
    assert fit.logistic(volts, amps, plateau) == pytest.approx((1.32, 0.078))


@pytest.mark.parametrize("falling, says", [(0, "0 points"), (0.25, "does not rise")])
def test_logistic_refuses_a_ramp_without_turn_on(falling, says):
    volts = [volt / 100 for volt in range(0, 364)]
    amps = [1e-6 * (1 - falling * volt) for volt in volts]
    with pytest.raises(fit.FitError, match=says):
        fit.logistic(volts, amps, [1e-6] * len(volts))


def test_write_refuses_an_unknown_parameter(tmp_path):
    copy = tmp_path / "cascode_bias.va"
    copy.write_text(fit.MODEL.read_text())
    with pytest.raises(fit.FitError, match="0 declarations of parameter ileg_tc3"):
        fit.write({"ileg_tc3": 1.0}, copy)


def test_write_keeps_the_columns(tmp_path):
    copy = tmp_path / "cascode_bias.va"
    copy.write_text(fit.MODEL.read_text())
    fit.write({"ileg": 1.23456e-05}, copy)
    line = next(row for row in copy.read_text().splitlines() if "parameter real ileg " in row)
    original = next(row for row in fit.MODEL.read_text().splitlines()
                    if "parameter real ileg " in row)
    assert "= 1.23456e-05" in line and line.index("from") == original.index("from")


# ---------------------------------------------------------------------------
# compile
# ---------------------------------------------------------------------------
def make_model(tmp_path, **variables):
    target = tmp_path / "model" / "cascode_bias.osdi"
    words = [f"{name}={value}" for name, value in {"MODEL": target, **variables}.items()]
    done = subprocess.run(["make", "--no-print-directory", "model", *words], cwd=ROOT,
                          capture_output=True, text=True)
    return done, target


def test_make_compiles_the_model(tmp_path):
    done, target = make_model(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = compare.run_model(target, 27, tmp_path / "run")
    declared = re.search(r"parameter real ileg += (\S+)", fit.MODEL.read_text())
    assert figures["ileg_ua"] == pytest.approx([float(declared[1]) * 1e6] * 4, rel=1e-5)


def test_make_fails_without_openvaf(tmp_path):
    done, target = make_model(tmp_path, OPENVAF=tmp_path / "openvaf")
    assert done.returncode != 0
    assert not target.exists()


def test_make_fails_on_a_garbled_model(tmp_path):
    done, target = make_model(tmp_path, MODEL_SOURCE=CASES / "garbled.va")
    assert done.returncode != 0
    assert not target.exists()
