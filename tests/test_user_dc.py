# ---------------------------------------------------------------------------
# test_user_dc.py  the user's DC deck of cascode_bias on the extracted block
# ---------------------------------------------------------------------------
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from nipstack.bench import wrdata

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "blocks" / "cascode_bias" / "user_dc.sp"
PATCH = ROOT / "tests" / "faults" / "user_dc_vr_bound.patch"
POINTS = 34


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The block's netlist as `signoff extract` writes it, in a folder of the test's own."""
    folder = tmp_path_factory.mktemp("user_dc_extracted")
    done = subprocess.run(["signoff", "extract", "signoff/cascode_bias.toml", "--out",
                           str(folder / "log"), "--to", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    netlist = folder / "cascode_bias.spice"
    assert netlist.is_file()
    return netlist


def run_deck(folder: Path, netlist: Path, patch: Path | None = None):
    """The deck copied beside the netlist and run as a user runs it, with no start-up file."""
    folder.mkdir()
    shutil.copy(DECK, folder / "user_dc.sp")
    shutil.copy(netlist, folder / "cascode_bias.spice")
    if patch is not None:
        done = subprocess.run(["patch", "--no-backup-if-mismatch", "user_dc.sp", str(patch)],
                              cwd=folder, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SPICE_")}
    environment["HOME"] = str(folder)
    done = subprocess.run(["ngspice", "-b", "user_dc.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout + done.stderr, wrdata.read(folder / "user_dc.dat", "v-sweep")


def test_sweep_finds_the_powered_state(tmp_path, extracted):
    log, columns = run_deck(tmp_path / "clean", extracted)
    assert f"user_dc: 0 false points of {POINTS}" in log
    assert len(columns["v-sweep"]) == POINTS
    assert columns["v-sweep"][0] == pytest.approx(0.0, abs=1e-12)

    # OUT0 at 0 V, the point where a sweep from nothing once landed on vr at 23.6 kV
    assert 0 < columns["vr"][0] < 1
    for leg in ("leg1", "leg2", "leg3"):
        assert 2e-6 < columns[leg][0] < 40e-6
    assert abs(columns["leg0"][0]) < 1e-6

    # leg 0 itself runs once its cascode is saturated
    at_two = columns["v-sweep"].index(min(columns["v-sweep"], key=lambda volts: abs(volts - 2)))
    assert columns["leg0"][at_two] == pytest.approx(columns["leg1"][at_two], rel=1e-3)


def test_check_names_each_false_point(tmp_path, extracted):
    # with the vr bound under the powered state's vr, every point must be called false
    log, _ = run_deck(tmp_path / "planted", extracted, PATCH)
    assert f"user_dc: {POINTS} false points of {POINTS}" in log
    assert log.count("user_dc: not the powered state at OUT0 =") == POINTS
