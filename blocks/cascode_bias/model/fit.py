#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# fit.py  Verilog-A model parameters from the extracted block
# ----------------------------------------------------------------------------------------------
"""usage: build/venv/bin/python blocks/cascode_bias/model/fit.py [--out FOLDER] [--write] [-j CORES]

Runs the dc, knee and supply benches on the extracted netlist at tt, prints the extracted
figures, the model's parameters and each fit's residuals, and with --write puts the parameters
into blocks/cascode_bias/cascode_bias.va. Runs go to build/signoff/cascode_bias_model_fit.
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import reference  # noqa: E402

MODEL      = reference.ROOT / "blocks" / "cascode_bias" / "cascode_bias.va"
OUT        = reference.ROOT / "build" / "signoff" / "cascode_bias_model_fit"
TEMPS      = (-40, 0, 27, 85, 125)
VDDS       = (2.97, 3.3, 3.63)
TNOM       = 27.0
VNOM       = 3.3
VHOLD      = reference.VHOLD
FALL       = reference.FALL
ON_SHARES  = (0.1, 0.99)   # shares of the plateau over which the turn-on is fitted


class FitError(Exception):
    pass


# ---------------------------------------------------------------------------
# fitting
# ---------------------------------------------------------------------------
def quadratic(points, values, centre: float = TNOM) -> tuple[float, float, float]:
    """Least-squares value, tc1 and tc2 of value (1 + tc1 d + tc2 d^2), d = point - centre,
    the points being temperatures unless said otherwise."""
    if len(points) < 3 or len(points) != len(values):
        raise FitError("a quadratic needs three points or more, one value each")
    rows = [(1.0, point - centre, (point - centre) ** 2) for point in points]
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(3)] for i in range(3)]
    right = [sum(row[i] * value for row, value in zip(rows, values)) for i in range(3)]
    c0, c1, c2 = solve3(normal, right)
    return c0, c1 / c0, c2 / c0


def solve3(matrix, right) -> list[float]:
    """Gaussian elimination with partial pivoting, 3 x 3."""
    rows = [list(row) + [value] for row, value in zip(matrix, right)]
    for column in range(3):
        pivot = max(range(column, 3), key=lambda index: abs(rows[index][column]))
        if rows[pivot][column] == 0:
            raise FitError("the points do not fix a quadratic")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for index in range(column + 1, 3):
            factor = rows[index][column] / rows[column][column]
            rows[index] = [a - factor * b for a, b in zip(rows[index], rows[column])]
    result = [0.0] * 3
    for index in (2, 1, 0):
        known = sum(rows[index][k] * result[k] for k in range(index + 1, 3))
        result[index] = (rows[index][3] - known) / rows[index][index]
    return result


def evaluate(value: float, tc1: float, tc2: float, temp: float) -> float:
    delta = temp - TNOM
    return value * (1 + tc1 * delta + tc2 * delta * delta)


def knee_scale(knee_v: float, current: float, resistance: float) -> float:
    """The model's tanh scale that puts its 2 % point at knee_v, for one leg's I and R_out."""
    target = (1 - FALL) / (1 + (knee_v - VHOLD) / (current * resistance))
    if not 0 < target < 1:
        raise FitError(f"no tanh scale gives a knee at {knee_v:g} V")
    return knee_v / math.atanh(target)


def line(figures: dict, name: str) -> float:
    """Relative change per volt of VDD about VNOM, the mean over the temperatures."""
    slopes = []
    for temp in TEMPS:
        low, nominal, high = (mean(figures[(temp, vdd)][name]) for vdd in VDDS)
        slopes.append((high - low) / ((VDDS[2] - VDDS[0]) * nominal))
    return mean(slopes)


def supply_terms(figures: dict, temp: float) -> tuple[float, float]:
    """The overhead's line (1/V) and curve (1/V^2) about VNOM at one temperature, from the
    parabola through its runs at VDDS."""
    _, slope, curve = quadratic(VDDS, [figures[(temp, vdd)]["overhead_ua"] for vdd in VDDS], VNOM)
    return slope, curve


def logistic(volts, amps, plateau) -> tuple[float, float]:
    """Midpoint and width of plateau / (1 + exp(-(V - von) / width)) on a ramp.

    The logit of amps / plateau is a straight line in V, fitted by least squares over the points
    between the ON_SHARES of the plateau."""
    points = []
    for volt, amp, top in zip(volts, amps, plateau):
        share = amp / top
        if ON_SHARES[0] < share < ON_SHARES[1]:
            points.append((volt, math.log(share / (1 - share))))
    if len(points) < 3:
        raise FitError(f"{len(points)} points of the ramp between {ON_SHARES[0]:g} and "
                       f"{ON_SHARES[1]:g} of the plateau, three or more needed")
    middle_x = mean([x for x, _ in points])
    middle_y = mean([y for _, y in points])
    spread = sum((x - middle_x) ** 2 for x, _ in points)
    slope = sum((x - middle_x) * (y - middle_y) for x, y in points) / spread
    if not slope > 0:
        raise FitError("the ramp's current does not rise with VDD")
    width = 1 / slope
    return middle_x - middle_y * width, width


def plateaus(figures: dict, temp: float, ileg_line: float, volts) -> dict[str, list[float]]:
    """The legs' mean and the supply current as fully on, against VDD, at one temperature."""
    point = figures[(temp, VNOM)]
    slope, curve = supply_terms(figures, temp)
    leg, overhead = mean(point["ileg_ua"]) * 1e-6, point["overhead_ua"] * 1e-6
    return {
        "legs":   [leg * (1 + ileg_line * (volt - VNOM)) for volt in volts],
        "supply": [overhead * (1 + slope * (volt - VNOM) + curve * (volt - VNOM) ** 2)
                   for volt in volts],
    }


def mean(values) -> float:
    values = values if isinstance(values, list) else [values]
    return sum(values) / len(values)


def fit(figures: dict, ramps: dict) -> tuple[dict[str, float], list[str]]:
    """Model parameters and one residual line a fitted quantity and temperature."""
    at = {temp: figures[(temp, VNOM)] for temp in TEMPS}
    ileg_line = line(figures, "ileg_ua")
    quantities = {
        "ileg":     [mean(at[temp]["ileg_ua"]) * 1e-6 for temp in TEMPS],
        "rout":     [mean(at[temp]["rout_mohm"]) * 1e6 for temp in TEMPS],
        "overhead": [at[temp]["overhead_ua"] * 1e-6 for temp in TEMPS],
    }
    quantities["knee"] = [knee_scale(at[temp]["knee_v"], current, resistance)
                          for temp, current, resistance
                          in zip(TEMPS, quantities["ileg"], quantities["rout"])]
    terms = [supply_terms(figures, temp) for temp in TEMPS]
    quantities["overhead_line"] = [slope for slope, _ in terms]
    quantities["overhead_curve"] = [curve for _, curve in terms]

    # turn-on of the mean leg and of the supply current against their plateaus
    for temp in TEMPS:
        ramp = ramps[temp]
        legs = [mean(list(currents)) for currents in zip(*(ramp[f"leg{k}"] for k in range(4)))]
        tops = plateaus(figures, temp, ileg_line, ramp["vdd"])
        for name, amps, top in (("ileg", legs, tops["legs"]),
                                ("overhead", ramp["supply"], tops["supply"])):
            von, width = logistic(ramp["vdd"], amps, top)
            quantities.setdefault(f"{name}_von", []).append(von)
            quantities.setdefault(f"{name}_width", []).append(width)

    parameters, residuals = {}, []
    for name, values in quantities.items():
        value, tc1, tc2 = quadratic(TEMPS, values)
        parameters.update({name: value, f"{name}_tc1": tc1, f"{name}_tc2": tc2})
        for temp, measured in zip(TEMPS, values):
            fitted = evaluate(value, tc1, tc2, temp)
            residuals.append(f"{name:<14} {temp:>5g} C  {measured:.6g}  fit {fitted:.6g}  "
                             f"{100 * (fitted / measured - 1):+.3f} %")
    parameters["ileg_line"] = ileg_line
    return parameters, residuals


# ---------------------------------------------------------------------------
# runs and model file
# ---------------------------------------------------------------------------
def run(out: Path, cores: int = 6) -> tuple[dict, dict]:
    """Every figure, by (temp, vdd), from guarded runs, the knee at VNOM alone; and the supply
    ramp by temp."""
    reference.run_benches(out / "dc", "dc", TEMPS, VDDS, cores)
    reference.run_benches(out / "knee", "knee", TEMPS, (VNOM,), cores)
    reference.run_benches(out / "supply", "supply", TEMPS, (reference.SUPPLY_TOP,), cores)
    figures = {}
    for temp in TEMPS:
        for vdd in VDDS:
            folder = reference.point_folder(out / "dc", "dc", temp, vdd)
            dc = reference.read_figures(folder / "post.log", reference.DC_FIGURES)
            figures[(temp, vdd)] = {"ileg_ua": dc["ileg_ua"], "rout_mohm": dc["rout_mohm"],
                                    "overhead_ua": dc["overhead_ua"][0]}
        folder = reference.point_folder(out / "knee", "knee", temp, VNOM)
        knee = reference.read_figures(folder / "post.log", reference.KNEE_FIGURES)
        figures[(temp, VNOM)]["knee_v"] = knee["knee_v"][0]
    ramps = {temp: reference.read_supply_run(reference.point_folder(
                 out / "supply", "supply", temp, reference.SUPPLY_TOP))
             for temp in TEMPS}
    return figures, ramps


def write(parameters: dict[str, float], path: Path = MODEL) -> None:
    """Each `parameter real NAME = VALUE from ...` of the model takes its fitted value, the
    `from` column kept where it is."""
    text = path.read_text()
    for name, value in parameters.items():
        pattern = re.compile(rf"(parameter real {name} += )(\S+)( +)(?=from)")

        def replace(match, number=f"{value:.6g}"):
            width = len(match[2]) + len(match[3])
            return match[1] + number + " " * max(1, width - len(number))

        text, count = pattern.subn(replace, text)
        if count != 1:
            raise FitError(f"{path}: {count} declarations of parameter {name}")
    path.write_text(text)


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def main(argv=None) -> int:
    usage = __doc__.strip().split("\n")[0].removeprefix("usage: ")
    parser = argparse.ArgumentParser(prog="fit.py", usage=usage)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--write", action="store_true")
    parser.add_argument("-j", dest="cores", type=int, default=6)
    arguments = parser.parse_args(argv)

    try:
        figures, ramps = run(arguments.out.resolve(), arguments.cores)
        parameters, residuals = fit(figures, ramps)
        if arguments.write:
            write(parameters)
    except (reference.ReferenceError, FitError) as error:
        print(f"fit.py: {error}", file=sys.stderr)
        return 1

    print("extracted figures, tt, mean of the legs")
    print("  temp   vdd   ileg_ua  rout_mohm  overhead_ua  knee_v")
    for (temp, vdd), point in sorted(figures.items()):
        knee = f"{point['knee_v']:.4f}" if "knee_v" in point else "-"
        print(f"{temp:>6g} {vdd:>5g} {mean(point['ileg_ua']):>9.4f} {mean(point['rout_mohm']):>10.2f}"
              f" {point['overhead_ua']:>12.4f}  {knee}")
    print(f"\nsupply ramp to {reference.SUPPLY_TOP:g} V, tt: final current and VDD at 90 % of it")
    print("  temp  legs_ua  supply_ua  legs_on_v  supply_on_v")
    for temp in TEMPS:
        ramp = ramps[temp]
        legs = [ramp[f"leg{k}"] for k in range(4)]
        legs_on = mean([reference.crossing(ramp["vdd"], amps) for amps in legs])
        print(f"{temp:>6g} {mean([amps[-1] for amps in legs]) * 1e6:>8.4f}"
              f" {ramp['supply'][-1] * 1e6:>10.4f} {legs_on:>10.4f}"
              f" {reference.crossing(ramp['vdd'], ramp['supply']):>12.4f}")
    print("\nresiduals of the quadratics")
    for row in residuals:
        print(f"  {row}")
    print("\nparameters")
    for name, value in parameters.items():
        print(f"  parameter real {name:<18} = {value:.5g};")
    return 0


if __name__ == "__main__":
    sys.exit(main())
