# ----------------------------------------------------------------------------------------------
# settle.py  start-up settling and overshoot of every leg
# ----------------------------------------------------------------------------------------------
"""usage: python -m nipstack.bench.settle --ramp-end SECONDS [--legs N] [--dead AMPS]
       [--fraction SHARE] [--run-after SECONDS] FILE

FILE is wrdata output (wr_singlescale, wr_vecnames) of time and one current a leg, read under
$SIGNOFF_DIR if set, else the cwd.
"""
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

from nipstack.bench import wrdata

LEGS       = 4
FRACTION   = 0.9      # of the final current
OVER       = 1.1      # of the final current, for over110_us
DEAD       = 2e-6     # A, a leg under this at the end has not started
RUN_AFTER  = 200e-6   # s, least run past the ramp's end

# Printed times carry nine digits and subtract inexactly in binary (1.2 ms less 1 ms
# is under 200 us), so the run's length is compared within this share of the run.
TIME_TOLERANCE = 1e-8


class SettleError(wrdata.DataError):
    pass


# ----------------------------------------------------------------------------------------------
# reading
# ----------------------------------------------------------------------------------------------
def read_wrdata(path: Path, legs: int = LEGS):
    """Times and one current list per leg from a single-scale wrdata file with names."""
    try:
        columns = wrdata.read(path)
    except wrdata.DataError as error:
        raise SettleError(str(error)) from None
    names = list(columns)
    if len(names) != legs + 1:
        raise SettleError(f"{path}:1: {len(names) - 1} currents where {legs} legs are expected")
    times = columns["time"]
    if len(times) < 2:
        raise SettleError(f"{path}: fewer than two time points")
    return times, [columns[name] for name in names[1:]]


# ----------------------------------------------------------------------------------------------
# measurement
# ----------------------------------------------------------------------------------------------
def value_at(times, values, when):
    for index in range(1, len(times)):
        if times[index] >= when:
            share = (when - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def leg_settle(times, values, ramp_end, dead=DEAD, fraction=FRACTION):
    """Seconds from the ramp's end to the leg's last rise through a fraction of its final
    current; a leg that ends under `dead` counts the whole run after the ramp."""
    final = values[-1]
    if final < dead:
        return times[-1] - ramp_end
    threshold = fraction * final

    # waveform from the ramp's end, its first point interpolated
    start = next((index for index, time in enumerate(times) if time > ramp_end), len(times))
    points = [(ramp_end, value_at(times, values, ramp_end))]
    points += list(zip(times[start:], values[start:]))

    crossing = None
    for (time0, value0), (time1, value1) in zip(points, points[1:]):
        if value0 < threshold <= value1:
            crossing = time0 + (threshold - value0) / (value1 - value0) * (time1 - time0)
    # a leg below the threshold at the ramp's end always crosses later, since final is above it
    if crossing is None:
        return 0.0
    return crossing - ramp_end


def settle(times, currents, ramp_end, dead=DEAD, fraction=FRACTION, run_after=RUN_AFTER):
    """settle_us of each leg and final_ua of each leg, in leg order."""
    if ramp_end < times[0]:
        raise SettleError(f"ramp end {ramp_end:g} s is before the first time point {times[0]:g} s")
    margin = TIME_TOLERANCE * abs(times[-1])
    if times[-1] - ramp_end < run_after - margin:
        raise SettleError(f"run ends {(times[-1] - ramp_end) * 1e6:g} us after the ramp, "
                          f"{run_after * 1e6:g} us at least")
    settle_us = [leg_settle(times, values, ramp_end, dead, fraction) * 1e6 for values in currents]
    final_ua = [values[-1] * 1e6 for values in currents]
    return settle_us, final_ua


def time_over(times, values, threshold):
    """Seconds that a piecewise-linear waveform spends above the threshold, summed."""
    total = 0.0
    for time0, value0, time1, value1 in zip(times, values, times[1:], values[1:]):
        if value0 > threshold and value1 > threshold:
            total += time1 - time0
        elif value0 > threshold or value1 > threshold:
            share = (max(value0, value1) - threshold) / abs(value1 - value0)
            total += share * (time1 - time0)
    return total


def overshoot(times, currents, dead=DEAD):
    """peak_ratio and over110_us of each leg, in leg order, over the whole run from t = 0.

    A dead leg counts 0 for both: its final current is near zero, so a ratio to it would be
    huge and say nothing of an overshoot, and settle_us already reports the leg."""
    peak_ratio, over110_us = [], []
    for values in currents:
        final = values[-1]
        if final < dead:
            peak_ratio.append(0.0)
            over110_us.append(0.0)
            continue
        peak_ratio.append(max(values) / final)
        over110_us.append(time_over(times, values, OVER * final) * 1e6)
    return peak_ratio, over110_us


# ----------------------------------------------------------------------------------------------
# arguments, shared with recover
# ----------------------------------------------------------------------------------------------
def add_leg_options(parser: argparse.ArgumentParser) -> None:
    parser.add_argument("--legs", type=int, default=LEGS, metavar="N",
                        help=f"currents in FILE after its time column (default {LEGS})")
    parser.add_argument("--dead", type=float, default=DEAD, metavar="AMPS",
                        help=f"a leg that ends under this has not started (default {DEAD:g})")
    parser.add_argument("--fraction", type=float, default=FRACTION, metavar="SHARE",
                        help=f"of the final current that marks a leg as on (default {FRACTION:g})")
    parser.add_argument("--run-after", type=float, default=RUN_AFTER, metavar="SECONDS",
                        help=f"least run after the ramp or a return (default {RUN_AFTER:g})")


def check_leg_options(arguments: argparse.Namespace) -> None:
    """Raises SettleError for a leg option out of its range."""
    if arguments.legs < 1:
        raise SettleError(f"--legs {arguments.legs}: at least one leg")
    if not math.isfinite(arguments.dead) or arguments.dead < 0:
        raise SettleError(f"--dead {arguments.dead:g}: not a current")
    if not 0 < arguments.fraction < 1:
        raise SettleError(f"--fraction {arguments.fraction:g}: not a share between 0 and 1")
    if not math.isfinite(arguments.run_after) or arguments.run_after <= 0:
        raise SettleError(f"--run-after {arguments.run_after:g}: not a time")


# ----------------------------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------------------------
def main(argv=None):
    usage = __doc__.strip().split("\n\n")[0].removeprefix("usage: ")
    parser = argparse.ArgumentParser(prog="settle.py", usage=usage)
    parser.add_argument("--ramp-end", type=float, required=True, metavar="SECONDS")
    add_leg_options(parser)
    parser.add_argument("file", metavar="FILE")
    arguments = parser.parse_args(argv)

    path = wrdata.resolve(arguments.file)

    try:
        check_leg_options(arguments)
        if not math.isfinite(arguments.ramp_end) or arguments.ramp_end < 0:
            raise SettleError(f"--ramp-end {arguments.ramp_end:g}: not a time")
        times, currents = read_wrdata(path, arguments.legs)
        settle_us, final_ua = settle(times, currents, arguments.ramp_end, arguments.dead,
                                     arguments.fraction, arguments.run_after)
        peak_ratio, over110_us = overshoot(times, currents, arguments.dead)
    except SettleError as error:
        print(f"settle.py: {error}", file=sys.stderr)
        return 1

    print(f"settle_us = {max(settle_us):.6g}")
    for value in final_ua:
        print(f"final_ua = {value:.6g}")
    for leg, value in enumerate(settle_us):
        print(f"settle{leg}_us = {value:.6g}")
    print(f"peak_ratio = {max(peak_ratio):.6g}")
    print(f"over110_us = {max(over110_us):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
