# ---------------------------------------------------------------------------
# test_settle.py  settle_us and overshoot of the cascode_bias ramp benches
# ---------------------------------------------------------------------------
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

# script and case tables
ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "blocks" / "cascode_bias" / "benches" / "settle.py"
CASES = ROOT / "tests" / "cases" / "settle"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


settle = load("settle", SCRIPT)
make_cases = load("make_cases", CASES / "make_cases.py")


def measure(name, ramp_end=1e-6, legs=4):
    times, currents = settle.read_wrdata(CASES / f"{name}.dat", legs)
    return settle.settle(times, currents, ramp_end)


# ---------------------------------------------------------------------------
# measured values
# ---------------------------------------------------------------------------
# case, per-leg settle_us, per-leg final_ua
GOOD = [
    ("settled",     [0, 0, 0, 0],           [10, 10, 10, 10]),
    ("dead_under",  [0, 0, 0, 200],         [10, 10, 10, 1.99]),
    ("dead_over",   [0, 0, 0, 90],          [10, 10, 10, 2.01]),
    ("cross_49_9",  [0, 49.9, 0, 0],        [10, 10, 10, 10]),
    ("cross_50_1",  [0, 50.1, 0, 0],        [10, 10, 10, 10]),
    ("recross",     [0, 0, 32.5, 0],        [10, 10, 10, 10]),
    ("ringing",     [0, 0, 0, 25 + 2 / 3],  [10, 10, 10, 10]),
    ("slow_first",  [36, 0, 0, 9],          [10, 10, 10, 10]),
    ("slow_last",   [9, 0, 0, 36],          [10, 10, 10, 10]),
    ("run_200",     [9, 9, 9, 9],           [10, 10, 10, 10]),
]


@pytest.mark.parametrize("name, expected, finals", GOOD, ids=[case[0] for case in GOOD])
def test_legs(name, expected, finals):
    settle_us, final_ua = measure(name)
    assert settle_us == pytest.approx(expected, abs=1e-6)
    assert final_ua == pytest.approx(finals, abs=1e-9)


def test_hand_computed_crossing():
    settle_us, final_ua = measure("exact", ramp_end=3e-6)
    assert settle_us[0] == pytest.approx(6.125, abs=1e-9)
    assert settle_us[1:] == [0, 0, 0]
    assert final_ua == pytest.approx([10, 10, 10, 10], abs=1e-9)


# 1.2 ms - 1 ms is 2e-4 less 3e-20 in binary, and must still count as 200 us
def test_ramp_1ms_run_of_200_us():
    settle_us, _ = measure("ramp_1ms_200", ramp_end=1e-3)
    assert settle_us == pytest.approx([0, 16, 0, 0], abs=1e-6)


def test_ramp_1ms_run_short_of_200_us_fails():
    with pytest.raises(settle.SettleError, match="199.9 us after the ramp"):
        measure("ramp_1ms_199_9", ramp_end=1e-3)


def test_three_legs_by_option():
    settle_us, _ = measure("three_legs", legs=3)
    assert settle_us == pytest.approx([36, 0, 0], abs=1e-6)


# ---------------------------------------------------------------------------
# overshoot
# ---------------------------------------------------------------------------
def overshoot(name):
    times, currents = settle.read_wrdata(CASES / f"{name}.dat")
    return settle.overshoot(times, currents)


# case, per-leg peak_ratio, per-leg over110_us
OVERSHOOT = [
    ("settled",      [1, 1, 1, 1],        [0, 0, 0, 0]),
    ("peak_first",   [1.3, 1, 1, 1.2],    [4, 0, 0, 3]),
    ("peak_last",    [1.2, 1, 1, 1.3],    [3, 0, 0, 4]),
    ("over_110_1",   [1, 1.101, 1, 1],    [0, 0.06 / 1.01, 0, 0]),
    ("over_109_9",   [1, 1.099, 1, 1],    [0, 0, 0, 0]),
    ("dead_under",   [1, 1, 1, 0],        [0, 0, 0, 0]),
    ("dead_over",    [1, 1, 1, 1],        [0, 0, 0, 0]),
    ("dead_spike",   [1, 1, 1, 0],        [0, 0, 0, 0]),
    ("live_spike",   [1, 1, 1, 2],        [0, 0, 0, 8.1]),
    ("ringing",      [1, 1, 1, 1.2],      [0, 0, 0, 19.25 + 10 / 7]),
]


@pytest.mark.parametrize("name, ratios, times", OVERSHOOT, ids=[case[0] for case in OVERSHOOT])
def test_overshoot_of_each_leg(name, ratios, times):
    peak_ratio, over110_us = overshoot(name)
    assert peak_ratio == pytest.approx(ratios, abs=1e-9)
    assert over110_us == pytest.approx(times, abs=1e-9)


# the longest time is leg 1's two bumps together, 3 us each, not leg 2's one 4.5 us bump
def test_hand_computed_overshoot():
    peak_ratio, over110_us = overshoot("overshoot_exact")
    assert peak_ratio == pytest.approx([1, 1.2, 1.4, 1], abs=1e-9)
    assert over110_us == pytest.approx([0, 6, 4.5, 0], abs=1e-9)


def test_time_over_a_threshold():
    times, values = [0, 1, 3, 4, 6], [0, 2, 2, 0, 4]
    assert settle.time_over(times, values, 1) == pytest.approx(0.5 + 2 + 0.5 + 1.5)
    assert settle.time_over(times, values, 4) == 0


def test_cases_match_their_script(tmp_path):
    names = make_cases.write_cases(tmp_path)
    assert len(names) == 31
    for name in names:
        committed = (CASES / f"{name}.dat").read_text()
        assert (tmp_path / f"{name}.dat").read_text() == committed, name


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def run(capsys, *argv):
    code = settle.main(list(argv))
    out, err = capsys.readouterr()
    return code, out, err


@pytest.mark.parametrize("name", ["slow_first", "slow_last"])
def test_slowest_leg_is_the_figure(capsys, monkeypatch, name):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    code, out, err = run(capsys, "--ramp-end", "1e-6", f"{name}.dat")
    assert code == 0 and err == ""
    lines = out.splitlines()
    assert lines[0] == "settle_us = 36"
    assert lines[1:5] == ["final_ua = 10"] * 4
    each = ["36", "0", "0", "9"] if name == "slow_first" else ["9", "0", "0", "36"]
    assert lines[5:9] == [f"settle{leg}_us = {value}" for leg, value in enumerate(each)]
    assert lines[9:] == ["peak_ratio = 1", "over110_us = 0"]


@pytest.mark.parametrize("name", ["peak_first", "peak_last"])
def test_largest_overshoot_is_the_figure(capsys, monkeypatch, name):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    code, out, err = run(capsys, "--ramp-end", "1e-6", f"{name}.dat")
    assert code == 0 and err == ""
    lines = out.splitlines()
    assert lines[9:] == ["peak_ratio = 1.3", "over110_us = 4"]
    assert [line.split(" = ")[0] for line in lines].count("peak_ratio") == 1


@pytest.mark.parametrize("name, printed", [("over_110_1", ["peak_ratio = 1.101",
                                                           "over110_us = 0.0594059"]),
                                           ("over_109_9", ["peak_ratio = 1.099",
                                                           "over110_us = 0"]),
                                           ("dead_spike", ["peak_ratio = 1",
                                                           "over110_us = 0"])])
def test_overshoot_figures_printed(capsys, monkeypatch, name, printed):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    code, out, _ = run(capsys, "--ramp-end", "1e-6", f"{name}.dat")
    assert code == 0 and out.splitlines()[-2:] == printed


def test_file_from_cwd_without_signoff_dir(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(CASES)
    code, out, _ = run(capsys, "--ramp-end", "1e-6", "dead_under.dat")
    assert code == 0 and out.splitlines()[0] == "settle_us = 200"


def test_absolute_file_ignores_signoff_dir(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, out, _ = run(capsys, "--ramp-end", "1e-6", str(CASES / "cross_50_1.dat"))
    assert code == 0 and out.splitlines()[0] == "settle_us = 50.1"


def test_script_as_signoff_runs_it():
    result = subprocess.run(
        [sys.executable, str(SCRIPT.relative_to(ROOT)), "--ramp-end", "1e-6", "cross_49_9.dat"],
        cwd=ROOT, env={"SIGNOFF_DIR": str(CASES), "PATH": "/usr/bin:/bin"},
        capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.splitlines()[0] == "settle_us = 49.9"


# ---------------------------------------------------------------------------
# inputs that must fail
# ---------------------------------------------------------------------------
BROKEN = [
    ("missing",        "no file"),
    ("empty",          "is empty"),
    ("header_only",    "fewer than two time points"),
    ("garbled",        "not a number"),
    ("nan",            "not finite"),
    ("short_row",      "4 columns, 5 expected"),
    ("time_repeated",  "does not increase"),
    ("blank_line",     "7: blank line"),
    ("three_legs",     "3 currents where 4 legs"),
    ("no_names",       "wr_vecnames"),
    ("two_scales",     "wr_singlescale"),
    ("run_199_9",      "199.9 us after the ramp"),
]


@pytest.mark.parametrize("name, message", BROKEN, ids=[case[0] for case in BROKEN])
def test_broken_input_fails(capsys, monkeypatch, name, message):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    code, out, err = run(capsys, "--ramp-end", "1e-6", f"{name}.dat")
    assert code == 1
    assert out == ""
    assert message in err


@pytest.mark.parametrize("name", ["missing", "garbled"])
def test_no_overshoot_from_a_broken_file(capsys, monkeypatch, name):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    code, out, _ = run(capsys, "--ramp-end", "1e-6", f"{name}.dat")
    assert code == 1
    assert "peak_ratio" not in out and "over110_us" not in out
    with pytest.raises(settle.SettleError):
        overshoot(name)


def test_negative_ramp_end_fails(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    code, out, err = run(capsys, "--ramp-end=-1e-6", "settled.dat")
    assert code == 1 and out == "" and "not a time" in err


def test_script_fails_as_signoff_runs_it():
    result = subprocess.run(
        [sys.executable, str(SCRIPT.relative_to(ROOT)), "--ramp-end", "1e-6", "missing.dat"],
        cwd=ROOT, env={"SIGNOFF_DIR": str(CASES), "PATH": "/usr/bin:/bin"},
        capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no file" in result.stderr
