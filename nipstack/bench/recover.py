# ----------------------------------------------------------------------------------------------
# recover.py  recovery of every leg after each return of the supply
# ----------------------------------------------------------------------------------------------
"""usage: python -m nipstack.bench.recover --return SECONDS [--return ...] [--legs N]
       [--dead AMPS] [--fraction SHARE] [--run-after SECONDS] FILE

FILE is wrdata output (wr_singlescale, wr_vecnames) of the legs under $SIGNOFF_DIR if set, else
the cwd. Each return's window runs for --run-after; a leg's final current is its current at the
window's end, and its time is read as nipstack.bench.settle reads a start-up.
"""
from __future__ import annotations

import argparse
import math
import sys

from nipstack.bench import settle, wrdata


class RecoverError(wrdata.DataError):
    pass


def window(times, values, start, end):
    """The waveform up to `end`, its last point interpolated there."""
    kept = [(time, value) for time, value in zip(times, values) if time < end]
    kept.append((end, settle.value_at(times, values, end)))
    return [time for time, _ in kept], [value for _, value in kept]


def recover(times, currents, returns, dead=settle.DEAD, fraction=settle.FRACTION,
            run_after=settle.RUN_AFTER):
    """Seconds from each return to every leg's last rise through the fraction, a list a return."""
    if not returns:
        raise RecoverError("no return of the supply given")
    if sorted(returns) != list(returns):
        raise RecoverError("the returns must be given in the order of time")
    margin = settle.TIME_TOLERANCE * abs(times[-1])
    results = []
    for number, start in enumerate(returns):
        end = start + run_after
        if start < times[0]:
            raise RecoverError(f"return {start:g} s is before the first time point {times[0]:g} s")
        if end > times[-1] + margin:
            raise RecoverError(f"the run ends {(times[-1] - start) * 1e6:g} us after the return at "
                               f"{start * 1e6:g} us, {run_after * 1e6:g} us at least")
        following = returns[number + 1] if number + 1 < len(returns) else math.inf
        if following < end - margin:
            raise RecoverError(f"the return at {following * 1e6:g} us falls inside the window of "
                               f"the return at {start * 1e6:g} us")
        end = min(end, times[-1])
        legs = []
        for values in currents:
            span_times, span_values = window(times, values, start, end)
            legs.append((settle.leg_settle(span_times, span_values, start, dead, fraction) * 1e6,
                         span_values[-1] * 1e6))
        results.append(legs)
    return results


def main(argv=None):
    usage = __doc__.strip().split("\n\n")[0].removeprefix("usage: ")
    parser = argparse.ArgumentParser(prog="recover.py", usage=usage)
    parser.add_argument("--return", dest="returns", type=float, action="append", default=[],
                        metavar="SECONDS")
    settle.add_leg_options(parser)
    parser.add_argument("file", metavar="FILE")
    arguments = parser.parse_args(argv)

    try:
        settle.check_leg_options(arguments)
        if not all(math.isfinite(value) and value >= 0 for value in arguments.returns):
            raise RecoverError("a return is not a time")
        times, currents = settle.read_wrdata(wrdata.resolve(arguments.file), arguments.legs)
        results = recover(times, currents, arguments.returns, arguments.dead, arguments.fraction,
                          arguments.run_after)
    except wrdata.DataError as error:
        print(f"recover.py: {error}", file=sys.stderr)
        return 1

    print(f"recover_us = {max(time for legs in results for time, _ in legs):.6g}")
    for number, legs in enumerate(results, start=1):
        print(f"recover{number}_us = {max(time for time, _ in legs):.6g}")
        for _, final in legs:
            print(f"final{number}_ua = {final:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
