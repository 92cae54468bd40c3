#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# guard.py  state check of a cascode_bias bench run
# ---------------------------------------------------------------------------
"""usage: python3 blocks/cascode_bias/benches/guard.py [--legs] [--scale NAME] NETS [MEASURED]
NETS is wrdata output (wr_singlescale, wr_vecnames) of vdd and every labelled net over the run;
MEASURED holds the deck's 'name = value' lines, printed only when the state passes. --scale may
name alternatives, comma-separated, for a deck that writes either an operating point or a run.
Relative files are read under $SIGNOFF_DIR if set, else the cwd.
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

# the shared reader sits beside this script, also when a test loads it by path
sys.path.insert(0, str(Path(__file__).resolve().parent))
import wrdata  # noqa: E402

# ---------------------------------------------------------------------------
# bounds of a state that a powered block reaches
# ---------------------------------------------------------------------------
NETS        = ("vbn", "vcas", "vbp", "vbr", "vr", "vst", "vbpc")
BEYOND_RAIL = 0.3          # V, below VSS or above the highest supply of the run so far
VR_MAX      = 1.0          # V, the top of R
LEG_UA      = (2.0, 40.0)  # each leg of a running block
PIN_UA      = 0.01         # a pin that holds a net for an AC analysis, at most
SHIFT_MV    = 1.0          # a free net of a held operating point against the run, at most
DRIFT_PCT   = 0.01         # a leg's change over the last part of its settling, at most

LINE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")


class GuardError(wrdata.DataError):
    pass


# ---------------------------------------------------------------------------
# reading
# ---------------------------------------------------------------------------
def read_nets(path: Path, scale: str = "time") -> dict[str, list[float]]:
    columns = wrdata.read(path, tuple(scale.split(",")))
    missing = [name for name in ("vdd",) + NETS if name not in columns]
    if missing:
        raise GuardError(f"{path}:1: no column for {', '.join(missing)}")
    return columns


def read_measured(path: Path) -> list[tuple[str, float]]:
    measured = []
    for number, line in enumerate(wrdata.read_text(path), start=1):
        match = LINE.fullmatch(line)
        if not match or not wrdata.NUMBER.fullmatch(match[2]):
            raise GuardError(f"{path}:{number}: not 'name = number': '{line.strip()}'")
        value = float(match[2])
        if not math.isfinite(value):
            raise GuardError(f"{path}:{number}: not finite: '{line.strip()}'")
        measured.append((match[1], value))
    return measured


def read_printed(path: Path) -> list[tuple[str, float]]:
    """The figures this script printed into a post log; a refusal there is an error."""
    for number, line in enumerate(wrdata.read_text(path), start=1):
        if line.startswith("guard.py:"):
            raise GuardError(f"{path}:{number}: the guard refused the run: {line}")
    return read_measured(path)


# ---------------------------------------------------------------------------
# checks
# ---------------------------------------------------------------------------
def highest_so_far(values: list[float]) -> list[float]:
    peaks, peak = [], -math.inf
    for value in values:
        peak = max(peak, value)
        peaks.append(peak)
    return peaks


def check_nets(columns: dict[str, list[float]]) -> list[str]:
    """Each labelled net within the rails by BEYOND_RAIL, and vr under VR_MAX, at every point.

    The upper rail is the highest supply of the run up to that point: a gate net keeps its charge
    for microseconds after the supply is cut, which is a physical state."""
    problems = []
    scale = next(iter(columns))
    rail = highest_so_far(columns["vdd"])
    for net in NETS:
        worst_low = worst_high = None
        for point, (volts, supply) in enumerate(zip(columns[net], rail)):
            if volts < -BEYOND_RAIL and (worst_low is None or volts < worst_low[0]):
                worst_low = (volts, point)
            over = volts - (supply + BEYOND_RAIL)
            if over > 0 and (worst_high is None or over > worst_high[0]):
                worst_high = (over, point)
        at = lambda point: f"{scale} = {columns[scale][point]:g}"  # noqa: E731
        if worst_low:
            problems.append(f"{net} at {worst_low[0]:g} V, under VSS - {BEYOND_RAIL} V "
                            f"({at(worst_low[1])})")
        if worst_high:
            point = worst_high[1]
            problems.append(f"{net} at {columns[net][point]:g} V with the supply at "
                            f"{columns['vdd'][point]:g} V and at most {rail[point]:g} V so far, "
                            f"over that by more than {BEYOND_RAIL} V ({at(point)})")
    highest = max(range(len(columns["vr"])), key=lambda point: columns["vr"][point])
    if columns["vr"][highest] >= VR_MAX:
        problems.append(f"vr at {columns['vr'][highest]:g} V, not under {VR_MAX} V "
                        f"({scale} = {columns[scale][highest]:g})")
    return problems


def check_measured(measured: list[tuple[str, float]], legs: bool) -> list[str]:
    """Legs within LEG_UA where the block runs; pins, shifts and drift within their bounds."""
    problems = []
    currents = [value for name, value in measured if name == "leg_ua"]
    if legs and not currents:
        problems.append("no leg_ua line, so the legs' state is not known")
    for value in currents if legs else []:
        if not LEG_UA[0] <= value <= LEG_UA[1]:
            problems.append(f"a leg at {value:g} uA, outside {LEG_UA[0]:g} to {LEG_UA[1]:g} uA")
    for name, value in measured:
        if name == "pin_ua" and abs(value) > PIN_UA:
            problems.append(f"a pin carries {value:g} uA, more than {PIN_UA:g} uA, so the held "
                            "state is not the one the run reached")
        if name == "shift_mv" and abs(value) > SHIFT_MV:
            problems.append(f"a free net of the held state moved {value:g} mV from the run, "
                            f"more than {SHIFT_MV:g} mV")
        if name == "drift_pct" and abs(value) > DRIFT_PCT:
            problems.append(f"a leg drifts {value:g} %, more than {DRIFT_PCT:g} %, so it has not "
                            "settled")
    return problems


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def main(argv=None) -> int:
    usage = __doc__.strip().split("\n")[0].removeprefix("usage: ")
    parser = argparse.ArgumentParser(prog="guard.py", usage=usage)
    parser.add_argument("--legs", action="store_true",
                        help="the block runs: each leg_ua line within the legs' bounds")
    parser.add_argument("--scale", default="time", help="the name of the first column")
    parser.add_argument("nets", metavar="NETS")
    parser.add_argument("measured", metavar="MEASURED", nargs="?")
    arguments = parser.parse_args(argv)

    try:
        columns = read_nets(wrdata.resolve(arguments.nets), arguments.scale)
        measured = read_measured(wrdata.resolve(arguments.measured)) if arguments.measured else []
        if arguments.legs and not arguments.measured:
            raise GuardError("--legs needs the measured file with the legs' leg_ua lines")
    except wrdata.DataError as error:
        print(f"guard.py: {error}", file=sys.stderr)
        return 2

    problems = check_nets(columns) + check_measured(measured, arguments.legs)
    if problems:
        for problem in problems:
            print(f"guard.py: {problem}", file=sys.stderr)
        print("guard.py: no figure is printed from a state that no powered block reaches",
              file=sys.stderr)
        return 1

    for name, value in measured:
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
