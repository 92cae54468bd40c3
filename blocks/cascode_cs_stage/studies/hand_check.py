# ----------------------------------------------------------------------------------------------
# hand_check.py  hand values of cascode_cs_stage against its benches
# ----------------------------------------------------------------------------------------------
"""usage: build/venv/bin/python blocks/cascode_cs_stage/studies/hand_check.py [--logs HAND AC]

Runs the hand and ac benches on the schematic at tt, 27 C, 3.3 V and sets the hand values of
nipstack.analysis, fed with the devices' own figures, beside the benches'. With --logs, reads
the two guarded post logs named and runs nothing. Exits 1 where a ratio lies outside 0.5 to 2
or a figure is missing.
"""
from __future__ import annotations

import argparse
import math
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

from nipstack import analysis
from nipstack.bench import guard, wrdata

ROOT = Path(__file__).resolve().parents[3]
CONFIG = "signoff/cascode_cs_stage.toml"
POINT = "tt_temp_27.0_vdd_3.3"
OUT = "build/study/hand_check"

LOW, HIGH   = 0.5, 2.0
CLOAD       = 1e-12        # F, the ac bench's Cload
RSOURCE     = 1e3          # ohm, the hand bench's Rsource
LOAD_UNITS  = 8            # p StackedPair units in parallel on OUT
DEVICE_FIGURES = ("gm_us", "gmb_us", "gds_ns", "cgs_ff", "cgd_ff")


class Row(NamedTuple):
    name: str
    unit: str
    hand: float
    simulated: float


class MissingFigure(Exception):
    pass


# ---- reading -----------------------------------------------------------------------------------
def figure(figures: dict[str, float], name: str, log: str) -> float:
    if name not in figures:
        raise MissingFigure(f"{log}: no {name}")
    return figures[name]


def device(figures: dict[str, float], name: str, log: str) -> dict[str, float]:
    """One device's g_m, g_mb, g_ds in S and C_gs, C_gd in F."""
    scale = {"us": 1e-6, "ns": 1e-9, "ff": 1e-15}
    values = {}
    for key in DEVICE_FIGURES:
        quantity, unit = key.rsplit("_", 1)
        values[quantity] = figure(figures, f"{name}_{key}", log) * scale[unit]
    return values


def load_rout(figures: dict[str, float], log: str) -> float:
    mirror, cascode = device(figures, "p1", log), device(figures, "p2", log)
    unit = analysis.cascode_rout_body(cascode["gm"], cascode["gmb"], 1 / mirror["gds"],
                                      1 / cascode["gds"])
    return unit / LOAD_UNITS


# ---- comparison --------------------------------------------------------------------------------
def compare(hand: dict[str, float], ac: dict[str, float]) -> list[Row]:
    """Gain, GBW, C_in and the input pole of the cascode stage, hand against simulation."""
    m1, m2 = device(hand, "m1", "hand"), device(hand, "m2", "hand")
    rout_n = analysis.cascode_rout_body(m2["gm"], m2["gmb"], 1 / m1["gds"], 1 / m2["gds"])
    gain = analysis.cascode_stage_gain(m1["gm"], rout_n, load_rout(hand, "hand"))
    cout = figure(hand, "cout_ff", "hand") * 1e-15
    cin = analysis.cascode_input_cap(m1["cgs"], m1["cgd"], m1["gm"], m2["gm"])
    return [
        Row("gain", "dB", 20 * math.log10(gain), figure(ac, "gain_db", "ac")),
        Row("gbw", "MHz", analysis.gbw_hz(m1["gm"], CLOAD + cout) / 1e6,
            figure(ac, "gbw_mhz", "ac")),
        Row("cin", "fF", cin * 1e15, figure(ac, "cin_ff", "ac")),
        Row("input pole", "MHz", analysis.pole_hz(RSOURCE, cin) / 1e6,
            figure(hand, "input_pole_mhz", "hand")),
    ]


def ratio_of(row: Row) -> float:
    """Hand over simulation, a gain in dB taken as V/V."""
    if row.unit == "dB":
        return 10 ** ((row.hand - row.simulated) / 20)
    return row.hand / row.simulated if row.simulated else math.inf


def problems(rows: list[Row]) -> list[str]:
    return [f"{row.name}: ratio {ratio_of(row):.3f} outside {LOW} to {HIGH}"
            for row in rows if not LOW <= ratio_of(row) <= HIGH]


def table(rows: list[Row]) -> str:
    lines = [f"{'figure':<12} {'unit':<5} {'hand':>10} {'simulated':>10} {'ratio':>7}"]
    lines += [f"{row.name:<12} {row.unit:<5} {row.hand:>10.4g} {row.simulated:>10.4g} "
              f"{ratio_of(row):>7.3f}" for row in rows]
    return "\n".join(lines)


# ---- runs --------------------------------------------------------------------------------------
def run_benches(out: str, benches: tuple[str, ...] = ("hand", "ac"), *extra: str) -> Path:
    command = ["signoff", "sim", CONFIG, *benches, "--schematic",
               "--corner", "tt", "--at", "temp=27", "--at", "vdd=3.3", "-j", "2", "--out", out, *extra]
    # signoff sim ends 1 where a row is missed, as the wire study's gain is; 2 is its error
    if subprocess.run(command, cwd=ROOT, stdout=subprocess.DEVNULL).returncode > 1:
        raise RuntimeError(f"signoff sim failed: {' '.join(command)}")
    return ROOT / out / "spec"


def post_log(spec: Path, bench: str) -> Path:
    """The one point's post log of a bench's run."""
    logs = sorted((spec / bench).glob("*/post.log"))
    if len(logs) != 1:
        raise MissingFigure(f"{spec / bench}: {len(logs)} post logs, not one")
    return logs[0]


def read_logs(hand_log: Path, ac_log: Path) -> tuple[dict[str, float], dict[str, float]]:
    return dict(guard.read_printed(hand_log)), dict(guard.read_printed(ac_log))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="hand_check.py")
    parser.add_argument("--logs", type=Path, nargs=2, metavar=("HAND", "AC"))
    arguments = parser.parse_args(argv)
    if arguments.logs:
        hand_log, ac_log = arguments.logs
    else:
        spec = run_benches(OUT)
        hand_log, ac_log = spec / "hand" / POINT / "post.log", spec / "ac" / POINT / "post.log"

    try:
        rows = compare(*read_logs(hand_log, ac_log))
    except (wrdata.DataError, MissingFigure, ValueError) as error:
        print(f"hand_check.py: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    failed = problems(rows)
    for line in failed:
        print(f"hand_check.py: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
