# ---------------------------------------------------------------------------
# test_mc_fallback.py  the mc bench's supply-ramp fallback, run by signoff
# ---------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

from nipstack.bench import guard

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "blocks" / "cascode_bias" / "benches" / "mc.sp"
PATCH = ROOT / "tests" / "faults" / "mc_op_refused.patch"
NOTE = "mc: the operating point from the nodesets is outside the guard's bounds"

CONFIG = """\
include = "signoff/cascode_bias.toml"
name = "cascode_bias_{name}"

[[bench]]
name = "mc_copy"
deck = "{deck}"
post = "build/venv/bin/python -m nipstack.bench.guard --nets vbn,vcas,vbp,vbr,vr,vst,vbpc --under vr=1 --range leg_ua=2:40 --require leg_ua --scale point,time nets.dat measured.txt"

[[spec]]
name = "copy_mismatch"
figure = "mc_copy.mismatch_01_pct"
max = 100
unit = "%"
samples = 2
statistic = "sigma"
corners = ["tt"]
at = {{temp = [27]}}
"""


def run_copy(tmp_path: Path, name: str, patch: Path | None):
    """Two samples of a copy of the mc deck on the schematic at tt, 27 C; figures and logs."""
    folder = tmp_path / name
    folder.mkdir()
    deck = folder / "mc.sp"
    shutil.copy(DECK, deck)
    if patch is not None:
        done = subprocess.run(["patch", "--no-backup-if-mismatch", str(deck), str(patch)],
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    config = folder / "config.toml"
    config.write_text(CONFIG.format(name=name, deck=deck))
    out = folder / "out"
    done = subprocess.run(["signoff", "sim", str(config), "mc_copy", "--corner", "tt",
                           "--schematic", "--samples", "2", "-j", "1", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    samples = {}
    for run in sorted((out / "spec" / "mc_copy").iterdir()):
        figures = guard.read_printed(run / "post.log")
        samples[run.name] = (figures, (run / "run.log").read_text())
    assert len(samples) == 2
    return samples


@pytest.fixture(scope="module")
def both(tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("mc_fallback")
    return run_copy(tmp_path, "op", None), run_copy(tmp_path, "ramp", PATCH)


def test_operating_point_is_taken_where_the_guard_accepts_it(both):
    direct, _ = both
    for figures, log in direct.values():
        assert ("ramp_fallback", 0.0) in figures
        assert NOTE not in log


def test_refused_operating_point_falls_back_and_says_so(both):
    _, fallback = both
    for figures, log in fallback.values():
        assert ("ramp_fallback", 1.0) in figures
        assert NOTE in log
        assert [name for name, _ in figures].count("drift_pct") == 4


def test_fallback_reads_the_same_sample(both):
    # the ramp's end and the operating point are one state of one sample
    direct, fallback = both
    for sample in direct:
        first = dict((name, value) for name, value in direct[sample][0] if "mismatch" in name)
        second = dict((name, value) for name, value in fallback[sample][0] if "mismatch" in name)
        assert first.keys() == second.keys() and len(first) == 3
        for name in first:
            assert second[name] == pytest.approx(first[name], abs=1e-3)
        legs = [value for name, value in direct[sample][0] if name == "leg_ua"]
        ramp_legs = [value for name, value in fallback[sample][0] if name == "leg_ua"]
        assert ramp_legs == pytest.approx(legs, rel=1e-4)


def test_the_two_samples_differ(both):
    # a sample of its own each: the comparison above is not of one nominal state twice
    direct, _ = both
    values = [dict(figures)["mismatch_01_pct"] for figures, _ in direct.values()]
    assert abs(values[0] - values[1]) > 0.01
