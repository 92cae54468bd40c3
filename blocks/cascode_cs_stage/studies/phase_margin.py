# ----------------------------------------------------------------------------------------------
# phase_margin.py  phase margin of cascode_cs_stage from written AC data
# ----------------------------------------------------------------------------------------------
"""usage: build/venv/bin/python blocks/cascode_cs_stage/studies/phase_margin.py [RUN]

RUN is the spec folder of a hand_check.py run (build/study/hand_check/spec by default): the
hand bench's open_loop.dat gives the unity crossing and the phase there, set beside the ac
bench's own figures.
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

from nipstack.bench import guard, wrdata

ROOT = Path(__file__).resolve().parents[3]
POINT = "tt_temp_27.0_vdd_3.3"


def unity_crossing(frequency, magnitude, phase) -> tuple[float, float]:
    """(f, phase) where |H| first falls through 1, interpolated on log f and log |H|."""
    for index in range(1, len(frequency)):
        if magnitude[index - 1] >= 1 > magnitude[index]:
            span = math.log(magnitude[index - 1]) - math.log(magnitude[index])
            share = math.log(magnitude[index - 1]) / span
            low, high = math.log(frequency[index - 1]), math.log(frequency[index])
            crossing = math.exp(low + share * (high - low))
            return crossing, phase[index - 1] + share * (phase[index] - phase[index - 1])
    raise ValueError("|H| never falls through 1")


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    run = Path(argv[0]) if argv else ROOT / "build/study/hand_check/spec"
    try:
        columns = wrdata.read(run / "hand" / POINT / "open_loop.dat", "frequency")
        crossing, phase = unity_crossing(columns["frequency"], columns["magnitude"],
                                         columns["phase"])
        ac = dict(guard.read_printed(run / "ac" / POINT / "post.log"))
        bench = ac["gbw_mhz"], ac["phase_margin_deg"]
    except (wrdata.DataError, KeyError, ValueError) as error:
        print(f"phase_margin.py: {error}", file=sys.stderr)
        return 1
    print(f"{'figure':<14} {'from data':>10} {'ac bench':>10}")
    print(f"{'unity (MHz)':<14} {crossing / 1e6:>10.4g} {bench[0]:>10.4g}")
    print(f"{'margin (deg)':<14} {180 + phase:>10.4g} {bench[1]:>10.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
