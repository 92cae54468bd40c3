# ---------------------------------------------------------------------------
# figures.py  datasheet figures from a signoff run
# ---------------------------------------------------------------------------
from __future__ import annotations

import csv
import datetime
import hashlib
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
USAGE = "usage: python3 doc/figures.py NAME [PAGE]   (reads build/signoff/NAME/, writes PAGE, default doc/NAME.md)"
SHA256 = re.compile(r"[0-9a-f]{64}")


class FiguresError(RuntimeError):
    pass


# reading a run
def read_run(run_dir: Path) -> tuple[dict, str, list[dict]]:
    report_path = run_dir / "report.json"
    table_path = run_dir / "spec" / "table.md"
    values_path = run_dir / "spec" / "values.csv"
    for path in (report_path, table_path, values_path):
        if not path.is_file():
            raise FiguresError(f"no {path}: run `signoff run signoff/{run_dir.name}.toml` first")

    # report
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as error:
        raise FiguresError(f"{report_path} is not JSON: {error}") from None
    for key in ("verdict", "figures", "name", "checks", "not_run", "inputs"):
        if key not in report:
            raise FiguresError(f"{report_path} has no {key!r}")
    if report["not_run"]:
        raise FiguresError(f"{report_path} is of a partial run: not run {report['not_run']}")

    # inputs and their sha256
    inputs = report["inputs"]
    if not isinstance(inputs, dict) or not inputs:
        raise FiguresError(f"{report_path} names no input in 'inputs'")
    for path, digest in inputs.items():
        if not isinstance(digest, str) or not SHA256.fullmatch(digest):
            raise FiguresError(f"{report_path}: input {path} has no sha256 but {digest!r}")

    # row table
    table = table_path.read_text().strip()
    if not table.startswith("| Row |"):
        raise FiguresError(f"{table_path} does not start with the row table")

    # every value
    with values_path.open() as values_file:
        rows = list(csv.DictReader(values_file))
    columns = {"row", "where", "value", "unit", "netlist"}
    if not rows or not columns <= set(rows[0]):
        raise FiguresError(f"{values_path} has no rows with the columns {sorted(columns)}")
    for row in rows:
        try:
            float(row["value"])
        except (TypeError, ValueError):
            raise FiguresError(
                f"{values_path}: row {row.get('row')} at {row.get('where')} has no number") from None
    return report, table, rows


def git(root: Path, *args: str, stdin: str | None = None, codes: tuple = (0,)) -> bytes:
    try:
        done = subprocess.run(["git", *args], cwd=root, capture_output=True,
                              input=None if stdin is None else stdin.encode())
    except OSError as error:
        raise FiguresError(f"git could not run: {error}") from None
    if done.returncode not in codes:
        raise FiguresError(f"git {' '.join(args)} failed: {done.stderr.decode().strip()}")
    return done.stdout


def run_commit(report: dict, root: Path | None = None, unrecorded: tuple = ()) -> str:
    """HEAD, where every input of the run that git tracks equals its file at HEAD."""
    root = root or ROOT
    head = git(root, "rev-parse", "--short", "HEAD").decode().strip()

    # blobs of the commit
    blobs = {}
    for entry in git(root, "ls-tree", "-r", "-z", "HEAD").decode().split("\0"):
        meta, _, path = entry.partition("\t")
        if meta.split()[1:2] == ["blob"]:
            blobs[path] = meta.split()[2]

    # An input that HEAD lacks must be a built file, ignored by git. A new bench or patch that
    # was never committed would otherwise pass unseen.
    loose = [path for path in report["inputs"] if path not in blobs]
    ignored = set(git(root, "check-ignore", "-z", "--stdin", stdin="\0".join(loose) + "\0",
                      codes=(0, 1)).decode().split("\0")) if loose else set()
    untracked = [path for path in loose if path not in ignored]
    if untracked:
        raise FiguresError(f"the run read {', '.join(sorted(untracked))}, which commit {head} "
                           f"does not hold and git does not ignore as built")

    # committed inputs against the commit
    differ = [path for path, digest in sorted(report["inputs"].items()) if path in blobs and
              hashlib.sha256(git(root, "cat-file", "blob", blobs[path])).hexdigest() != digest]
    if differ:
        raise FiguresError(f"the run was not made on commit {head}, whose file is not the one "
                           f"that the run read for {', '.join(differ)}")

    # The report holds no sha256 of the configuration or the pending list, so they are held to
    # the commit as they stand now, which is the nearest evidence left.
    changed = {path for path in unrecorded if (root / path).exists() and path not in blobs}
    if unrecorded:
        changed |= set(git(root, "diff", "--name-only", "-z", "HEAD", "--",
                           *unrecorded).decode().split("\0"))
    changed.discard("")
    if changed:
        raise FiguresError(f"commit {head} does not hold the working tree's "
                           f"{', '.join(sorted(changed))}, and report.json holds no sha256 to "
                           f"show what the run read")
    return head


# writing the page
def render(name: str, report: dict, table: str, rows: list[dict], when: str, at: str,
           page: str | None = None) -> str:
    verdict = f"SIGNOFF {report['verdict']}"
    page_arg = f" {page}" if page and page != f"doc/{name}.md" else ""

    # header and run
    out = [
        f"# Figures of `signoff run signoff/{name}.toml`",
        "",
        f"Generated by `python3 doc/figures.py {name}{page_arg}` from build/signoff/{name}/ "
        f"(report.json, spec/table.md, spec/values.csv); do not edit by hand.",
        "",
        "| run | value |", "|---|---|",
        f"| command | `signoff run signoff/{name}.toml` |",
        f"| date | {when} |",
        f"| commit | {at} (every committed input of the run has the sha256 of its file there) |",
        f"| verdict | {verdict} |",
        "",
        "## Checks",
        "",
        "| check | status | items |",
        "|---|---|---|",
    ]

    # checks
    for check, result in report["checks"].items():
        items = "; ".join(f"{item['name']}: {item['text']}" for item in result.get("items", []))
        out.append(f"| {check} | {result['status']} | {items or ' '.join(result.get('notes', []))} |")

    # rows and values
    out += [
        "",
        "## Rows (worst over the corners, after extraction)",
        "",
        table,
        "",
        "## Every value",
        "",
        "| row | where | value | unit | netlist |",
        "|---|---|---|---|---|",
    ]
    for row in rows:
        out.append(f"| {row['row']} | {row['where']} | {row['value']} | {row['unit']} | {row['netlist']} |")

    # figures
    out += ["", "## Figures of the run", "", "| figure | value |", "|---|---|"]
    for key, value in sorted(report["figures"].items()):
        out.append(f"| {key} | {value:.4g} |" if isinstance(value, (int, float)) else f"| {key} | {value} |")
    return "\n".join(out) + "\n"


def main(argv: list[str]) -> int:
    if len(argv) not in (1, 2):
        print(USAGE, file=sys.stderr)
        return 2
    name = argv[0]
    run_dir = ROOT / "build" / "signoff" / name
    page = argv[1] if len(argv) == 2 else f"doc/{name}.md"
    if not page.startswith("doc/") or not page.endswith(".md"):
        print(f"figures: page {page} is not a doc/*.md file", file=sys.stderr)
        return 2

    try:
        report, table, rows = read_run(run_dir)
        when = datetime.datetime.fromtimestamp((run_dir / "report.json").stat().st_mtime,
                                               datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        at = run_commit(report, unrecorded=(f"signoff/{name}.toml", "signoff/pending"))
        text = render(name, report, table, rows, when, at, page)
    except FiguresError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    (ROOT / page).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
