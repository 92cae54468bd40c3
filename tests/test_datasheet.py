# ---------------------------------------------------------------------------
# test_datasheet.py  datasheet generator against case runs
# ---------------------------------------------------------------------------
import hashlib
import importlib.util
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "cascode_bias_datasheet"
spec = importlib.util.spec_from_file_location("cascode_bias_datasheet",
                                              ROOT / "doc" / "cascode_bias_datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
sys.modules[spec.name] = datasheet
spec.loader.exec_module(datasheet)

# the margins run at tt, 27 C, 3.3 V
MARGINS = {
    "iref_ua": 2.35244, "r_kohm": 22.6525, "kprime_ua_per_v2": 72.008, "slope_factor_n": 2.32433,
    "gm_over_id": 12.0606, "startup_static_ua": 0.321844, "mirror_gds_ns": 395.703,
    "cascode_gm_us": 44.6341, "cascode_gmb_us": 15.2636, "cascode_gds_ns": 92.3318,
    "rout_ac_mohm": 411.133, "rout_hand_body_mohm": 409.854, "leg_ua": 9.4133,
    "sigma_pred_pct": 0.836071,
}


def copy_case(tmp_path) -> Path:
    run_dir = tmp_path / "cascode_bias"
    shutil.copytree(CASE, run_dir)

    # The project ignores *.log, so the case keeps each point's post log as post.log.txt.
    for log in run_dir.rglob("post.log.txt"):
        log.rename(log.with_name("post.log"))
    return run_dir


def edit_report(run_dir: Path, change) -> None:
    path = run_dir / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


def sha256(data: bytes) -> str:
    return hashlib.sha256(data).hexdigest()


def head_inputs(report: dict) -> dict:
    """The case's inputs with the hashes of HEAD's files and of this tree's build."""
    inputs = {}
    for path in report["inputs"]:
        if path in datasheet.REBUILT:
            built = ROOT / path
            assert built.is_file(), f"no {path}: run `make` first"
            inputs[path] = sha256(built.read_bytes())
        else:
            inputs[path] = sha256(subprocess.run(["git", "show", f"HEAD:{path}"], cwd=ROOT,
                                                 capture_output=True, check=True).stdout)
    return inputs


# reading the run
def test_good_case_reads_every_row(tmp_path):
    report, rows, values = datasheet.read_run(copy_case(tmp_path))
    assert [row["name"] for row in rows] == list(datasheet.ROWS)
    assert rows[9]["status"] == "missed (stretch)"
    assert datasheet.typical(values, "overhead") == (11.9144, 11.9144)


def test_missing_report_fails(tmp_path):
    run_dir = copy_case(tmp_path)
    (run_dir / "report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="no .*report.json"):
        datasheet.read_run(run_dir)


def test_bad_json_fails(tmp_path):
    run_dir = copy_case(tmp_path)
    (run_dir / "report.json").write_text('{"verdict": "PASS", ')
    with pytest.raises(datasheet.DatasheetError, match="not JSON"):
        datasheet.read_run(run_dir)


@pytest.mark.parametrize("key", ["inputs", "checks", "verdict"])
def test_missing_key_fails(tmp_path, key):
    run_dir = copy_case(tmp_path)
    edit_report(run_dir, lambda report: report.pop(key))
    with pytest.raises(datasheet.DatasheetError, match=f"has no '{key}'"):
        datasheet.read_run(run_dir)


def test_missing_faults_check_fails(tmp_path):
    run_dir = copy_case(tmp_path)
    edit_report(run_dir, lambda report: report["checks"].pop("faults"))
    with pytest.raises(datasheet.DatasheetError, match="no items of the check 'faults'"):
        datasheet.read_run(run_dir)


def test_missing_row_fails(tmp_path):
    run_dir = copy_case(tmp_path)
    edit_report(run_dir, lambda report: report["checks"]["spec"]["items"].pop(2))
    table = run_dir / "spec" / "table.md"
    table.write_text("".join(line for line in table.read_text().splitlines(keepends=True)
                             if not line.startswith("| Supply current")))
    values = run_dir / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("overhead,")))
    with pytest.raises(datasheet.DatasheetError, match="row overhead is missing from"):
        datasheet.read_run(run_dir)


def test_table_out_of_step_with_report_fails(tmp_path):
    run_dir = copy_case(tmp_path)
    edit_report(run_dir, lambda report: report["checks"]["spec"]["items"].pop(2))
    with pytest.raises(datasheet.DatasheetError,
                       match="the row 'Supply current.* but .* gives mismatch_01"):
        datasheet.read_run(run_dir)


# commit check
def test_report_of_another_commit_fails(tmp_path):
    run_dir = copy_case(tmp_path)
    report, _, _ = datasheet.read_run(run_dir)
    report["inputs"] = head_inputs(report)
    report["inputs"]["blocks/cascode_bias/benches/dc.sp"] = sha256(b"another dc.sp\n")
    with pytest.raises(datasheet.DatasheetError,
                       match="benches/dc.sp of commit .* is not the file the run read"):
        datasheet.check_commit(report, ROOT)


def test_input_the_commit_lacks_fails(tmp_path):
    run_dir = copy_case(tmp_path)
    report, _, _ = datasheet.read_run(run_dir)
    report["inputs"] = head_inputs(report)
    report["inputs"]["blocks/cascode_bias/benches/new.sp"] = sha256(b"")
    with pytest.raises(datasheet.DatasheetError, match="new.sp, which commit .* does not hold"):
        datasheet.check_commit(report, ROOT)


def test_dirty_input_fails(tmp_path):
    repository = tmp_path / "repository"
    repository.mkdir()
    (repository / "bench.sp").write_text("title\n")
    for command in (["init", "-q"], ["add", "bench.sp"],
                    ["-c", "user.name=ci", "-c", "user.email=ci@localhost", "commit", "-qm",
                     "one"]):
        subprocess.run(["git", *command], cwd=repository, check=True, capture_output=True)
    report = {"inputs": {"bench.sp": sha256(b"title\n")}}
    (repository / "bench.sp").write_text("title\nedited\n")
    with pytest.raises(datasheet.DatasheetError, match="differs from HEAD in bench.sp"):
        datasheet.check_commit(report, repository, held=())


# One real rebuild of HEAD, shared by the two cases below through rebuild's cache.
def test_good_case_names_head(tmp_path):
    report, _, _ = datasheet.read_run(copy_case(tmp_path))
    report["inputs"] = head_inputs(report)
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout.strip()
    assert datasheet.check_commit(report, ROOT) == head[:7]
    worktrees = subprocess.run(["git", "worktree", "list"], cwd=ROOT, capture_output=True,
                               text=True, check=True).stdout
    assert "datasheet_" not in worktrees


def test_report_of_an_edited_design_fails(tmp_path):
    report, _, _ = datasheet.read_run(copy_case(tmp_path))
    report["inputs"] = head_inputs(report)
    report["inputs"]["build/cascode_bias/cascode_bias.gds"] = sha256(b"another layout")
    with pytest.raises(datasheet.DatasheetError,
                       match="cascode_bias.gds built from commit .* is not the file the run read"):
        datasheet.check_commit(report, ROOT)


# hand values and the page
def test_hand_values_bracket_the_leg():
    hands = datasheet.hand_values(MARGINS)
    assert hands["current"]["value"] == pytest.approx(6.766, rel=1e-3)
    assert hands["current"]["high"] == pytest.approx(14.717, rel=1e-3)
    assert hands["rout"]["value"] == pytest.approx(MARGINS["rout_hand_body_mohm"], rel=1e-4)
    assert hands["mismatch"]["value"] == pytest.approx(MARGINS["sigma_pred_pct"], rel=1e-4)
    assert hands["overhead"]["value"] == pytest.approx(12.084, rel=1e-3)


def test_factor_of_two_is_a_finding(tmp_path):
    report, rows, values = datasheet.read_run(copy_case(tmp_path))
    margins = dict(MARGINS, cascode_gm_us=MARGINS["cascode_gm_us"] * 3)
    text = datasheet.render(report, rows, values, datasheet.hand_values(margins), margins,
                            "abc1234", "abc1234", None, [("nipstack:block:x", "not built")])
    assert "- rout: the hand value" in text
    assert "times the run's" in text


def test_page_holds_every_section(tmp_path):
    run_dir = copy_case(tmp_path)
    report, rows, values = datasheet.read_run(run_dir)
    text = datasheet.render(report, rows, values, datasheet.hand_values(MARGINS), MARGINS,
                            "abc1234", "abc1234", datasheet.start_up(run_dir, values),
                            [("nipstack:block:x", "not built")])
    assert text.startswith("<!-- generated: do not edit -->\n<!-- written by `build/venv/bin/")
    for heading in ("## 1. Function and ports", "## 2. Conditions", "## 3. Characteristics",
                    "## 4. Hand values", "## 5. Faults", "## 6. Views",
                    "## 7. Use in a simulation", "## 8. Plots", "## 9. Open items"):
        assert heading in text
    assert "| short_cascode | rout | pass |" in text
    assert "Every hand value lies within a factor of 2" in text
    assert "slowest point of startup_1us, tt temp=27 vdd=2.97 (" in text
    assert "img/cascode_bias_vdd.png" in text


# start-up overshoot, from what the settle module printed at each point
def overshoot_case(tmp_path, edits=()) -> tuple[Path, list[dict]]:
    run_dir = copy_case(tmp_path)
    for path, old, new in edits:
        log = run_dir / "spec" / path / "post.log"
        assert old in log.read_text()
        log.write_text(log.read_text().replace(old, new))
    _, _, values = datasheet.read_run(run_dir)
    return run_dir, values


def test_overshoot_over_the_ramps(tmp_path):
    startup = datasheet.start_up(*overshoot_case(tmp_path))
    ramps, full = startup["ramps"], startup["full"]
    assert ramps["counts"] == {"ramp_1us": 3, "ramp_1ms": 3}
    assert (ramps["peak"]["bench"], ramps["peak"]["where"]) == ("ramp_1us", "tt temp=27 vdd=2.97")
    assert ramps["peak"]["peak_ratio"] == 1.46012 and ramps["peak"]["leg"] == 2
    assert ramps["peak"]["over110_us"] == 0.84
    assert (ramps["longest"]["where"], ramps["longest"]["over110_us"]) == \
        ("tt temp=27 vdd=3.3", 1.52)
    assert full["counts"] == {"start_full": 1}
    assert (full["peak"]["peak_ratio"], full["peak"]["leg"]) == (1.12, 1)


def test_overshoot_of_the_second_bench_is_found(tmp_path):
    run_dir, values = overshoot_case(tmp_path, [
        ("ramp_1ms/tt_temp_27_vdd_3.63", "peak_ratio = 1\n", "peak_ratio = 1.5\n"),
        ("ramp_1ms/tt_temp_27_vdd_3.63", "over110_us = 0\n", "over110_us = 2.25\n")])
    legs = run_dir / "spec" / "ramp_1ms" / "tt_temp_27_vdd_3.63" / "legs.dat"
    legs.write_text(" time leg0 leg1 leg2 leg3\n 0 0 0 0 0\n 1e-3 15e-6 10e-6 10e-6 10e-6\n"
                    " 1.2e-3 10e-6 10e-6 10e-6 10e-6\n")
    ramps = datasheet.start_up(run_dir, values)["ramps"]
    assert (ramps["peak"]["bench"], ramps["peak"]["where"]) == ("ramp_1ms", "tt temp=27 vdd=3.63")
    assert (ramps["peak"]["peak_ratio"], ramps["peak"]["leg"]) == (1.5, 0)
    assert ramps["longest"]["over110_us"] == 2.25


def test_page_states_the_overshoot(tmp_path):
    run_dir, values = overshoot_case(tmp_path)
    text = datasheet.overshoot_text(datasheet.start_up(run_dir, values), "the run")
    assert ("The largest overshoot over the 3 points of ramp_1us and the 3 of ramp_1ms is 1.460 "
            "times the final current, leg 2 of ramp_1us at tt temp=27 vdd=2.97, and in that run "
            "the legs stay over 1.1 times their final current for 0.84 us at most (the run).") \
        in text
    assert "is 1.52 us, in ramp_1us at tt temp=27 vdd=3.3." in text
    assert ("Over its 1 points the largest overshoot is 1.120 times, leg 1 at tt temp=-40 "
            "vdd=2.97") in text


def test_missing_peak_ratio_fails(tmp_path):
    run_dir, values = overshoot_case(tmp_path, [
        ("ramp_1ms/tt_temp_27_vdd_3.3", "peak_ratio = 1\n", "")])
    with pytest.raises(datasheet.DatasheetError,
                       match="vdd_3.3/post.log has no peak_ratio: the run is older"):
        datasheet.start_up(run_dir, values)


def test_overshoot_of_another_table_fails(tmp_path):
    run_dir, values = overshoot_case(tmp_path, [
        ("ramp_1us/tt_temp_27_vdd_3.3", "settle_us = 0.0275865", "settle_us = 0.03")])
    with pytest.raises(datasheet.DatasheetError, match="not of this table"):
        datasheet.start_up(run_dir, values)


def test_overshoot_of_a_refused_run_fails(tmp_path):
    run_dir, values = overshoot_case(tmp_path, [
        ("start_full/tt_temp_-40_vdd_2.97", "settle_us", "guard.py: vst at 3.9 V\nsettle_us")])
    with pytest.raises(datasheet.DatasheetError, match="the guard refused the run"):
        datasheet.start_up(run_dir, values)


def test_peak_leg_out_of_step_with_its_log_fails(tmp_path):
    run_dir, values = overshoot_case(tmp_path, [
        ("ramp_1us/tt_temp_27_vdd_2.97", "peak_ratio = 1.46012", "peak_ratio = 1.5")])
    with pytest.raises(datasheet.DatasheetError, match="legs.dat gives a peak ratio of 1.46012"):
        datasheet.start_up(run_dir, values)


def test_fault_note_of_the_cut_copy(tmp_path):
    report, rows, values = datasheet.read_run(copy_case(tmp_path))
    text = datasheet.render(report, rows, values, datasheet.hand_values(MARGINS), MARGINS,
                            "abc1234", "abc1234", None, [])
    line = next(line for line in text.splitlines() if line.startswith("| vcas_copy_width |"))
    assert "expects a cut V_CAS copy to fail compliance" in line
    assert "0.43 % at most" in line and "(0.42 um)" in line
    assert "nipstack:miss:vcas_copy_width_compliance" in line
    assert text.count("expects a cut V_CAS copy") == 1


# the margins run's figures
def margins_case(tmp_path, post: str) -> tuple[Path, Path]:
    margins_dir = tmp_path / "ds_margins"
    point = margins_dir / "spec" / "margins" / "tt_temp_27.0_vdd_3.3"
    point.mkdir(parents=True)
    (point / "run.sp").write_text("* run at tt, 3.3 V, 27 C\n")
    (point / "post.log").write_text(post)
    netlist = tmp_path / "cascode_bias.spice"
    netlist.write_text(".subckt cascode_bias VDD VSS OUT0\n.ends cascode_bias\n")
    (margins_dir / "netlists").mkdir()
    shutil.copy(netlist, margins_dir / "netlists" / "cascode_bias.schematic.spice")
    return margins_dir, netlist


def test_margins_read_from_what_the_guard_printed(tmp_path):
    post = "".join(f"{name} = {value}\n" for name, value in MARGINS.items())
    assert datasheet.read_margins(*margins_case(tmp_path, post)) == MARGINS


def test_margins_of_a_refused_run_fail(tmp_path):
    post = "".join(f"{name} = {value}\n" for name, value in MARGINS.items())
    post += "guard.py: a pin carries 74458.7 uA, more than 0.01 uA\n"
    with pytest.raises(datasheet.DatasheetError, match="the guard refused the run"):
        datasheet.read_margins(*margins_case(tmp_path, post))


def test_margins_garbled_or_short_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="not 'name = number'"):
        datasheet.read_margins(*margins_case(tmp_path / "a", "iref_ua = two\n"))
    with pytest.raises(datasheet.DatasheetError, match="has no r_kohm"):
        datasheet.read_margins(*margins_case(tmp_path / "b", "iref_ua = 2.35\n"))


# ---- the typical column ------------------------------------------------------------------------
@pytest.mark.parametrize("low, high, shown", [
    (9.281, 9.284, "9.281 to 9.284"),
    (9.2812, 9.2814, "9.281"),
    (409.056, 409.31, "409.1 to 409.3"),
    (float("nan"), float("nan"), "none"),
])
def test_typical_column_gives_least_to_greatest(low, high, shown):
    # legs 9.281 to 9.284 uA once read "9.281", against the page's own rule
    assert datasheet.typical_text(low, high) == shown


# ---- faults caught by a command ----------------------------------------------------------------
def test_fault_commands_come_from_the_configuration(tmp_path):
    config = tmp_path / "block.toml"
    config.write_text('[[fault]]\nname = "ring"\ncommand = "make rings"\n\n'
                      '[[fault]]\nname = "short"\nfails = "spec:rout"\n')
    assert datasheet.fault_commands(config) == {"ring": "make rings"}
    assert datasheet.fault_commands(datasheet.ROOT / datasheet.CONFIG)["no_guard_ring"] == \
        "make rings"


@pytest.mark.parametrize("text", [None, "[[fault]\nname = 1\n"])
def test_missing_or_garbled_configuration_fails(tmp_path, text):
    config = tmp_path / "block.toml"
    if text is not None:
        config.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="cannot be read"):
        datasheet.fault_commands(config)
