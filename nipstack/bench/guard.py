# ----------------------------------------------------------------------------------------------
# guard.py  state check of a block's bench run
# ----------------------------------------------------------------------------------------------
"""usage: python -m nipstack.bench.guard --nets NET,... [--under NET=VOLTS] [--range NAME=LOW:HIGH]
       [--require NAME] [--pin-ua UA] [--shift-mv MV] [--drift-pct PCT] [--scale NAME[,NAME]]
       NETS [MEASURED]

NETS is wrdata output (wr_singlescale, wr_vecnames) of vdd and every labelled net over the run;
MEASURED holds the deck's 'name = value' lines, printed only when the state passes. --under,
--range and --require may be repeated. --scale may name alternatives, comma-separated, for a deck
that writes either an operating point or a run. Relative files are read under $SIGNOFF_DIR if
set, else the cwd.
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from nipstack.bench import wrdata

# ----------------------------------------------------------------------------------------------
# bounds of a state that a powered block reaches
# ----------------------------------------------------------------------------------------------
SUPPLY      = "vdd"        # the supply's column in NETS
BEYOND_RAIL = 0.3          # V, below VSS or above the highest supply of the run so far
PIN_UA      = 0.01         # a pin that holds a net for an AC analysis, at most
SHIFT_MV    = 1.0          # a free net of a held operating point against the run, at most
DRIFT_PCT   = 0.01         # a leg's change over the last part of its settling, at most

LINE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")
NAME = re.compile(r"\w+")


class GuardError(wrdata.DataError):
    pass


@dataclass(frozen=True)
class Bounds:
    """The labelled nets and the figures that a run of one block must keep within."""
    nets:      tuple[str, ...]
    under:     dict[str, float] = field(default_factory=dict)
    ranges:    dict[str, tuple[float, float]] = field(default_factory=dict)
    required:  tuple[str, ...] = ()
    pin_ua:    float = PIN_UA
    shift_mv:  float = SHIFT_MV
    drift_pct: float = DRIFT_PCT


# ----------------------------------------------------------------------------------------------
# reading
# ----------------------------------------------------------------------------------------------
def read_nets(path: Path, nets: tuple[str, ...], scale: str = "time") -> dict[str, list[float]]:
    columns = wrdata.read(path, tuple(scale.split(",")))
    missing = [name for name in (SUPPLY, *nets) if name not in columns]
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
    """The figures this module printed into a post log; a refusal there is an error."""
    for number, line in enumerate(wrdata.read_text(path), start=1):
        if line.startswith("guard.py:"):
            raise GuardError(f"{path}:{number}: the guard refused the run: {line}")
    return read_measured(path)


# ----------------------------------------------------------------------------------------------
# checks
# ----------------------------------------------------------------------------------------------
def highest_so_far(values: list[float]) -> list[float]:
    peaks, peak = [], -math.inf
    for value in values:
        peak = max(peak, value)
        peaks.append(peak)
    return peaks


def check_nets(columns: dict[str, list[float]], bounds: Bounds) -> list[str]:
    """Each labelled net within the rails by BEYOND_RAIL, and each bounded net under its bound.

    The upper rail is the highest supply of the run up to that point: a gate net keeps its charge
    for microseconds after the supply is cut, which is a physical state."""
    problems = []
    scale = next(iter(columns))
    supply = columns[SUPPLY]
    rail = highest_so_far(supply)
    at = lambda point: f"{scale} = {columns[scale][point]:g}"  # noqa: E731
    for net in bounds.nets:
        worst_low = worst_high = None
        for point, (volts, top) in enumerate(zip(columns[net], rail)):
            if volts < -BEYOND_RAIL and (worst_low is None or volts < worst_low[0]):
                worst_low = (volts, point)
            over = volts - (top + BEYOND_RAIL)
            if over > 0 and (worst_high is None or over > worst_high[0]):
                worst_high = (over, point)
        if worst_low:
            problems.append(f"{net} at {worst_low[0]:g} V, under VSS - {BEYOND_RAIL} V "
                            f"({at(worst_low[1])})")
        if worst_high:
            point = worst_high[1]
            problems.append(f"{net} at {columns[net][point]:g} V with the supply at "
                            f"{supply[point]:g} V and at most {rail[point]:g} V so far, "
                            f"over that by more than {BEYOND_RAIL} V ({at(point)})")
    for net, bound in bounds.under.items():
        highest = max(range(len(columns[net])), key=lambda point: columns[net][point])
        if columns[net][highest] >= bound:
            problems.append(f"{net} at {columns[net][highest]:g} V, not under {bound} V "
                            f"({at(highest)})")
    return problems


def check_measured(measured: list[tuple[str, float]], bounds: Bounds) -> list[str]:
    """Ranged figures within their ranges; pins, shifts and drift within their bounds."""
    problems = []
    names = {name for name, _ in measured}
    for name in bounds.required:
        if name not in names:
            problems.append(f"no {name} line, so the state it stands for is not known")
    for name, value in measured:
        if name in bounds.ranges:
            low, high = bounds.ranges[name]
            if not low <= value <= high:
                problems.append(f"{name} at {value:g}, outside {low:g} to {high:g}")
    for name, value in measured:
        if name == "pin_ua" and abs(value) > bounds.pin_ua:
            problems.append(f"a pin carries {value:g} uA, more than {bounds.pin_ua:g} uA, so the "
                            "held state is not the one the run reached")
        if name == "shift_mv" and abs(value) > bounds.shift_mv:
            problems.append(f"a free net of the held state moved {value:g} mV from the run, "
                            f"more than {bounds.shift_mv:g} mV")
        if name == "drift_pct" and abs(value) > bounds.drift_pct:
            problems.append(f"a leg drifts {value:g} %, more than {bounds.drift_pct:g} %, so it "
                            "has not settled")
    return problems


# ----------------------------------------------------------------------------------------------
# arguments
# ----------------------------------------------------------------------------------------------
def number(text: str) -> float:
    if not wrdata.NUMBER.fullmatch(text.strip()) or not math.isfinite(float(text)):
        raise argparse.ArgumentTypeError(f"'{text}' is not a number")
    return float(text)


def limit(text: str) -> float:
    value = number(text)
    if value < 0:
        raise argparse.ArgumentTypeError(f"'{text}' is negative")
    return value


def name_of(text: str) -> str:
    if not NAME.fullmatch(text):
        raise argparse.ArgumentTypeError(f"'{text}' is not a name")
    return text


def net_list(text: str) -> tuple[str, ...]:
    nets = tuple(name_of(net) for net in text.split(","))
    if len(set(nets)) != len(nets):
        raise argparse.ArgumentTypeError(f"'{text}' names a net twice")
    if SUPPLY in nets:
        raise argparse.ArgumentTypeError(f"{SUPPLY} is the supply's column, not a labelled net")
    return nets


def upper_bound(text: str) -> tuple[str, float]:
    net, equals, volts = text.partition("=")
    if not equals:
        raise argparse.ArgumentTypeError(f"'{text}' is not NET=VOLTS")
    return name_of(net), number(volts)


def figure_range(text: str) -> tuple[str, tuple[float, float]]:
    name, equals, span = text.partition("=")
    low, colon, high = span.partition(":")
    if not equals or not colon:
        raise argparse.ArgumentTypeError(f"'{text}' is not NAME=LOW:HIGH")
    low, high = number(low), number(high)
    if low > high:
        raise argparse.ArgumentTypeError(f"'{text}' runs from {low:g} down to {high:g}")
    return name_of(name), (low, high)


def once(parser: argparse.ArgumentParser, option: str, pairs: list[tuple]) -> dict:
    names = [name for name, _ in pairs]
    if repeated := sorted({name for name in names if names.count(name) > 1}):
        parser.error(f"{option} names {', '.join(repeated)} more than once")
    return dict(pairs)


def bounds_of(parser: argparse.ArgumentParser, arguments: argparse.Namespace) -> Bounds:
    under = once(parser, "--under", arguments.under)
    if loose := [net for net in under if net not in arguments.nets]:
        parser.error(f"--under bounds {', '.join(loose)}, which --nets does not name")
    return Bounds(nets=arguments.nets, under=under,
                  ranges=once(parser, "--range", arguments.ranges),
                  required=tuple(dict.fromkeys(arguments.required)),
                  pin_ua=arguments.pin_ua, shift_mv=arguments.shift_mv,
                  drift_pct=arguments.drift_pct)


# ----------------------------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------------------------
def main(argv=None) -> int:
    usage = __doc__.strip().split("\n\n")[0].removeprefix("usage: ")
    parser = argparse.ArgumentParser(prog="guard.py", usage=usage)
    parser.add_argument("--nets", type=net_list, required=True, metavar="NET,...",
                        help="the labelled nets, each within the rails at every point")
    parser.add_argument("--under", type=upper_bound, action="append", default=[],
                        metavar="NET=VOLTS", help="a net that must stay under its own bound")
    parser.add_argument("--range", dest="ranges", type=figure_range, action="append", default=[],
                        metavar="NAME=LOW:HIGH", help="every NAME line within LOW to HIGH")
    parser.add_argument("--require", dest="required", type=name_of, action="append", default=[],
                        metavar="NAME", help="at least one NAME line in MEASURED")
    parser.add_argument("--pin-ua", type=limit, default=PIN_UA, metavar="UA",
                        help=f"each pin_ua line at most this (default {PIN_UA:g})")
    parser.add_argument("--shift-mv", type=limit, default=SHIFT_MV, metavar="MV",
                        help=f"each shift_mv line at most this (default {SHIFT_MV:g})")
    parser.add_argument("--drift-pct", type=limit, default=DRIFT_PCT, metavar="PCT",
                        help=f"each drift_pct line at most this (default {DRIFT_PCT:g})")
    parser.add_argument("--scale", default="time", metavar="NAME[,NAME]",
                        help="the name of the first column, or its alternatives")
    parser.add_argument("nets_file", metavar="NETS")
    parser.add_argument("measured", metavar="MEASURED", nargs="?")
    arguments = parser.parse_args(argv)
    bounds = bounds_of(parser, arguments)

    try:
        columns = read_nets(wrdata.resolve(arguments.nets_file), bounds.nets, arguments.scale)
        measured = read_measured(wrdata.resolve(arguments.measured)) if arguments.measured else []
        if (bounds.ranges or bounds.required) and not arguments.measured:
            raise GuardError("--range and --require need the measured file with their lines")
    except wrdata.DataError as error:
        print(f"guard.py: {error}", file=sys.stderr)
        return 2

    problems = check_nets(columns, bounds) + check_measured(measured, bounds)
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
