#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# settle.py  start-up settling of every leg after a supply ramp
# ---------------------------------------------------------------------------
"""usage: python3 blocks/cascode_bias/benches/settle.py [--legs N] --ramp-end SECONDS FILE
FILE is wrdata output (wr_singlescale, wr_vecnames) under $SIGNOFF_DIR if set, else the cwd.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
from pathlib import Path

LEGS       = 4
FRACTION   = 0.9      # of the final current
DEAD       = 2e-6     # A, a leg under this at the end has not started
RUN_AFTER  = 200e-6   # s, least run past the ramp's end
NUMBER     = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

# Printed times carry nine digits and subtract inexactly in binary (1.2 ms less 1 ms
# is under 200 us), so the run's length is compared within this share of the run.
TIME_TOLERANCE = 1e-8


class SettleError(Exception):
    pass


# ---------------------------------------------------------------------------
# reading
# ---------------------------------------------------------------------------
def read_wrdata(path: Path, legs: int = LEGS):
    """Times and one current list per leg from a single-scale wrdata file with names."""
    if not path.is_file():
        raise SettleError(f"no file {path}")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SettleError(f"{path} cannot be read: {error}") from None
    if not lines:
        raise SettleError(f"{path} is empty")

    header = lines[0].split()
    if not header or header[0] != "time":
        raise SettleError(f"{path}:1: no header starting with 'time' "
                          "(the deck must set wr_vecnames)")
    if "time" in header[1:]:
        raise SettleError(f"{path}:1: time is repeated (the deck must set wr_singlescale)")
    if len(header) != legs + 1:
        raise SettleError(f"{path}:1: {len(header) - 1} currents where {legs} legs are expected")

    times, currents = [], [[] for _ in range(legs)]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise SettleError(f"{path}:{number}: blank line")
        if len(fields) != legs + 1:
            raise SettleError(f"{path}:{number}: {len(fields)} columns, {legs + 1} expected")
        if not all(NUMBER.fullmatch(field) for field in fields):
            if any(field.lstrip("+-").lower() in ("nan", "inf") for field in fields):
                raise SettleError(f"{path}:{number}: not finite in '{line.strip()}'")
            raise SettleError(f"{path}:{number}: not a number in '{line.strip()}'")
        values = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in values):
            raise SettleError(f"{path}:{number}: not finite in '{line.strip()}'")
        if times and values[0] <= times[-1]:
            raise SettleError(f"{path}:{number}: time {values[0]:g} does not increase")
        times.append(values[0])
        for leg, value in enumerate(values[1:]):
            currents[leg].append(value)

    if len(times) < 2:
        raise SettleError(f"{path}: fewer than two time points")
    return times, currents


# ---------------------------------------------------------------------------
# measurement
# ---------------------------------------------------------------------------
def value_at(times, values, when):
    for index in range(1, len(times)):
        if times[index] >= when:
            share = (when - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def leg_settle(times, values, ramp_end):
    """Seconds from the ramp's end to the leg's last rise through 90% of its final current."""
    final = values[-1]
    if final < DEAD:
        return times[-1] - ramp_end
    threshold = FRACTION * final

    # waveform from the ramp's end, its first point interpolated
    start = next((index for index, time in enumerate(times) if time > ramp_end), len(times))
    points = [(ramp_end, value_at(times, values, ramp_end))]
    points += list(zip(times[start:], values[start:]))

    crossing = None
    for (time0, value0), (time1, value1) in zip(points, points[1:]):
        if value0 < threshold <= value1:
            crossing = time0 + (threshold - value0) / (value1 - value0) * (time1 - time0)
    # a leg below 90% at the ramp's end always crosses later, since final is above it
    if crossing is None:
        return 0.0
    return crossing - ramp_end


def settle(times, currents, ramp_end):
    """settle_us of each leg and final_ua of each leg, in leg order."""
    if ramp_end < times[0]:
        raise SettleError(f"ramp end {ramp_end:g} s is before the first time point {times[0]:g} s")
    margin = TIME_TOLERANCE * abs(times[-1])
    if times[-1] - ramp_end < RUN_AFTER - margin:
        raise SettleError(f"run ends {(times[-1] - ramp_end) * 1e6:g} us after the ramp, "
                          f"{RUN_AFTER * 1e6:g} us at least")
    settle_us = [leg_settle(times, values, ramp_end) * 1e6 for values in currents]
    final_ua = [values[-1] * 1e6 for values in currents]
    return settle_us, final_ua


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def main(argv=None):
    usage = __doc__.strip().removeprefix("usage: ")
    parser = argparse.ArgumentParser(prog="settle.py", usage=usage)
    parser.add_argument("--ramp-end", type=float, required=True, metavar="SECONDS")
    parser.add_argument("--legs", type=int, default=LEGS, metavar="N")
    parser.add_argument("file", metavar="FILE")
    arguments = parser.parse_args(argv)

    path = Path(arguments.file)
    if not path.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / path

    try:
        if arguments.legs < 1:
            raise SettleError(f"--legs {arguments.legs}: at least one leg")
        if not math.isfinite(arguments.ramp_end) or arguments.ramp_end < 0:
            raise SettleError(f"--ramp-end {arguments.ramp_end:g}: not a time")
        times, currents = read_wrdata(path, arguments.legs)
        settle_us, final_ua = settle(times, currents, arguments.ramp_end)
    except SettleError as error:
        print(f"settle.py: {error}", file=sys.stderr)
        return 1

    print(f"settle_us = {max(settle_us):.6g}")
    for value in final_ua:
        print(f"final_ua = {value:.6g}")
    for leg, value in enumerate(settle_us):
        print(f"settle{leg}_us = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
