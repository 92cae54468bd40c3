"""docs/figures.py copies a run's figures; a missing or garbled input fails."""
import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "figures_run"
spec = importlib.util.spec_from_file_location("figures", ROOT / "docs" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def copy_case(tmp_path):
    d = tmp_path / "figures_run"
    shutil.copytree(CASE, d)
    return d


def test_good_run_is_copied_whole(tmp_path):
    report, table, rows = figures.read_run(copy_case(tmp_path))
    text = figures.render("figures_run", report, table, rows, "2026-12-25 00:00 UTC", "abc1234")
    assert "| verdict | SIGNOFF PASS |" in text
    assert "| stack_n_rout | fs_rlow temp=125 vdd=3.3 | 1921.76 | MOhm | layout |" in text
    assert "| spec.stack_n_rout | 1922 |" in text
    assert "abc1234" in text and "signoff run signoff/figures_run.toml" in text


@pytest.mark.parametrize("missing", ["report.json", "spec/table.md", "spec/values.csv"])
def test_missing_input_fails(tmp_path, missing):
    d = copy_case(tmp_path)
    (d / missing).unlink()
    with pytest.raises(figures.FiguresError, match="no "):
        figures.read_run(d)


def test_garbled_report_fails(tmp_path):
    d = copy_case(tmp_path)
    (d / "report.json").write_text('{"verdict": "PASS", ')
    with pytest.raises(figures.FiguresError, match="not JSON"):
        figures.read_run(d)


def test_partial_run_fails(tmp_path):
    d = copy_case(tmp_path)
    r = json.loads((d / "report.json").read_text())
    r["not_run"] = ["drc"]
    (d / "report.json").write_text(json.dumps(r))
    with pytest.raises(figures.FiguresError, match="partial"):
        figures.read_run(d)


def test_value_that_is_no_number_fails(tmp_path):
    d = copy_case(tmp_path)
    p = d / "spec" / "values.csv"
    p.write_text(p.read_text().replace("1921.76", "nan?"))
    with pytest.raises(figures.FiguresError, match="no number"):
        figures.read_run(d)


def test_garbled_table_fails(tmp_path):
    d = copy_case(tmp_path)
    (d / "spec" / "table.md").write_text("garbled\n")
    with pytest.raises(figures.FiguresError, match="row table"):
        figures.read_run(d)
