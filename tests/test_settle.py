# ---------------------------------------------------------------------------
# test_settle.py  settle_us and overshoot of every leg, nipstack.bench.settle
# ---------------------------------------------------------------------------
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from nipstack.bench import settle

# case tables
ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "settle"

spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
make_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_cases)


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
        [sys.executable, "-m", "nipstack.bench.settle", "--ramp-end", "1e-6", "cross_49_9.dat"],
        cwd=ROOT, env={"SIGNOFF_DIR": str(CASES), "PATH": "/usr/bin:/bin"},
        capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.splitlines()[0] == "settle_us = 49.9"


# ---------------------------------------------------------------------------
# the leg options
# ---------------------------------------------------------------------------
CASCODE = ["--legs", "4", "--dead", "2e-6", "--fraction", "0.9", "--run-after", "200e-6"]


@pytest.mark.parametrize("name", ["dead_under", "cross_49_9", "peak_first", "dead_spike"])
def test_cascode_bias_values_are_the_defaults(capsys, monkeypatch, name):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert run(capsys, *CASCODE, "--ramp-end", "1e-6", f"{name}.dat") == \
        run(capsys, "--ramp-end", "1e-6", f"{name}.dat")


@pytest.mark.parametrize("dead, printed", [("2e-6", "settle3_us = 200"),
                                           ("1.5e-6", "settle3_us = 90")])
def test_dead_threshold_by_option(capsys, monkeypatch, dead, printed):
    # leg 3 ends at 1.99 uA, dead under 2 uA and running over 1.5 uA
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    code, out, _ = run(capsys, "--dead", dead, "--ramp-end", "1e-6", "dead_under.dat")
    assert code == 0 and printed in out.splitlines()


def test_dead_threshold_reaches_the_overshoot(capsys, monkeypatch):
    # dead_spike's leg 3 peaks at 8 uA and ends at 1.5 uA
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    code, out, _ = run(capsys, "--dead", "1e-6", "--ramp-end", "1e-6", "dead_spike.dat")
    assert code == 0 and "peak_ratio = 5.33333" in out.splitlines()


def test_fraction_by_option():
    # leg 1 rises from 0 at 1 us to 8 uA at 48.9 us, so half of 10 uA is reached at 30.9375 us
    times, currents = settle.read_wrdata(CASES / "cross_49_9.dat")
    settle_us, _ = settle.settle(times, currents, 1e-6, fraction=0.5)
    assert settle_us == pytest.approx([0, 29.9375, 0, 0], abs=1e-6)


@pytest.mark.parametrize("run_after, passes", [("200e-6", True), ("200.1e-6", False)])
def test_least_run_by_option(capsys, monkeypatch, run_after, passes):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    code, out, err = run(capsys, "--run-after", run_after, "--ramp-end", "1e-6", "run_200.dat")
    assert (code == 0) is passes
    if not passes:
        assert out == "" and "200 us after the ramp, 200.1 us at least" in err


def test_shorter_least_run_takes_a_shorter_file(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    code, out, _ = run(capsys, "--run-after", "150e-6", "--ramp-end", "1e-6", "run_199_9.dat")
    assert code == 0 and out.splitlines()[0] == "settle_us = 9"


@pytest.mark.parametrize("flags, message", [
    (["--legs", "0"],             "at least one leg"),
    (["--dead=-1e-6"],            "not a current"),
    (["--dead", "nan"],           "not a current"),
    (["--fraction", "1"],         "not a share"),
    (["--fraction", "0"],         "not a share"),
    (["--run-after", "0"],        "not a time"),
    (["--run-after", "inf"],      "not a time"),
])
def test_leg_option_out_of_range_fails(capsys, monkeypatch, flags, message):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    code, out, err = run(capsys, *flags, "--ramp-end", "1e-6", "settled.dat")
    assert code == 1 and out == "" and message in err


@pytest.mark.parametrize("flags", [["--dead", "two"], ["--fraction", "0.9x"],
                                   ["--run-after", ""], ["--legs", "4.5"]])
def test_leg_option_not_a_number_fails(capsys, monkeypatch, flags):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    with pytest.raises(SystemExit) as stopped:
        settle.main([*flags, "--ramp-end", "1e-6", "settled.dat"])
    out, err = capsys.readouterr()
    assert stopped.value.code == 2 and out == "" and "invalid" in err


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
        [sys.executable, "-m", "nipstack.bench.settle", "--ramp-end", "1e-6", "missing.dat"],
        cwd=ROOT, env={"SIGNOFF_DIR": str(CASES), "PATH": "/usr/bin:/bin"},
        capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no file" in result.stderr
