# ---------------------------------------------------------------------------
# test_recover.py  recover_us after each return of the supply, nipstack.bench.recover
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

from nipstack.bench import recover

ROOT = Path(__file__).resolve().parents[1]

US = 1e-6
RETURNS = (42 * US, 249 * US)
END = 449 * US


# ---------------------------------------------------------------------------
# waveforms
# ---------------------------------------------------------------------------
def leg(events, final=10.0):
    """Points of one leg in uA: on at 10 uA, down to 0 at each return, then a linear rise to
    `final` taking `rise` us, as (return, rise) pairs; None leaves it dead at `final`."""
    points = [(0.0, 10.0)]
    for start, rise in events:
        points.append((start - 1 * US, 10.0))
        points.append((start, 0.0))
        if rise is None:
            points.append((start + 1 * US, final))
        else:
            points.append((start + rise * US, final))
    points.append((END, final))
    return points


def write(folder: Path, legs: list[list[tuple[float, float]]]) -> Path:
    """A wrdata table of the legs on the union of their time points."""
    times = sorted({time for points in legs for time, _ in points})
    lines = ["time " + " ".join(f"leg{k}" for k in range(len(legs)))]
    for time in times:
        row = [recover.settle.value_at([t for t, _ in p], [v * 1e-6 for _, v in p], time)
               for p in legs]
        lines.append(" ".join(f"{value:.12e}" for value in [time, *row]))
    path = folder / "legs.dat"
    path.write_text("\n".join(lines) + "\n")
    return path


def measure(folder, legs, returns=RETURNS):
    times, currents = recover.settle.read_wrdata(write(folder, legs), len(legs))
    return recover.recover(times, currents, list(returns))


def quick(rise=0.5):
    return leg([(RETURNS[0], rise), (RETURNS[1], rise)])


# ---------------------------------------------------------------------------
# measured values
# ---------------------------------------------------------------------------
def test_hand_computed_times(tmp_path):
    # a linear rise over 4 us crosses 90 % at 3.6 us; over 10 us at 9 us
    results = measure(tmp_path, [leg([(RETURNS[0], 4), (RETURNS[1], 10)])] + [quick()] * 3)
    assert results[0][0][0] == pytest.approx(3.6, abs=1e-6)
    assert results[1][0][0] == pytest.approx(9.0, abs=1e-6)
    assert results[0][0][1] == pytest.approx(10.0)


@pytest.mark.parametrize("first, second", [(30, 5), (5, 30)])
def test_slowest_return_is_taken_in_either_order(tmp_path, capsys, first, second):
    path = write(tmp_path, [leg([(RETURNS[0], first), (RETURNS[1], second)])] + [quick()] * 3)
    assert recover.main(["--return", "42e-6", "--return", "249e-6", str(path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "recover_us = 27"
    assert f"recover1_us = {first * 0.9:g}" in out and f"recover2_us = {second * 0.9:g}" in out


@pytest.mark.parametrize("slow_leg", [0, 3])
def test_slowest_leg_is_taken_in_either_place(tmp_path, slow_leg):
    legs = [quick()] * 4
    legs[slow_leg] = leg([(RETURNS[0], 20), (RETURNS[1], 0.5)])
    results = measure(tmp_path, legs)
    assert max(time for time, _ in results[0]) == pytest.approx(18.0, abs=1e-6)


@pytest.mark.parametrize("rise, expected", [(55.4, 49.86), (55.7, 50.13)])
def test_times_either_side_of_the_row(tmp_path, rise, expected):
    results = measure(tmp_path, [leg([(RETURNS[0], 0.5), (RETURNS[1], rise)])] + [quick()] * 3)
    assert results[1][0][0] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("final, expected", [(1.99, 200.0), (2.01, 0.9)])
def test_dead_leg_after_the_cut(tmp_path, final, expected):
    # a leg that ends under 2 uA has not come back: the whole window counts
    dead = leg([(RETURNS[0], 0.5), (RETURNS[1], 1)], final=final)
    results = measure(tmp_path, [dead] + [quick()] * 3)
    assert results[1][0][0] == pytest.approx(expected, abs=1e-6)
    assert results[1][0][1] == pytest.approx(final)


def test_final_is_read_at_the_end_of_each_window(tmp_path):
    # a leg drifting from 10 to 20 uA between the returns: final at 242 us is 10 + 10 * 199.5/206.5
    drift = [(0.0, 10.0), (41 * US, 10.0), (42 * US, 0.0), (42.5 * US, 10.0), (249 * US, 20.0),
             (END, 20.0)]
    results = measure(tmp_path, [drift] + [quick()] * 3)
    assert results[0][0][1] == pytest.approx(10 + 10 * 199.5 / 206.5, rel=1e-9)


@pytest.mark.parametrize("dead, expected", [("2e-6", "200"), ("1.5e-6", "0.9")])
def test_dead_threshold_by_option(tmp_path, capsys, dead, expected):
    dead_leg = leg([(RETURNS[0], 0.5), (RETURNS[1], 1)], final=1.99)
    path = write(tmp_path, [dead_leg] + [quick()] * 3)
    assert recover.main(["--dead", dead, "--return", "42e-6", "--return", "249e-6",
                         str(path)]) == 0
    assert f"recover2_us = {expected}" in capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("run_after, message", [("150e-6", None), ("200e-6", None),
                                                ("200.1e-6", "at least"),
                                                ("207.1e-6", "inside the window")])
def test_window_by_option(tmp_path, capsys, run_after, message):
    # the run ends 200 us after the second return, which comes 207 us after the first
    path = write(tmp_path, [quick()] * 4)
    code = recover.main(["--run-after", run_after, "--return", "42e-6", "--return", "249e-6",
                         str(path)])
    out, err = capsys.readouterr()
    if message is None:
        assert code == 0 and out.splitlines()[0] == "recover_us = 0.45"
    else:
        assert code == 1 and out == "" and message in err


def test_fraction_by_option(tmp_path):
    # a linear rise over 4 us crosses half its final current at 2 us
    results = recover.recover(*recover.settle.read_wrdata(
        write(tmp_path, [leg([(RETURNS[0], 4), (RETURNS[1], 4)])] + [quick()] * 3)),
        list(RETURNS), fraction=0.5)
    assert [legs[0][0] for legs in results] == pytest.approx([2.0, 2.0], abs=1e-6)


@pytest.mark.parametrize("flags", [["--dead=-1"], ["--fraction", "1.1"],
                                   ["--run-after=-2e-4"], ["--legs", "0"]])
def test_leg_option_out_of_range_fails(tmp_path, capsys, flags):
    path = write(tmp_path, [quick()] * 4)
    assert recover.main([*flags, "--return", "42e-6", str(path)]) == 1
    assert capsys.readouterr().out == ""


# ---------------------------------------------------------------------------
# inputs that must fail
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("returns, message", [
    ((), "no return"),
    ((249 * US, 42 * US), "order of time"),
    ((42 * US, 260 * US), "at least"),
    ((42 * US, 200 * US), "inside the window"),
    ((-1 * US, 249 * US), "before the first time point"),
])
def test_bad_returns_fail(tmp_path, returns, message):
    with pytest.raises(recover.RecoverError, match=message):
        measure(tmp_path, [quick()] * 4, returns)


@pytest.mark.parametrize("edit, message", [
    (None, "no file"),
    (lambda text: text.replace("e-05", "e-O5", 1), "not a number"),
    (lambda text: text.replace(" leg3", "", 1), "5 columns, 4 expected"),
    (lambda text: "", "is empty"),
])
def test_broken_file_fails(tmp_path, capsys, edit, message):
    path = write(tmp_path, [quick()] * 4)
    if edit is None:
        path.unlink()
    else:
        path.write_text(edit(path.read_text()))
    assert recover.main(["--return", "42e-6", "--return", "249e-6", str(path)]) == 1
    out, err = capsys.readouterr()
    assert out == "" and message in err


def test_script_as_signoff_runs_it(tmp_path):
    write(tmp_path, [quick()] * 4)
    result = subprocess.run(
        [sys.executable, "-m", "nipstack.bench.recover", "--return", "42e-6", "--return",
         "249e-6", "legs.dat"], cwd=ROOT, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
        capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "recover_us = 0.45"
