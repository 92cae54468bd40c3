#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# copy_width.py  R_out at 0.8 V against the replica copy's width
# ----------------------------------------------------------------------------------------------
"""usage: build/venv/bin/python blocks/cascode_bias/studies/copy_width.py [WIDTH ...]

Each width (um) replaces the replica copy's W on the schematic; the dc bench and the margins
bench then run at the 81 points of the rows. Prints, for each width, the least R_out at 0.8 V
with its point, the most compliance, the least V_CAS and V_CAS at that point, and the least
margin of a leg's cascode at 0.8 V. A run that the guard voids prints no figure, and the width's
line says how many runs gave none. Netlists go to build/study/copy_W, runs to
build/signoff/copy_W_{dc,margins}.
"""
from __future__ import annotations

import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from nipstack.__main__ import load_design  # noqa: E402

WIDTHS = [2.2, 1.5, 1.0, 0.8, 0.6, 0.5, 0.42]
POINTS = ["--at", "temp=-40,27,125", "--at", "vdd=2.97,3.3,3.63"]


def netlist(width: float) -> Path:
    design = load_design("cascode_bias", ROOT)
    design.REPLICA = dict(design.REPLICA, w=width)
    folder = ROOT / "build" / "study" / f"copy_{width:g}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cascode_bias.spice").write_text(design.circuit().spice())
    return folder


def run(bench: str, folder: Path, out: Path, *extra: str) -> str:
    command = ["signoff", "sim", "signoff/cascode_bias.toml", bench, "--schematic",
               "-D", f"built={folder.relative_to(ROOT)}", "--out", str(out.relative_to(ROOT)),
               *extra]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    # exit 1 is a missed row; anything else is a failed run
    if done.returncode not in (0, 1):
        raise SystemExit(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    return done.stdout


def rows(out: Path, row: str) -> list[tuple[float, str]]:
    with open(out / "spec" / "values.csv") as table:
        return [(float(r["value"]), r["where"]) for r in csv.DictReader(table) if r["row"] == row]


def margins(out: Path) -> dict[str, list[tuple[float, str]]]:
    """Figures of every margins run that the guard let through, by name, with the run's folder."""
    found: dict[str, list[tuple[float, str]]] = {}
    for log in sorted((out / "spec" / "margins").glob("*/post.log")):
        for line in log.read_text().splitlines():
            match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
            if match:
                found.setdefault(match[1], []).append((float(match[2]), log.parent.name))
    return found


def main(argv: list[str]) -> int:
    widths = [float(w) for w in argv] or WIDTHS
    print("| copy W (um) | least R_out at 0.8 V (MOhm) | where | most compliance (%) | "
          "V_CAS, least to most (V) | least cascode margin at 0.8 V (mV) | dc runs voided |")
    print("|---|---|---|---|---|---|---|")
    missing = 0
    for width in widths:
        folder = netlist(width)
        dc_out = ROOT / "build" / "signoff" / f"copy_{width:g}_dc"
        run("dc", folder, dc_out, *POINTS)
        low = rows(dc_out, "rout_08")
        worst = rows(dc_out, "compliance")
        margins_out = ROOT / "build" / "signoff" / f"copy_{width:g}_margins"
        run("margins", folder, margins_out, *POINTS)
        figures = margins(margins_out)
        if not low or not worst or "vcas_v" not in figures:
            print(f"| {width:g} | no figure: every run voided or failed ||||||", flush=True)
            missing += 1
            continue
        voided = 81 - len({where for _, where in rows(dc_out, "overhead")})
        least, where = min(low)
        vcas = sorted(v for v, _ in figures["vcas_v"])
        cascode = min(figures["cascode_margin08_v"])
        print(f"| {width:g} | {least:.2f} | {where} | {max(worst)[0]:.4f} | {vcas[0]:.3f} to "
              f"{vcas[-1]:.3f} | {1000 * cascode[0]:.1f} ({cascode[1]}) | {voided} |", flush=True)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
