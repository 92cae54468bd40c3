# ---------------------------------------------------------------------------
# make_cases.py  leg-current tables for the settle_us tests
# ---------------------------------------------------------------------------
"""Writes the tables beside this file: python3 tests/cases/settle/make_cases.py"""
from pathlib import Path

US = 1e-6   # s
UA = 1e-6   # A

# ---------------------------------------------------------------------------
# leg waveforms, (time us, current uA) corners joined by straight lines
# ---------------------------------------------------------------------------
SETTLED = [(0, 0), (1, 10)]
FAST    = [(0, 0), (1, 0), (11, 10)]
SLOW    = [(0, 0), (1, 0), (41, 10)]

# ramp ends at 1 us, runs end at 201 us
CASES = {
    "settled":       [SETTLED] * 4,
    "dead_under":    [SETTLED] * 3 + [[(0, 0), (1, 0), (101, 1.99)]],
    "dead_over":     [SETTLED] * 3 + [[(0, 0), (1, 0), (101, 2.01)]],
    "cross_49_9":    [SETTLED, [(0, 0), (1, 0), (48.9, 8), (52.9, 10)], SETTLED, SETTLED],
    "cross_50_1":    [SETTLED, [(0, 0), (1, 0), (49.1, 8), (53.1, 10)], SETTLED, SETTLED],
    "recross":       [SETTLED, SETTLED,
                      [(0, 0), (1, 0), (11, 10), (21, 10), (26, 8), (31, 8), (36, 10)], SETTLED],
    "ringing":       [SETTLED, SETTLED, SETTLED,
                      [(0, 0), (0.5, 10), (1, 12), (20, 12), (25, 8.5), (30, 10)]],
    "slow_first":    [SLOW, SETTLED, SETTLED, FAST],
    "slow_last":     [FAST, SETTLED, SETTLED, SLOW],
    "run_200":       [FAST] * 4,
}

# Overshoot, each peak a triangle from 10 uA. TRIANGLE is over 11 uA from 5.5 to 10 us, 4.5 us;
# TWO_BUMPS from 21.5 to 24.5 and 41.5 to 44.5 us, 6 us in all; HIGH from 5 2/3 to 9 2/3 us,
# 4 us; LOW from 6 to 9 us, 3 us; JUST_OVER for 6 x 0.01 / 1.01 us. SPIKE ends at 4 uA and is
# over 4.4 uA from 1.1 to 9.2 us; DEAD_SPIKE ends at 1.5 uA, a leg that has not started.
TRIANGLE   = [(0, 0), (1, 10), (5, 10), (7, 14), (11, 10)]
TWO_BUMPS  = [(0, 0), (1, 10), (20, 10), (23, 12), (26, 10), (40, 10), (43, 12), (46, 10)]
HIGH       = [(0, 0), (1, 10), (5, 10), (7, 13), (11, 10)]
LOW        = [(0, 0), (1, 10), (5, 10), (7, 12), (11, 10)]
JUST_OVER  = [(0, 0), (1, 10), (5, 10), (7, 11.01), (11, 10)]
JUST_UNDER = [(0, 0), (1, 10), (5, 10), (7, 10.99), (11, 10)]
SPIKE      = [(0, 0), (2, 8), (10, 4)]
DEAD_SPIKE = [(0, 0), (2, 8), (10, 1.5)]
CASES.update({
    "overshoot_exact": [SETTLED, TWO_BUMPS, TRIANGLE, SETTLED],
    "peak_first":      [HIGH, SETTLED, SETTLED, LOW],
    "peak_last":       [LOW, SETTLED, SETTLED, HIGH],
    "over_110_1":      [SETTLED, JUST_OVER, SETTLED, SETTLED],
    "over_109_9":      [SETTLED, JUST_UNDER, SETTLED, SETTLED],
    "dead_spike":      [SETTLED] * 3 + [DEAD_SPIKE],
    "live_spike":      [SETTLED] * 3 + [SPIKE],
})

# other ends, and a 1 ms ramp whose 1.2 ms end reads short in binary floating point
RAMP_1MS = [(0, 0), (1000, 10)]
LATE_1MS = [(0, 0), (1000, 5), (1020, 10)]
RUNS = {
    "run_199_9":      ([FAST] * 4, 200.9, 10),
    "ramp_1ms_200":   ([RAMP_1MS, LATE_1MS, RAMP_1MS, RAMP_1MS], 1200, 100),
    "ramp_1ms_199_9": ([RAMP_1MS, LATE_1MS, RAMP_1MS, RAMP_1MS], 1199.9, 100),
}


def sample(corners, time):
    if time >= corners[-1][0]:
        return corners[-1][1]
    for (time0, value0), (time1, value1) in zip(corners, corners[1:]):
        if time0 <= time <= time1:
            return value0 + (value1 - value0) * (time - time0) / (time1 - time0)
    return corners[0][1]


def table(legs, end=201.0, step=10):
    grid = {float(time) for time in range(0, int(end) + 1, step) if time <= end}
    grid |= {float(time) for corners in legs for time, _ in corners if time <= end}
    grid |= {0.5, 1.0, end}
    times = sorted(grid)
    return times, [[sample(corners, time) for time in times] for corners in legs]


# ---------------------------------------------------------------------------
# wrdata form: set wr_singlescale, set wr_vecnames
# ---------------------------------------------------------------------------
def header(legs):
    names = ["time"] + [f"i(v{leg})" for leg in range(legs)]
    return "".join(f" {name:<15}" for name in names) + "\n"


def row(values):
    return "".join(f"{value: .8e} " for value in values) + "\n"


def wrdata(times, currents):
    text = header(len(currents))
    for index, time in enumerate(times):
        text += row([time * US] + [leg[index] * UA for leg in currents])
    return text


# Hand-computed crossing: ramp end 3 us, between samples. Leg 0 is 1.75 uA at
# 3 us and rises from 4 uA at 6 us to 12 uA at 11 us, so it passes 9 uA at
# 6 + 5 x 5/8 = 9.125 us, 6.125 us after the ramp. Leg 2 passes 9 uA at
# 2 + 0.9 x 1.1 = 2.99 us, just before the ramp's end, and gives 0.
EXACT_TIMES = [0, 2, 3.1, 6, 11, 15, 203]
EXACT_LEGS  = [
    [0, 1, 1.825, 4, 12, 10, 10],
    [0, 10, 10, 10, 10, 10, 10],
    [0, 0, 10, 10, 10, 10, 10],
    [0, 10, 10, 10, 10, 10, 10],
]


# ---------------------------------------------------------------------------
# broken tables
# ---------------------------------------------------------------------------
def replaced(text, line, old, new):
    lines = text.splitlines(keepends=True)
    lines[line] = lines[line].replace(old, new, 1)
    return "".join(lines)


def two_scales(times, currents):
    names = []
    for leg in range(len(currents)):
        names += ["time", f"i(v{leg})"]
    text = "".join(f" {name:<15}" for name in names) + "\n"
    for index, time in enumerate(times):
        values = []
        for leg in currents:
            values += [time * US, leg[index] * UA]
        text += row(values)
    return text


def broken(times, currents):
    good = wrdata(times, currents)
    lines = good.splitlines(keepends=True)
    current = lines[5].split()[2]
    return {
        "empty":          "",
        "header_only":    lines[0],
        "garbled":        replaced(good, 5, current, "1.0e-0x5"),
        "nan":            replaced(good, 5, current, "nan"),
        "short_row":      "".join(lines[:5] + [lines[5].rsplit(" ", 2)[0] + " \n"] + lines[6:]),
        "time_repeated":  "".join(lines[:6] + lines[5:]),
        "blank_line":     "".join(lines[:6] + ["\n"] + lines[6:]),
        "three_legs":     wrdata(times, currents[:3]),
        "no_names":       "".join(lines[1:]),
        "two_scales":     two_scales(times, currents),
    }


def write_cases(folder: Path):
    written = {}
    for name, legs in CASES.items():
        written[name] = wrdata(*table(legs))
    for name, (legs, end, step) in RUNS.items():
        written[name] = wrdata(*table(legs, end, step))
    written["exact"] = wrdata(EXACT_TIMES, EXACT_LEGS)
    written.update(broken(*table(CASES["slow_first"])))
    for name, text in written.items():
        (folder / f"{name}.dat").write_text(text)
    return sorted(written)


if __name__ == "__main__":
    print("\n".join(write_cases(Path(__file__).resolve().parent)))
