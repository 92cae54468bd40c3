# ---------------------------------------------------------------------------
# test_cascode_bias_plots.py  cascode_bias datasheet plots from case runs
# ---------------------------------------------------------------------------
import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "cascode_bias_plots"
spec = importlib.util.spec_from_file_location("cascode_bias_plots",
                                              ROOT / "doc" / "cascode_bias_plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

GIT = ["git", "-c", "user.name=case", "-c", "user.email=case@example.invalid",
       "-c", "init.defaultBranch=main"]


def has_matplotlib():
    return importlib.util.find_spec("matplotlib") is not None


# ---------------------------------------------------------------------------
# case trees
# ---------------------------------------------------------------------------
def git(repo, *args):
    return subprocess.run([*GIT, *args], cwd=repo, check=True, capture_output=True,
                          text=True).stdout.strip()


def make_root(tmp_path):
    """A project tree with both runs in build/, committed with build/ ignored."""
    root = tmp_path / "root"
    shutil.copytree(CASE / "project", root)
    shutil.copytree(CASE / "run", root / plots.RUN_DIR)
    shutil.copytree(CASE / "iv", root / plots.IV_DIR)
    (root / plots.NETLIST).parent.mkdir(parents=True)
    shutil.copy(CASE / "netlist.spice", root / plots.NETLIST)

    # The project ignores *.log, so the case keeps each sample's guard log as post.log.txt.
    for log in (root / plots.RUN_DIR).rglob("post.log.txt"):
        log.rename(log.with_name("post.log"))

    (root / ".gitignore").write_text("build/\n")
    git(root, "init", "-q")
    git(root, "add", "-A")
    git(root, "commit", "-qm", "case runs")
    return root


def run_dir(root):
    return root / plots.RUN_DIR


def values(root):
    return plots.read_values(run_dir(root) / "spec" / "values.csv")


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# ---------------------------------------------------------------------------
# picks
# ---------------------------------------------------------------------------
def test_slowest_point_in_both_orders():
    rows = plots.read_values(CASE / "run" / "spec" / "values.csv")
    startup = [row for row in rows if row["row"] == plots.STARTUP_ROW]
    for ordered in (sorted(startup, key=lambda row: row["value"]),
                    sorted(startup, key=lambda row: -row["value"])):
        slowest, tied, points = plots.slowest_point(ordered)
        assert (slowest["where"], slowest["value"], tied, points) == \
            ("ss_rhigh temp=-40 vdd=2.97", 12.5, 1, 3)


def test_slowest_tie_takes_the_first_in_file_order():
    points = ("tt temp=-40 vdd=2.97", "tt temp=27 vdd=3.3", "ff_rlow temp=125 vdd=3.63")
    rows = [{"row": plots.STARTUP_ROW, "where": where, "value": 0.0} for where in points]
    slowest, tied, points = plots.slowest_point(rows)
    assert (slowest["where"], tied, points) == ("tt temp=-40 vdd=2.97", 3, 3)


def test_worst_sigma_in_both_orders():
    rows = plots.read_values(CASE / "run" / "spec" / "values.csv")
    mismatch = [row for row in rows if row["row"] in plots.MISMATCH_ROWS]
    for ordered in (sorted(mismatch, key=lambda row: row["value"]),
                    sorted(mismatch, key=lambda row: -row["value"])):
        where, count, sigmas = plots.worst_sigma_point(ordered)
        assert (where, count) == ("tt temp=27", 3)
        assert sigmas == {"mismatch_01": 1.0, "mismatch_02": 2.0, "mismatch_03": 0.5}


def test_worst_sigma_on_another_row_moves_the_point():
    rows = plots.read_values(CASE / "run" / "spec" / "values.csv")
    for row in rows:
        if row["row"] == "mismatch_01" and row["where"].startswith("ss_rhigh"):
            row["value"] = 2.5
    where, _, sigmas = plots.worst_sigma_point(rows)
    assert where == "ss_rhigh temp=-40"
    assert sigmas == {"mismatch_01": 2.5, "mismatch_02": 0.5, "mismatch_03": 1.0}


@pytest.mark.parametrize("where, folder", [
    ("tt temp=-40 vdd=2.97", "tt_temp_-40_vdd_2.97"),
    ("tt temp=27.0 vdd=3.3", "tt_temp_27.0_vdd_3.3"),
    ("sf_rhigh temp=-40", "sf_rhigh_temp_-40"),
])
def test_folder_names(where, folder):
    assert plots.folder_name(where) == folder


# ---------------------------------------------------------------------------
# loading
# ---------------------------------------------------------------------------
def test_case_runs_load(tmp_path):
    root = make_root(tmp_path)
    startup = plots.load_startup(run_dir(root), values(root))
    assert startup.where == "ss_rhigh temp=-40 vdd=2.97"
    assert startup.settle_us == pytest.approx(12.5)
    assert startup.final == pytest.approx([10e-6] * 4)

    mismatch = plots.load_mismatch(run_dir(root), values(root))
    assert mismatch.samples["mismatch_02"] == [2.0, -2.0, 0.0]

    curves = plots.load_iv(root / plots.IV_DIR, root / plots.NETLIST)
    assert list(curves) == list(plots.CORNERS)
    assert curves["tt"][0] == [0.0, 0.5, 1.0, 2.0, 3.0]


@pytest.mark.parametrize("missing", [
    "spec/values.csv",
    "spec/ramp_1us/ss_rhigh_temp_-40_vdd_2.97/legs.dat",
    "spec/mc/tt_temp_27_sample_2/post.log",
])
def test_missing_run_file_fails(tmp_path, missing):
    root = make_root(tmp_path)
    (run_dir(root) / missing).unlink()
    with pytest.raises(plots.PlotError, match="no file"):
        rows = values(root)
        plots.load_startup(run_dir(root), rows)
        plots.load_mismatch(run_dir(root), rows)


@pytest.mark.parametrize("missing", ["spec/iv/fs_rhigh/iv.dat", "spec/iv/ss_rlow/run.sp"])
def test_missing_iv_file_fails(tmp_path, missing):
    root = make_root(tmp_path)
    (root / plots.IV_DIR / missing).unlink()
    with pytest.raises(plots.PlotError, match="no file"):
        plots.load_iv(root / plots.IV_DIR, root / plots.NETLIST)


@pytest.mark.parametrize("row", ["startup_1us", "mismatch_02"])
def test_missing_row_fails(tmp_path, row):
    root = make_root(tmp_path)
    path = run_dir(root) / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith(row + ",")))
    with pytest.raises(plots.PlotError, match=f"no row {row}"):
        rows = values(root)
        plots.load_startup(run_dir(root), rows)
        plots.load_mismatch(run_dir(root), rows)


@pytest.mark.parametrize("file, old, new, message", [
    ("spec/values.csv", "12.5,us", "12.5us,us", "not a number"),
    ("spec/values.csv", "rout,tt temp=27 vdd=3.3,300.5,MOhm,schematic", "rout,tt", "2 fields"),
    ("spec/ramp_1us/ss_rhigh_temp_-40_vdd_2.97/legs.dat", "5.5e-06 9.0e-06", "5.5e-06 9.0e-0x",
     "not a number"),
    ("spec/mc/tt_temp_27_sample_3/post.log", "mismatch_02_pct = 0", "mismatch_02_pct = 0.0.1",
     "not a number"),
    ("spec/mc/tt_temp_27_sample_1/post.log", "mismatch_03_pct = 0.5\n", "", "0 values"),
])
def test_garbled_run_line_fails(tmp_path, file, old, new, message):
    root = make_root(tmp_path)
    edit(run_dir(root) / file, old, new)
    with pytest.raises(plots.PlotError, match=message):
        rows = values(root)
        plots.load_startup(run_dir(root), rows)
        plots.load_mismatch(run_dir(root), rows)


@pytest.mark.parametrize("old, new, message", [
    (" 2.0 ", " 2.0 1e-06 ", "3 columns"),
    (" 2.0 ", " nan ", "not a number"),
    (" 3.0 ", " 2.5 ", "does not run"),
    ("v-sweep leg0", "v-sweep leg0 leg1", "header"),
])
def test_garbled_iv_line_fails(tmp_path, old, new, message):
    root = make_root(tmp_path)
    edit(root / plots.IV_DIR / "spec/iv/sf_rlow/iv.dat", old, new)
    with pytest.raises(plots.PlotError, match=message):
        plots.load_iv(root / plots.IV_DIR, root / plots.NETLIST)


@pytest.mark.parametrize("old, new", [("27 C", "125 C"), ("3.3 V", "3.63 V"), ("sf,", "fs,"),
                                      (", res low, cap low", "")])
def test_iv_at_other_conditions_fails(tmp_path, old, new):
    root = make_root(tmp_path)
    edit(root / plots.IV_DIR / "spec/iv/sf_rlow/run.sp", old, new)
    with pytest.raises(plots.PlotError, match="run at|not the title"):
        plots.load_iv(root / plots.IV_DIR, root / plots.NETLIST)


def test_iv_of_another_netlist_fails(tmp_path):
    root = make_root(tmp_path)
    edit(root / plots.NETLIST, "R1 VDD VSS 1k", "R1 VDD VSS 2k")
    with pytest.raises(plots.PlotError, match="again"):
        plots.load_iv(root / plots.IV_DIR, root / plots.NETLIST)


def test_samples_of_another_sigma_fail(tmp_path):
    root = make_root(tmp_path)
    edit(run_dir(root) / "spec/mc/tt_temp_27_sample_3/post.log", "mismatch_01_pct = 1",
         "mismatch_01_pct = 1.1")
    with pytest.raises(plots.PlotError, match="give sigma"):
        plots.load_mismatch(run_dir(root), values(root))


def test_missing_sample_folder_fails(tmp_path):
    root = make_root(tmp_path)
    shutil.rmtree(run_dir(root) / "spec/mc/tt_temp_27_sample_3")
    with pytest.raises(plots.PlotError, match="holds 2 samples"):
        plots.load_mismatch(run_dir(root), values(root))


def test_waveform_of_another_settling_fails(tmp_path):
    root = make_root(tmp_path)
    edit(run_dir(root) / "spec/values.csv", "12.5,us", "12.6,us")
    with pytest.raises(plots.PlotError, match="not of this table"):
        plots.load_startup(run_dir(root), values(root))


# ---------------------------------------------------------------------------
# commits
# ---------------------------------------------------------------------------
def test_clean_tree_names_head(tmp_path):
    root = make_root(tmp_path)
    head = git(root, "rev-parse", "--short", "HEAD")
    assert plots.iv_commit(root) == head
    assert plots.run_commit(root, run_dir(root)) == head


@pytest.mark.parametrize("path", ["blocks/cascode_bias/benches/iv.sp",
                                  "blocks/cascode_bias/design.py", "nipstack/library.txt"])
def test_changed_iv_input_is_refused(tmp_path, path):
    root = make_root(tmp_path)
    (root / path).write_text("changed\n")
    with pytest.raises(plots.PlotError, match=path):
        plots.iv_commit(root)


def test_untracked_library_file_is_refused(tmp_path):
    root = make_root(tmp_path)
    (root / "nipstack" / "new.py").write_text("# new\n")
    with pytest.raises(plots.PlotError, match="nipstack/new.py"):
        plots.iv_commit(root)
    with pytest.raises(plots.PlotError, match="nipstack/new.py"):
        plots.run_commit(root, run_dir(root))


def test_changed_bench_of_the_run_is_refused(tmp_path):
    root = make_root(tmp_path)
    (root / "blocks/cascode_bias/benches/ramp_1us.sp").write_text("ramp_1us: changed\n.end\n")
    git(root, "commit", "-qam", "bench changed after the run")
    with pytest.raises(plots.PlotError, match="ramp_1us.sp"):
        plots.run_commit(root, run_dir(root))


def test_rebuilt_netlist_is_refused(tmp_path):
    root = make_root(tmp_path)
    edit(root / plots.NETLIST, "stand-in", "rebuilt")
    with pytest.raises(plots.PlotError, match="no longer"):
        plots.run_commit(root, run_dir(root))


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
@pytest.mark.skipif(not has_matplotlib(), reason="matplotlib is not installed")
def test_images_are_written(tmp_path):
    root = make_root(tmp_path)
    assert plots.main(["--root", str(root)]) == 0
    for name in ("iv", "startup", "mismatch"):
        data = (root / plots.IMAGES / f"cascode_bias_{name}.png").read_bytes()
        assert data.startswith(b"\x89PNG")
        assert len(data) < 80 * 1024


def test_no_image_from_partial_data(tmp_path, capsys):
    root = make_root(tmp_path)
    (root / plots.IV_DIR / "spec/iv/tt/iv.dat").unlink()
    assert plots.main(["--root", str(root)]) == 1
    assert "no file" in capsys.readouterr().err
    assert not (root / plots.IMAGES).exists()


def test_no_image_from_a_changed_tree(tmp_path, capsys):
    root = make_root(tmp_path)
    (root / "blocks/cascode_bias/design.py").write_text("# changed\n")
    assert plots.main(["--root", str(root)]) == 1
    assert "design.py" in capsys.readouterr().err
    assert not (root / plots.IMAGES).exists()
