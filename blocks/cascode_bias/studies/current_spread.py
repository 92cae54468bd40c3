#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# current_spread.py  leg current's spread against the core's inversion level
# ----------------------------------------------------------------------------------------------
"""usage: build/venv/bin/python blocks/cascode_bias/studies/current_spread.py [VARIANT ...]

Each variant sets MN1's W/L (MN2, K copies, and the cascode bias's sink follow) and finds the
resistor's length that gives 10 uA a leg at tt, 27 C, 3.3 V on the schematic. The dc bench then
runs at the 81 points of the current row, and the least and most leg current are printed with
their ratio. Netlists go to build/study/current_NAME, runs to build/signoff/current_NAME.
"""
from __future__ import annotations

import csv
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from nipstack.__main__ import load_design  # noqa: E402

TARGET_UA = 10.0
TOLERANCE = 0.01       # share of the target at tt, 27 C, 3.3 V
SEARCHES = 8           # secant steps at most
GRID_UM = 0.005

# name: MN1's w and l (um), a first guess of the resistor's length (um)
VARIANTS = {
    "built":    (16, 2, 3.1),
    "wl64":     (64, 1, 2.6),
    "wl128":    (64, 0.5, 2.6),
    "wl32":     (32, 1, 2.6),
    "wl2":      (8, 4, 4.5),
    "wl1":      (4, 4, 5.0),
    "wl0p5":    (4, 8, 7.0),
    "wl0p25":   (2, 8, 9.0),
    "wl0p125":  (1, 8, 12.0),
}


def netlist(name: str, w: float, l: float, res_l: float) -> Path:
    design = load_design("cascode_bias", ROOT)
    design.CORE = {"w": w, "l": l}
    design.RES = dict(design.RES, l=res_l)
    folder = ROOT / "build" / "study" / f"current_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cascode_bias.spice").write_text(design.circuit().spice())
    return folder


def leg_currents(name: str, folder: Path, *where: str) -> list[float]:
    out = ROOT / "build" / "signoff" / f"current_{name}"
    command = ["signoff", "sim", "signoff/cascode_bias.toml", "dc", "--schematic",
               "-D", f"built={folder.relative_to(ROOT)}", "--out", str(out.relative_to(ROOT)),
               *where]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    # exit 1 is a missed row, which a variant may well show; anything else is a failed run
    if done.returncode not in (0, 1) or "row current," not in done.stdout:
        raise SystemExit(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    with open(out / "spec" / "values.csv") as table:
        values = [float(row["value"]) for row in csv.DictReader(table) if row["row"] == "current"]
    if not values:
        raise SystemExit(f"{out}: no leg current in values.csv")
    return values


def typical(name: str, w: float, l: float, res_l: float) -> float:
    folder = netlist(name, w, l, res_l)
    values = leg_currents(name, folder, "--corner", "tt", "--at", "temp=27", "--at", "vdd=3.3")
    mean = sum(values) / len(values)
    print(f"{name}: R length {res_l:g} um gives {mean:.3f} uA at tt, 27 C, 3.3 V", file=sys.stderr)
    return mean


def search(name: str, w: float, l: float, guess: float) -> tuple[float, float]:
    """Resistor length that gives TARGET_UA at tt, by secant steps on log I against log R."""
    lengths = [guess, round(guess * 1.2 / GRID_UM) * GRID_UM]
    currents = [typical(name, w, l, length) for length in lengths]
    for _ in range(SEARCHES):
        if abs(currents[-1] / TARGET_UA - 1) <= TOLERANCE:
            return lengths[-1], currents[-1]
        (l0, l1), (i0, i1) = lengths[-2:], currents[-2:]
        slope = math.log(i1 / i0) / math.log(l1 / l0)      # I goes as a power of R's length
        step = l1 * (TARGET_UA / i1) ** (1 / slope)
        step = max(0.5, round(step / GRID_UM) * GRID_UM)
        if step == l1:
            break
        lengths.append(step)
        currents.append(typical(name, w, l, step))
    if abs(currents[-1] / TARGET_UA - 1) > TOLERANCE:
        raise SystemExit(f"{name}: no resistor length within {TOLERANCE:.0%} of {TARGET_UA} uA "
                         f"(last {lengths[-1]} um, {currents[-1]:.3f} uA)")
    return lengths[-1], currents[-1]


def main(argv: list[str]) -> int:
    names = argv or list(VARIANTS)
    unknown = [name for name in names if name not in VARIANTS]
    if unknown:
        raise SystemExit(f"no variant {unknown}; the variants are {list(VARIANTS)}")
    print("| variant | MN1 W/L (um) | R length (um) | tt, 27 C, 3.3 V (uA) | least (uA) | most (uA) | most / least |")
    print("|---|---|---|---|---|---|---|")
    failed = 0
    for name in names:
        w, l, guess = VARIANTS[name]
        try:
            res_l, at_tt = search(name, w, l, guess)
            values = leg_currents(name, netlist(name, w, l, res_l))
        except SystemExit as stop:
            # a variant with no guarded state is a row of the table, and the study exits 1
            print(f"| {name} | {w:g}/{l:g} | no result: {str(stop).splitlines()[0]} |||||",
                  flush=True)
            failed += 1
            continue
        least, most = min(values), max(values)
        print(f"| {name} | {w:g}/{l:g} | {res_l:g} | {at_tt:.3f} | {least:.3f} | {most:.3f} | "
              f"{most / least:.3f} |", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
