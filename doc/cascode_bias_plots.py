# ---------------------------------------------------------------------------
# cascode_bias_plots.py  datasheet plots of the cascode bias block
# ---------------------------------------------------------------------------
"""usage: python3 doc/cascode_bias_plots.py [--root DIR]
Reads build/signoff/cascode_bias/ and build/signoff/cascode_bias.sim.iv/, writes doc/img/.
"""
from __future__ import annotations

import argparse
import csv
import hashlib
import importlib.util
import io
import json
import math
import re
import statistics
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nipstack.bench import settle  # noqa: E402

# ---------------------------------------------------------------------------
# runs and limits
# ---------------------------------------------------------------------------
CONFIG       = "signoff/cascode_bias.toml"
RUN_COMMAND  = f"signoff run {CONFIG}"
IV_COMMAND   = f"signoff sim {CONFIG} iv --schematic"
RUN_DIR      = "build/signoff/cascode_bias"
IV_DIR       = "build/signoff/cascode_bias.sim.iv"
NETLIST      = "build/cascode_bias/cascode_bias.spice"
IMAGES       = "doc/img"

# The corners of signoff/cascode_bias.limits.toml in its order, with process and passives. The table
# is locked, so they are listed here rather than read with tomllib, which Python 3.10 lacks.
CORNERS = {
    "tt":       ("tt", "typ"),
    "ss_rlow":  ("ss", "low"),
    "ss_rhigh": ("ss", "high"),
    "ff_rlow":  ("ff", "low"),
    "ff_rhigh": ("ff", "high"),
    "sf_rlow":  ("sf", "low"),
    "sf_rhigh": ("sf", "high"),
    "fs_rlow":  ("fs", "low"),
    "fs_rhigh": ("fs", "high"),
}

IV_VDD           = 3.3     # V
IV_TEMP          = 27.0    # C
IV_SPAN          = (0.0, 3.0)
COMPLIANCE       = (0.8, 2.0)
STARTUP_ROW      = "startup_1us"
RAMP_END         = 1e-6    # s
SETTLE_LIMIT_US  = 50.0
FRACTION         = 0.9
MISMATCH_ROWS    = ("mismatch_01", "mismatch_02", "mismatch_03")
MISMATCH_LIMIT   = 2.0     # %, on one sigma
LEGS             = 4

# Files behind each run that its record does not hash. The netlist is built from the block's
# design.py and the library, so those are held to HEAD too.
BUILD_SOURCES  = ("blocks/cascode_bias/design.py", "nipstack")
RUN_UNRECORDED = (CONFIG, "signoff/cascode_bias.limits.toml", "signoff/pending",
                  "nipstack/bench/settle.py")
IV_READS       = ("blocks/cascode_bias/benches/iv.sp", CONFIG, "signoff/cascode_bias.limits.toml",
                  *BUILD_SOURCES)

NUMBER         = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
RUN_TITLE      = re.compile(r"\* run at (\w+), (\S+) V, (\S+) C(.*)")
SIGMA_WHERE    = re.compile(r"(.+), sigma of (\d+) samples")
MISMATCH_LINE  = re.compile(r"\s*(mismatch_\d+)_pct\s*=(.*)")


class PlotError(RuntimeError):
    pass


def load(name: str, path: Path):
    module_spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(module)
    return module


figures = load("figures", ROOT / "doc" / "figures.py")


# ---------------------------------------------------------------------------
# reading
# ---------------------------------------------------------------------------
def number(text: str, where: str) -> float:
    text = text.strip()
    if not NUMBER.fullmatch(text):
        raise PlotError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text!r} is not finite")
    return value


def read_text(path: Path) -> str:
    if not path.is_file():
        raise PlotError(f"no file {path}")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path} cannot be read: {error}") from None


def read_values(path: Path) -> list[dict]:
    """Rows of values.csv in file order, each value a float."""
    lines = read_text(path).splitlines()
    columns = ["row", "where", "value", "unit", "netlist"]
    if not lines or lines[0].strip() != ",".join(columns):
        raise PlotError(f"{path}:1: header is not {','.join(columns)}")

    rows = []
    for line_number, fields in enumerate(csv.reader(lines[1:]), start=2):
        if len(fields) != len(columns):
            raise PlotError(f"{path}:{line_number}: {len(fields)} fields, {len(columns)} expected")
        row = dict(zip(columns, fields))
        row["value"] = number(row["value"], f"{path}:{line_number}")
        rows.append(row)
    return rows


def read_report(path: Path) -> dict:
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise PlotError(f"{path} is not JSON: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("inputs"), dict) \
            or not report["inputs"]:
        raise PlotError(f"{path} has no 'inputs' map of path to sha256")
    if report.get("not_run"):
        raise PlotError(f"{path} is of a partial run: not run {report['not_run']}")
    return report


def folder_name(where: str) -> str:
    """The run folder signoff makes for a point, from its 'where' text."""
    return re.sub(r"[^\w.+-]", "_", where)


def read_iv(path: Path) -> tuple[list[float], list[float]]:
    """V(OUT0) in V and leg 0's current in A from wrdata output."""
    lines = read_text(path).splitlines()
    if not lines or lines[0].split() != ["v-sweep", "leg0"]:
        raise PlotError(f"{path}:1: header is not 'v-sweep leg0' (wr_vecnames, wr_singlescale)")

    volts, amps = [], []
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 2:
            raise PlotError(f"{path}:{line_number}: {len(fields)} columns, 2 expected")
        volt, amp = (number(field, f"{path}:{line_number}") for field in fields)
        if volts and volt <= volts[-1]:
            raise PlotError(f"{path}:{line_number}: V {volt:g} does not increase")
        volts.append(volt)
        amps.append(amp)

    if len(volts) < 2 or abs(volts[0] - IV_SPAN[0]) > 1e-9 or abs(volts[-1] - IV_SPAN[1]) > 1e-6:
        raise PlotError(f"{path}: the sweep does not run from {IV_SPAN[0]:g} V to {IV_SPAN[1]:g} V")
    return volts, amps


def netlist_body(path: Path) -> list[str]:
    return [line.rstrip() for line in read_text(path).splitlines()
            if line.strip() and not line.lstrip().startswith("*")]


# ---------------------------------------------------------------------------
# picking
# ---------------------------------------------------------------------------
def slowest_point(rows: list[dict]) -> tuple[dict, int, int]:
    """The startup_1us entry with the largest settle_us, the first of a tie; with tie and count."""
    points = [row for row in rows if row["row"] == STARTUP_ROW]
    if not points:
        raise PlotError(f"values.csv has no row {STARTUP_ROW}")
    slowest = max(points, key=lambda row: row["value"])
    tied = sum(row["value"] == slowest["value"] for row in points)
    return slowest, tied, len(points)


def worst_sigma_point(rows: list[dict]) -> tuple[str, int, dict[str, float]]:
    """Point of the largest sigma of any mismatch row, its sample count and each row's sigma."""
    found = {name: [row for row in rows if row["row"] == name] for name in MISMATCH_ROWS}
    if missing := [name for name, entries in found.items() if not entries]:
        raise PlotError(f"values.csv has no row {', '.join(missing)}")

    entries = [row for row in rows if row["row"] in MISMATCH_ROWS]
    worst = max(entries, key=lambda row: row["value"])
    match = SIGMA_WHERE.fullmatch(worst["where"])
    if not match:
        raise PlotError(f"values.csv: {worst['row']} at {worst['where']!r} "
                        "is not a sigma of samples")

    sigmas = {}
    for name in MISMATCH_ROWS:
        same = [row["value"] for row in found[name] if row["where"] == worst["where"]]
        if len(same) != 1:
            raise PlotError(f"values.csv has {len(same)} entries of {name} at {worst['where']!r}")
        sigmas[name] = same[0]
    return match[1], int(match[2]), sigmas


# ---------------------------------------------------------------------------
# data of each plot
# ---------------------------------------------------------------------------
class Startup(NamedTuple):
    where: str
    settle_us: float
    tied: int
    points: int
    times: list
    currents: list
    final: list


class Mismatch(NamedTuple):
    where: str
    sigmas: dict
    samples: dict


def load_iv(iv_dir: Path, netlist: Path) -> dict[str, tuple[list, list]]:
    # The run's own copy of the netlist has its comments blanked, so only the cards are compared.
    used = iv_dir / "netlists" / "cascode_bias.schematic.spice"
    if netlist_body(used) != netlist_body(netlist):
        raise PlotError(f"{used} is not the netlist {netlist} now holds: run `{IV_COMMAND}` again")

    # signoff heads each deck with its corner ('* run at ss, 3.3 V, 27 C, res low, cap low')
    curves = {}
    for corner, (process, passives) in CORNERS.items():
        folder = iv_dir / "spec" / "iv" / corner
        title = read_text(folder / "run.sp").splitlines()[:1]
        match = RUN_TITLE.fullmatch(title[0].rstrip()) if title else None
        rest = "" if passives == "typ" else f", res {passives}, cap {passives}"
        if not match or match[1] != process or match[4] != rest:
            raise PlotError(f"{folder / 'run.sp'}:1: not the title of a run at {corner}")
        vdd, temp = (number(text, f"{folder / 'run.sp'}:1") for text in match.group(2, 3))
        if not (math.isclose(vdd, IV_VDD) and math.isclose(temp, IV_TEMP)):
            raise PlotError(f"{folder / 'run.sp'}: run at {vdd:g} V, {temp:g} C, not "
                            f"{IV_VDD:g} V, {IV_TEMP:g} C")
        curves[corner] = read_iv(folder / "iv.dat")
    return curves


def load_startup(run_dir: Path, rows: list[dict]) -> Startup:
    slowest, tied, points = slowest_point(rows)
    folder = run_dir / "spec" / "ramp_1us" / folder_name(slowest["where"])
    if not folder.is_dir():
        raise PlotError(f"no run folder {folder} for {STARTUP_ROW} at {slowest['where']!r}")

    try:
        times, currents = settle.read_wrdata(folder / "legs.dat", LEGS)
        settle_us, final_ua = settle.settle(times, currents, RAMP_END)
    except settle.SettleError as error:
        raise PlotError(str(error)) from None

    # The settle module printed six digits, so the waveform must give the row's value within them.
    if not math.isclose(max(settle_us), slowest["value"], rel_tol=1e-5, abs_tol=1e-6):
        raise PlotError(f"{folder / 'legs.dat'} settles in {max(settle_us):.6g} us, but values.csv "
                        f"gives {slowest['value']:.6g} us: the run folder is not of this table")
    return Startup(slowest["where"], slowest["value"], tied, points, times, currents,
                   [value * 1e-6 for value in final_ua])


def read_samples(path: Path) -> dict[str, float]:
    values: dict[str, set] = {}
    for line_number, line in enumerate(read_text(path).splitlines(), start=1):
        match = MISMATCH_LINE.match(line)
        if match and match[1] in MISMATCH_ROWS:
            values.setdefault(match[1], set()).add(number(match[2], f"{path}:{line_number}"))
    for name in MISMATCH_ROWS:
        if len(values.get(name, ())) != 1:
            found = len(values.get(name, ()))
            raise PlotError(f"{path}: {found} values of {name}_pct, one expected")
    return {name: values[name].pop() for name in MISMATCH_ROWS}


def load_mismatch(run_dir: Path, rows: list[dict]) -> Mismatch:
    where, count, sigmas = worst_sigma_point(rows)
    mc_dir = run_dir / "spec" / "mc"
    if not mc_dir.is_dir():
        raise PlotError(f"no folder {mc_dir}")

    pattern = re.compile(re.escape(folder_name(where)) + r"_sample_(\d+)")
    folders = sorted((int(match[1]), path) for path in mc_dir.iterdir()
                     if (match := pattern.fullmatch(path.name)))
    if len(folders) != count:
        raise PlotError(f"{mc_dir} holds {len(folders)} samples of {where!r}, values.csv {count}")

    samples = {name: [] for name in MISMATCH_ROWS}
    for _, folder in folders:
        for name, value in read_samples(folder / "post.log").items():
            samples[name].append(value)

    for name in MISMATCH_ROWS:
        sigma = statistics.stdev(samples[name])
        if not math.isclose(sigma, sigmas[name], rel_tol=1e-6):
            raise PlotError(f"the samples of {name} in {mc_dir} give sigma {sigma:.6g}, values.csv "
                            f"{sigmas[name]:.6g}: the run folders are not of this table")
    return Mismatch(where, sigmas, samples)


# ---------------------------------------------------------------------------
# commits
# ---------------------------------------------------------------------------
def git(root: Path, *args: str) -> str:
    try:
        done = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
    except OSError as error:
        raise PlotError(f"git could not run: {error}") from None
    if done.returncode:
        raise PlotError(f"git {' '.join(args)} failed: {done.stderr.strip()}")
    return done.stdout


def uncommitted(root: Path, paths: tuple) -> list[str]:
    """Paths under these that differ from HEAD or that git does not track, as status shows them."""
    status = git(root, "status", "--porcelain", "--untracked-files=all", "--", *paths)
    return [line for line in status.splitlines() if line.strip()]


def head_for(root: Path, paths: tuple, what: str) -> str:
    if missing := [path for path in paths if not (root / path).exists()]:
        raise PlotError(f"{what} read {', '.join(missing)}, which the tree no longer holds")
    if changed := uncommitted(root, paths):
        raise PlotError(f"{what} read files that differ from HEAD or that git does not track, "
                        f"so no commit can be named (git status: "
                        + "; ".join(line.strip() for line in changed) + ")")
    return git(root, "rev-parse", "--short", "HEAD").strip()


def run_commit(root: Path, run_dir: Path) -> str:
    report = read_report(run_dir / "report.json")

    # Built inputs are ignored by git, so run_commit passes them; they must still be the run's.
    for path, digest in sorted(report["inputs"].items()):
        if path.startswith("build/"):
            file = root / path
            if not file.is_file() or hashlib.sha256(file.read_bytes()).hexdigest() != digest:
                raise PlotError(f"{path} is no longer the file that `{RUN_COMMAND}` read")

    try:
        head = figures.run_commit(report, root, unrecorded=RUN_UNRECORDED)
    except figures.FiguresError as error:
        raise PlotError(str(error)) from None
    head_for(root, BUILD_SOURCES, f"the netlist of `{RUN_COMMAND}`")
    return head


def iv_commit(root: Path) -> str:
    return head_for(root, IV_READS, f"`{IV_COMMAND}`")


# ---------------------------------------------------------------------------
# drawing
# ---------------------------------------------------------------------------
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.titlesize": 10, "legend.fontsize": 7.5,
                         "axes.grid": True, "grid.alpha": 0.3})
    return plt


def png(plt, figure, source: str) -> bytes:
    figure.get_layout_engine().set(rect=(0, 0.035, 1, 0.965))
    figure.text(0.01, 0.01, source, fontsize=6.5, color="0.35", ha="left", va="bottom")
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100, metadata={"Software": None})
    plt.close(figure)
    return buffer.getvalue()


def draw_iv(plt, curves: dict, source: str) -> bytes:
    figure, axes = plt.subplots(figsize=(6.4, 4.3), layout="constrained")
    axes.axvspan(*COMPLIANCE, color="tab:green", alpha=0.12,
                 label=f"compliance, {COMPLIANCE[0]:.1f} V to {COMPLIANCE[1]:.1f} V")
    colours = plt.get_cmap("tab10")
    for index, (corner, (volts, amps)) in enumerate(curves.items()):
        axes.plot(volts, [amp * 1e6 for amp in amps], color=colours(index), linewidth=1.2,
                  label=corner)
    axes.set_xlim(*IV_SPAN)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("V(OUT0) (V)")
    axes.set_ylabel("leg 0 current (uA)")
    axes.set_title(f"Leg 0 output characteristic at {IV_TEMP:g} C, {IV_VDD:g} V, nine corners")
    axes.legend(loc="lower right", ncol=2)
    return png(plt, figure, source)


def draw_startup(plt, startup: Startup, source: str) -> bytes:
    from matplotlib import ticker

    figure, axes = plt.subplots(figsize=(6.4, 4.3), layout="constrained")
    times_us = [time * 1e6 for time in startup.times]
    colours = plt.get_cmap("tab10")
    for leg, (values, final) in enumerate(zip(startup.currents, startup.final)):
        axes.plot(times_us, [value * 1e6 for value in values], color=colours(leg),
                  linewidth=2.4 - 0.5 * leg, label=f"leg {leg}, final {final * 1e6:.2f} uA")
    for leg, final in enumerate(startup.final):
        axes.axhline(FRACTION * final * 1e6, color=colours(leg), linestyle=":", linewidth=1.0,
                     label=f"{FRACTION * 100:.0f} % of each final" if leg == 0 else None)
    axes.axvline(RAMP_END * 1e6, color="0.3", linestyle="--", linewidth=1.0,
                 label=f"ramp end, {RAMP_END * 1e6:g} us")
    axes.axvline(RAMP_END * 1e6 + SETTLE_LIMIT_US, color="tab:red", linestyle="--", linewidth=1.0,
                 label=f"limit, {SETTLE_LIMIT_US:g} us after the ramp")

    # Linear through the ramp, logarithmic after it, so the ramp and the 200 us tail both show.
    axes.set_xscale("symlog", linthresh=RAMP_END * 1e6, linscale=1.0)
    axes.xaxis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axes.set_xlim(0, times_us[-1])
    axes.set_ylim(bottom=0)
    axes.set_xlabel("time from the start of the supply ramp (us)")
    axes.set_ylabel("leg current (uA)")

    tie = (f"; all {startup.points} points tie, the first in values.csv is shown"
           if startup.tied == startup.points else
           f"; {startup.tied} points tie, the first in values.csv is shown" if startup.tied > 1
           else "")
    axes.set_title(f"Start-up after a 1 us ramp at {startup.where}\n"
                   f"slowest point of {STARTUP_ROW}, settling {startup.settle_us:.3g} us{tie}",
                   fontsize=9)
    axes.legend(loc="lower right")
    return png(plt, figure, source)


def draw_mismatch(plt, mismatch: Mismatch, source: str) -> bytes:
    figure, axes = plt.subplots(figsize=(6.4, 4.3), layout="constrained")
    data = [mismatch.samples[name] for name in MISMATCH_ROWS]
    reach = max(MISMATCH_LIMIT * 1.5, max(abs(value) for values in data for value in values))
    step = 0.5
    edge = step * math.ceil(reach / step)
    bins = [index * step - edge for index in range(int(round(2 * edge / step)) + 1)]
    labels = [f"leg {name[-1]}, sigma {mismatch.sigmas[name]:.3f} %" for name in MISMATCH_ROWS]
    axes.hist(data, bins=bins, label=labels, color=["tab:blue", "tab:orange", "tab:green"])
    for side in (-1, 1):
        axes.axvline(side * MISMATCH_LIMIT, color="tab:red", linestyle="--", linewidth=1.0,
                     label=f"+/-{MISMATCH_LIMIT:g} %, limit on sigma" if side > 0 else None)
    axes.set_xlim(-edge, edge)
    axes.set_xlabel("100 (I_k - I_0) / I_0 at 2.0 V (%)")
    axes.set_ylabel("samples")
    count = len(data[0])
    axes.set_title(f"Leg mismatch at {mismatch.where}, {count} samples\n"
                   "the point of the largest sigma of the mismatch rows", fontsize=9)
    axes.legend(loc="upper right")
    return png(plt, figure, source)


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def build(root: Path) -> dict[str, bytes]:
    """Every image, by file name, from complete data or not at all."""
    run_dir = root / RUN_DIR
    iv_dir = root / IV_DIR

    rows = read_values(run_dir / "spec" / "values.csv")
    startup = load_startup(run_dir, rows)
    mismatch = load_mismatch(run_dir, rows)
    curves = load_iv(iv_dir, root / NETLIST)

    run_at = run_commit(root, run_dir)
    iv_at = iv_commit(root)
    run_source = f"data: {RUN_COMMAND} ({RUN_DIR}/), commit {run_at}"
    iv_source = f"data: {IV_COMMAND} ({IV_DIR}/), commit {iv_at}"

    plt = pyplot()
    return {
        "cascode_bias_iv.png": draw_iv(plt, curves, iv_source),
        "cascode_bias_startup.png": draw_startup(plt, startup, run_source),
        "cascode_bias_mismatch.png": draw_mismatch(plt, mismatch, run_source),
    }


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="cascode_bias_plots.py")
    parser.add_argument("--root", type=Path, default=ROOT, help="project root (default: this tree)")
    arguments = parser.parse_args(argv)

    try:
        images = build(arguments.root)
    except PlotError as error:
        print(f"cascode_bias_plots: {error}", file=sys.stderr)
        return 1

    out = arguments.root / IMAGES
    out.mkdir(parents=True, exist_ok=True)
    for name, data in images.items():
        (out / name).write_bytes(data)
        print(f"{IMAGES}/{name}  {len(data) / 1024:.0f} KB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
