#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# reference.py  extracted block's figures for the Verilog-A model
# ----------------------------------------------------------------------------------------------
"""usage: python3 blocks/cascode_bias/model/reference.py [--supply] DATA
Post script of the knee bench: prints i_at_2v_ua, knee_v and sweep_s from its files. With
--supply, that of the supply bench: prints each leg's and the supply current's final value and
its 90 % VDD from the ramp. Files are read under $SIGNOFF_DIR if set, else the cwd.
"""
from __future__ import annotations

import argparse
import bisect
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from nipstack.bench import guard, wrdata  # noqa: E402

CONFIG     = "blocks/cascode_bias/model/reference.toml"
VHOLD      = 2.0     # V, the legs' operating point
FALL       = 0.02    # share under the current at VHOLD that marks the knee
GRID       = 1e-6    # V, a sweep point counts as VHOLD within this
DC_FIGURES = {"overhead_ua": 1, "ileg_ua": 4, "rout_mohm": 4}
KNEE_FIGURES = {"i_at_2v_ua": 1, "knee_v": 1, "sweep_s": 1}

SUPPLY_TOP = 3.63    # V, the end of the supply ramp
SHARE      = 0.9     # share of the final current that marks the block as on
CURVES     = ("leg0", "leg1", "leg2", "leg3", "supply")
SUPPLY_FIGURES = {"leg_final_ua": 4, "supply_final_ua": 1, "leg_on_v": 4, "supply_on_v": 1}


class ReferenceError(wrdata.DataError):
    pass


# ---------------------------------------------------------------------------
# knee
# ---------------------------------------------------------------------------
def current_at(volts: list[float], amps: list[float], where: float = VHOLD) -> float:
    for volt, amp in zip(volts, amps):
        if abs(volt - where) < GRID:
            return amp
    raise ReferenceError(f"the sweep has no point at {where} V")


def knee_voltage(volts: list[float], amps: list[float], fall: float = FALL) -> float:
    """Highest V_OUT under VHOLD where the current is `fall` under its value at VHOLD.

    The sweep is walked down from VHOLD, so a leg that turns over near 0 V does not matter,
    and the crossing is interpolated between the two points around it."""
    if len(volts) != len(amps) or len(volts) < 2:
        raise ReferenceError("the sweep needs two points or more, one current a point")
    if any(later <= earlier for earlier, later in zip(volts, volts[1:])):
        raise ReferenceError("the sweep's voltages must rise from point to point")
    reference = current_at(volts, amps)
    if not reference > 0:
        raise ReferenceError(f"the current at {VHOLD} V is {reference:g} A, not a sink's")
    level = (1 - fall) * reference
    top = next(index for index, volt in enumerate(volts) if abs(volt - VHOLD) < GRID)
    for index in range(top, 0, -1):
        if amps[index - 1] <= level < amps[index]:
            share = (level - amps[index - 1]) / (amps[index] - amps[index - 1])
            return volts[index - 1] + share * (volts[index] - volts[index - 1])
    raise ReferenceError(f"the current stays within {100 * fall:g} % of its value at {VHOLD} V "
                         f"down to {volts[0]:g} V, so the sweep holds no knee")


def read_sweep(path: Path) -> tuple[list[float], list[float]]:
    try:
        columns = wrdata.read(path, "v-sweep")
    except wrdata.DataError as error:
        raise ReferenceError(str(error)) from None
    if len(columns) != 2:
        raise ReferenceError(f"{path}:1: {len(columns) - 1} currents where one is expected")
    volts, amps = columns.values()
    return volts, amps


def read_seconds(path: Path) -> float:
    try:
        lines = wrdata.read_text(path)
    except wrdata.DataError as error:
        raise ReferenceError(str(error)) from None
    if len(lines) != 1 or not wrdata.NUMBER.fullmatch(lines[0].strip()):
        raise ReferenceError(f"{path}: not one time in seconds")
    return float(lines[0])


def sweep_seconds(folder: Path) -> float:
    """The sweep's time between its stamps, less the time of one stamp (a shell start, about
    3 ms, which is most of a model's sweep)."""
    start, end, after = (read_seconds(folder / f"sweep_{name}.txt")
                         for name in ("start", "end", "after"))
    if not start <= end <= after:
        raise ReferenceError(f"{folder}: the sweep's time stamps are out of order")
    return max(0.0, (end - start) - (after - end))


# ---------------------------------------------------------------------------
# supply ramp
# ---------------------------------------------------------------------------
def read_ramp(path: Path) -> dict[str, list[float]]:
    """vdd and every curve of CURVES, from 0 V to SUPPLY_TOP, of the supply bench or the model."""
    try:
        columns = wrdata.read(path, "vdd")
    except wrdata.DataError as error:
        raise ReferenceError(str(error)) from None
    names = tuple(columns)[1:]
    if names != CURVES:
        raise ReferenceError(f"{path}:1: columns {' '.join(names)}, not {' '.join(CURVES)}")
    volts = columns["vdd"]
    if len(volts) < 2:
        raise ReferenceError(f"{path}: the ramp needs two points or more")
    if abs(volts[0]) > GRID or abs(volts[-1] - SUPPLY_TOP) > GRID:
        raise ReferenceError(f"{path}: the ramp runs from {volts[0]:g} to {volts[-1]:g} V, "
                             f"not from 0 to {SUPPLY_TOP:g} V")
    return columns


def crossing(volts: list[float], amps: list[float], share: float = SHARE) -> float:
    """VDD from which the current stays at `share` of its final value or more.

    The ramp is walked down from its end, and the crossing is interpolated between the two
    points around it."""
    if len(volts) != len(amps) or len(volts) < 2:
        raise ReferenceError("the ramp needs two points or more, one current a point")
    final = amps[-1]
    if not final > 0:
        raise ReferenceError(f"the final current is {final:g} A, so the block never ran")
    level = share * final
    for index in range(len(volts) - 1, 0, -1):
        if amps[index - 1] < level:
            part = (level - amps[index - 1]) / (amps[index] - amps[index - 1])
            return volts[index - 1] + part * (volts[index] - volts[index - 1])
    raise ReferenceError(f"the current stays over {100 * share:g} % of its final value down to "
                         f"{volts[0]:g} V, so the ramp holds no turn-on")


def interpolate(volts: list[float], amps: list[float], where: float) -> float:
    """The current at `where` on a ramp of rising volts, linear between points."""
    if not volts[0] - GRID <= where <= volts[-1] + GRID:
        raise ReferenceError(f"{where:g} V lies outside the ramp, {volts[0]:g} to {volts[-1]:g} V")
    index = min(max(bisect.bisect_left(volts, where), 1), len(volts) - 1)
    part = (where - volts[index - 1]) / (volts[index] - volts[index - 1])
    return amps[index - 1] + part * (amps[index] - amps[index - 1])


# ---------------------------------------------------------------------------
# run folders
# ---------------------------------------------------------------------------
def read_figures(path: Path, expected: dict[str, int]) -> dict[str, list[float]]:
    """The figures a post script printed, each name exactly as often as `expected` says.

    The guard prints them only for a state that passed, so a missing name is a refused run."""
    try:
        printed = guard.read_printed(path)
    except (guard.GuardError, wrdata.DataError) as error:
        raise ReferenceError(str(error)) from None
    figures: dict[str, list[float]] = {}
    for name, value in printed:
        figures.setdefault(name, []).append(value)
    for name, count in expected.items():
        found = len(figures.get(name, []))
        if found != count:
            raise ReferenceError(f"{path}: {found} values of {name}, {count} expected")
    return figures


def point_folder(out: Path, bench: str, temp: float, vdd: float) -> Path:
    return out / "spec" / bench / f"tt_temp_{float(temp)}_vdd_{vdd:g}"


def run_benches(out: Path, bench: str, temps, vdds=(3.3,), cores: int = 6) -> None:
    """signoff sim of one bench at tt on the extracted netlist, one ngspice thread a run."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "-j", str(cores),
               "--out", str(out),
               "--at", "temp=" + ",".join(f"{temp:g}" for temp in temps),
               "--at", "vdd=" + ",".join(f"{vdd:g}" for vdd in vdds)]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True,
                              text=True)
    except OSError as error:
        raise ReferenceError(f"signoff did not start: {error}") from None
    # exit 1 is a missed row (the stretch row current); the figures are judged point by point
    if done.returncode not in (0, 1):
        raise ReferenceError(f"{' '.join(command)} exited {done.returncode}:\n"
                             f"{done.stdout[-2000:]}{done.stderr[-2000:]}")


def read_supply_run(folder: Path) -> dict[str, list[float]]:
    """The ramp of a supply run whose guard passed (its post log holds the figures)."""
    read_figures(folder / "post.log", SUPPLY_FIGURES)
    return read_ramp(folder / "supply.dat")


def collect(out: Path, temps, vdd: float = 3.3,
            cores: int = 6) -> dict[float, dict[str, object]]:
    """Leg currents, R_out, overhead and knee at each temperature, and the supply ramp, from
    guarded runs."""
    out = Path(out).resolve()
    run_benches(out / "dc", "dc", temps, (vdd,), cores)
    run_benches(out / "knee", "knee", temps, (vdd,), cores)
    run_benches(out / "supply", "supply", temps, (SUPPLY_TOP,), cores)
    figures = {}
    for temp in temps:
        dc = read_figures(point_folder(out / "dc", "dc", temp, vdd) / "post.log", DC_FIGURES)
        knee = read_figures(point_folder(out / "knee", "knee", temp, vdd) / "post.log",
                            KNEE_FIGURES)
        figures[temp] = {
            "ileg_ua":     dc["ileg_ua"],
            "rout_mohm":   dc["rout_mohm"],
            "overhead_ua": dc["overhead_ua"][0],
            "knee_v":      knee["knee_v"][0],
            "sweep_s":     knee["sweep_s"][0],
            "ramp":        read_supply_run(point_folder(out / "supply", "supply", temp,
                                                        SUPPLY_TOP)),
        }
    return figures


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def print_supply(path: Path) -> int:
    try:
        ramp = read_ramp(path)
        crossings = {name: crossing(ramp["vdd"], ramp[name]) for name in CURVES}
    except wrdata.DataError as error:
        print(f"reference.py: {error}", file=sys.stderr)
        return 1
    for name in CURVES:
        kind = "supply" if name == "supply" else "leg"
        print(f"{kind}_final_ua = {ramp[name][-1] * 1e6:.10g}")
    for name in CURVES:
        kind = "supply" if name == "supply" else "leg"
        print(f"{kind}_on_v = {crossings[name]:.10g}")
    return 0


def main(argv=None) -> int:
    usage = __doc__.strip().split("\n")[0].removeprefix("usage: ")
    parser = argparse.ArgumentParser(prog="reference.py", usage=usage)
    parser.add_argument("--supply", action="store_true")
    parser.add_argument("data", metavar="DATA")
    arguments = parser.parse_args(argv)
    if arguments.supply:
        return print_supply(wrdata.resolve(arguments.data))

    sweep = wrdata.resolve(arguments.data)
    try:
        volts, amps = read_sweep(sweep)
        knee = knee_voltage(volts, amps)
        seconds = sweep_seconds(sweep.parent)
    except wrdata.DataError as error:
        print(f"reference.py: {error}", file=sys.stderr)
        return 1
    print(f"i_at_2v_ua = {current_at(volts, amps) * 1e6:.10g}")
    print(f"knee_v = {knee:.10g}")
    print(f"sweep_s = {seconds:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
