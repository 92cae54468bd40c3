# ---------------------------------------------------------------------------
# cascode_bias_datasheet.py  datasheet of the cascode bias block
# ---------------------------------------------------------------------------
"""usage: build/venv/bin/python doc/cascode_bias_datasheet.py [--run DIR] [--commit REV]
Reads the last `signoff run` and a margins run at tt, 27 C, 3.3 V, writes
doc/cascode_bias_datasheet.md and doc/img/.
"""
from __future__ import annotations

import argparse
import functools
import hashlib
import importlib.util
import math
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nipstack import analysis  # noqa: E402
from nipstack.bench import guard, settle, wrdata  # noqa: E402

# ---------------------------------------------------------------------------
# runs, rows and files
# ---------------------------------------------------------------------------
CONFIG          = "signoff/cascode_bias.toml"
RUN_COMMAND     = f"signoff run {CONFIG}"
RUN_DIR         = "build/signoff/cascode_bias"
MARGINS_DIR     = "build/signoff/ds_margins"
MARGINS_COMMAND = (f"signoff sim {CONFIG} margins --schematic --corner tt --at temp=27 "
                   f"--at vdd=3.3 --out {MARGINS_DIR}")
MARGINS_BENCH   = "blocks/cascode_bias/benches/margins.sp"
PAGE            = "doc/cascode_bias_datasheet.md"
COMMAND         = "build/venv/bin/python doc/cascode_bias_datasheet.py"
DESIGN          = "blocks/cascode_bias/design.py"
NETLIST         = "build/cascode_bias/cascode_bias.spice"
BUILD           = ("-m", "nipstack", "build", "cascode_bias")
REBUILT         = ("build/cascode_bias/cascode_bias.gds", "build/cascode_bias/cascode_bias.spice",
                   "build/lef/cascode_bias.lef")

# binding rows first, then stretch and the project's own, as the table lists them
ROWS = ("rout", "compliance", "overhead", "mismatch_01", "mismatch_02", "mismatch_03",
        "startup_1us", "startup_1ms", "area", "current", "line", "rout_08", "startup_full",
        "recover")
TYPICAL = "tt temp=27 vdd=3.3"
TYPICAL_TEMP = 27.0
HAND_FACTOR = 2.0
VDD_POINTS = (0.9, 1.0, 1.1)
LEG_UA = 10.0                  # design.circuit's default

VIEWS = (
    ("layout (GDS)", "build/cascode_bias/cascode_bias.gds",
     f"built by `python -m nipstack build cascode_bias`, not committed"),
    ("abstract (LEF)", "lef/cascode_bias.lef", "committed, equal to the built one"),
    ("symbol", "blocks/cascode_bias/cascode_bias.sym", "xschem symbol"),
    ("behavioural model", "blocks/cascode_bias/cascode_bias.va", "Verilog-A, compiled by openvaf"),
)

USE = (
    "A deck that places the block loads the kit's combined model library, "
    "`.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt` (or another corner's "
    "section), as the sign-off does. The library under libs.tech/ngspice holds other models and "
    "gives 12.0 uA a leg at tt, 27 C, against 9.41 uA. The block's netlist is "
    "build/cascode_bias/cascode_bias.spice (schematic, written by `make`) or "
    "build/extracted/cascode_bias.spice (written by `signoff extract signoff/cascode_bias.toml`, "
    "which empties build/signoff/cascode_bias unless `--out` names another folder).",
    "",
    "An operating point or a DC sweep solved from nothing can land on a state that no powered "
    "block reaches. The kit's res_xhigh_po turns its resistance negative past about 52 V across "
    "its body, and the solver can find the top of the reference resistor (the net vr) far above "
    "VDD, at tens of volts to kilovolts, with every leg under 2 uA. A probe of the block at "
    "commit a3d8bc0 reported a default DC sweep of leg 0 from 0 to 3.3 V on the extracted netlist "
    "at tt, 27 C that landed there at OUT0 = 0 V (vr at 23.6 kV, leg 1 at 0.64 uA), while every "
    "point from 0.01 V on was sound; the same sweep in 50 mV steps, run without nodesets under "
    "ngspice's defaults and under the sign-off's settings, stayed on the powered state, so the "
    "state a solve finds hangs on its path. Such a state shows as "
    "vr over 1 V, or a leg under 2 uA or over 40 uA with its output above 0.3 V. Every bench "
    "of the sign-off but mc starts from a supply ramp with the labelled nets held at 0 V by "
    "`.ic`, and every bench checks the state it reaches before it prints a figure. The mc "
    "bench solves from the nodesets `.nodeset v(X.vbp)={VDD - 1.37} v(X.vbpc)={VDD - 1.9} "
    "v(X.vbn)=0.9 v(X.vcas)=1.23 v(X.vbr)=0.81 v(X.vr)=0.058 v(X.vst)=0.01`, with X the "
    "block's instance. "
    "They do not reach the powered state in every Monte Carlo sample. In `signoff run "
    "signoff/cascode_bias.toml` on the tree of commit 402258d, 3 of the 810 samples landed "
    "outside the bench's bounds, which include the test above. A solve from these nodesets must "
    "therefore be checked by the test and, where it fails, taken from a supply ramp, as the mc "
    "bench does. blocks/cascode_bias/user_dc.sp is a deck to copy for this: it sweeps leg 0 "
    "from these nodesets and checks the state at every point, and "
    "tests/test_user_dc.py runs it on the extracted block at tt, 27 C, where every point, "
    "OUT0 = 0 V included, is the powered state.",
)

MARGINS_KEYS = ("iref_ua", "r_kohm", "kprime_ua_per_v2", "slope_factor_n", "gm_over_id",
                "startup_static_ua", "mirror_gds_ns", "cascode_gm_us", "cascode_gmb_us",
                "cascode_gds_ns", "rout_ac_mohm", "rout_hand_body_mohm", "leg_ua",
                "sigma_pred_pct")
CAUGHT = re.compile(r"caught by spec:(\w+)")

# start-up benches, each with the row that lists its points
RAMPS          = (("ramp_1us", "startup_1us"), ("ramp_1ms", "startup_1ms"))
FULL           = (("start_full", "startup_full"),)
OVERSHOOT_KEYS = ("settle_us", "peak_ratio", "over110_us")

FAULT_NOTES = {
    "vcas_copy_width":
        "The specification's fault list expects a cut V_CAS copy to fail compliance, but the "
        "copy_width study (schematic, the tree of commit fe4e342) gives compliance at 0.43 % at "
        "most, against the row's 2 %, down to the narrowest copy (0.42 um), since the mirror "
        "device under the triode cascode stays saturated (Design review, R13). The cut copy is "
        "caught by rout_08, and the compliance miss is listed as "
        "nipstack:miss:vcas_copy_width_compliance (cascode_bias: cascode bias generator, "
        "section 7.2).",
}


class DatasheetError(RuntimeError):
    pass


def load(name: str, path: Path):
    module_spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(module_spec)
    sys.modules[name] = module  # dataclasses look their module up here
    module_spec.loader.exec_module(module)
    return module


plots = load("cascode_bias_plots", ROOT / "doc" / "cascode_bias_plots.py")
figures = plots.figures
design = load("cascode_bias_design", ROOT / DESIGN)


# ---------------------------------------------------------------------------
# reading the run
# ---------------------------------------------------------------------------
def read_run(run_dir: Path) -> tuple[dict, list[dict], list[dict]]:
    """Report, table rows by spec item, and values.csv with float values."""
    try:
        report, table, _ = figures.read_run(run_dir)
    except figures.FiguresError as error:
        raise DatasheetError(str(error)) from None
    try:
        values = plots.read_values(run_dir / "spec" / "values.csv")
    except plots.PlotError as error:
        raise DatasheetError(str(error)) from None

    # checks the page needs
    report_path = run_dir / "report.json"
    for check in ("spec", "faults"):
        result = report["checks"].get(check)
        if not isinstance(result, dict) or not isinstance(result.get("items"), list):
            raise DatasheetError(f"{report_path} has no items of the check {check!r}")
    items = report["checks"]["spec"]["items"]

    # The table lists every row in the configuration's order; report.json names the binding
    # rows as items (with one item for the corners, which has no values) and the stretch rows
    # in its notes only.
    valued = {value["row"] for value in values}
    binding = [(item.get("name"), str(item.get("text", ""))) for item in items
               if item.get("name") in valued]
    stretch = [(match[1], match[2]) for note in report["checks"]["spec"].get("notes", [])
               if (match := re.match(r"stretch row (\w+), (.*)", note))]
    lines = [line for line in table.splitlines()[2:] if line.startswith("|")]
    columns = ("about", "limit", "worst", "unit", "where", "least", "greatest", "status")
    rows = []
    for line in lines:
        cells = [cell.strip().replace("\\|", "|")
                 for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != len(columns):
            raise DatasheetError(f"{run_dir / 'spec' / 'table.md'}: {len(cells)} columns in "
                                 f"{line[:40]!r}, {len(columns)} expected")
        names = stretch if "(stretch)" in cells[-1] else binding
        if not names:
            raise DatasheetError(f"{run_dir / 'spec' / 'table.md'} holds a row that "
                                 f"{report_path} does not name: {cells[0]!r}")
        name, text = names.pop(0)
        if f" at {cells[4]}" not in text:
            raise DatasheetError(f"{run_dir / 'spec' / 'table.md'}: the row {cells[0]!r} is "
                                 f"worst at {cells[4]}, but {report_path} gives {name} {text!r}")
        rows.append({"name": name, **dict(zip(columns, cells))})
    if binding or stretch:
        raise DatasheetError(f"{run_dir / 'spec' / 'table.md'} has no line for "
                             f"{', '.join(name for name, _ in binding + stretch)} of "
                             f"{report_path}")

    # every row, in report and values
    named = {row["name"] for row in rows}
    for name in ROWS:
        if name not in named:
            raise DatasheetError(f"row {name} is missing from {report_path}")
        if name not in valued:
            raise DatasheetError(f"row {name} is missing from {run_dir / 'spec' / 'values.csv'}")
    return report, rows, values


def typical(values: list[dict], name: str) -> tuple[float, float]:
    """Least and greatest value of a row at tt, 27 C, 3.3 V, or at tt, 27 C where vdd is no axis."""
    entries = [value for value in values if value["row"] == name]
    for match in (lambda where: where == TYPICAL,
                  lambda where: where == "tt temp=27",
                  lambda where: where.startswith("tt temp=27,")):
        found = [value["value"] for value in entries if match(value["where"])]
        if found:
            return min(found), max(found)
    if len(entries) == 1:
        return entries[0]["value"], entries[0]["value"]
    return math.nan, math.nan


def fault_commands(config: Path) -> dict[str, str]:
    """The command of each [[fault]] that a command, not a row, must catch."""
    try:
        faults = tomllib.loads(config.read_text()).get("fault", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{config} cannot be read: {error}") from None
    return {fault["name"]: fault["command"] for fault in faults if "command" in fault}


def typical_text(low: float, high: float) -> str:
    """The least to the greatest, one figure where both read alike to four digits."""
    if math.isnan(low):
        return "none"
    if f"{low:.4g}" == f"{high:.4g}":
        return f"{low:.4g}"
    return f"{low:.4g} to {high:.4g}"


def margin(row: dict) -> str:
    worst = float(row["worst"])
    least = re.search(r"at least (\S+)", row["limit"])
    most = re.search(r"at most (\S+)", row["limit"])
    gaps = []
    if least:
        gaps.append(worst - float(least[1].rstrip(",")))
    if most:
        gaps.append(float(most[1]) - worst)
    if not gaps:
        return ""
    gap = min(gaps)
    return f"{gap:.0f}" if abs(gap) >= 1e4 else f"{gap:.4g}"


# ---------------------------------------------------------------------------
# commit check
# ---------------------------------------------------------------------------
def git(root: Path, *args: str) -> bytes:
    try:
        done = subprocess.run(["git", *args], cwd=root, capture_output=True)
    except OSError as error:
        raise DatasheetError(f"git could not run: {error}") from None
    if done.returncode:
        raise DatasheetError(f"git {' '.join(args)} failed: {done.stderr.decode().strip()}")
    return done.stdout


def sha256(data: bytes) -> str:
    return hashlib.sha256(data).hexdigest()


@functools.lru_cache(maxsize=None)
def rebuild(root: Path, commit: str) -> dict[str, str]:
    """sha256 of every rebuilt file, from the commit built in a clean worktree."""
    temp = Path(tempfile.mkdtemp(prefix="datasheet_"))
    tree = temp / "tree"
    try:
        git(root, "worktree", "add", "--detach", str(tree), commit)
        done = subprocess.run([sys.executable, *BUILD], cwd=tree, capture_output=True, text=True,
                              timeout=600)
        if done.returncode:
            raise DatasheetError(f"`python {' '.join(BUILD)}` failed on commit {commit[:7]}: "
                                 + (done.stderr.strip().splitlines() or ["no message"])[-1])
        digests = {}
        for path in REBUILT:
            if not (tree / path).is_file():
                raise DatasheetError(f"the build of commit {commit[:7]} wrote no {path}")
            digests[path] = sha256((tree / path).read_bytes())
        return digests
    finally:
        subprocess.run(["git", "worktree", "remove", "--force", str(tree)], cwd=root,
                       capture_output=True)
        subprocess.run(["git", "worktree", "prune"], cwd=root, capture_output=True)
        shutil.rmtree(temp, ignore_errors=True)


def check_commit(report: dict, root: Path, commit: str = "HEAD",
                 held: tuple = plots.RUN_UNRECORDED + (MARGINS_BENCH,)) -> str:
    """The commit, short, whose committed and rebuilt files are every input the run read."""
    full = git(root, "rev-parse", "--verify", f"{commit}^{{commit}}").decode().strip()
    short = full[:7]
    inputs = report["inputs"]

    # files of the commit
    blobs = {}
    for entry in git(root, "ls-tree", "-r", "-z", full).decode().split("\0"):
        meta, _, path = entry.partition("\t")
        if meta.split()[1:2] == ["blob"]:
            blobs[path] = meta.split()[2]

    # a clean tree for the inputs
    committed = sorted(path for path in inputs if path in blobs)
    status = git(root, "status", "--porcelain", "--untracked-files=all", "--",
                 *committed, *held).decode()
    if dirty := [line[3:] for line in status.splitlines() if line.strip()]:
        raise DatasheetError(f"the working tree differs from HEAD in {', '.join(dirty)}, "
                             f"which the run read: commit or restore them first")

    # committed inputs against the commit
    for path in committed:
        if sha256(git(root, "cat-file", "blob", blobs[path])) != inputs[path]:
            raise DatasheetError(f"{path} of commit {short} is not the file the run read "
                                 f"(sha256 differs): the run is of another commit")
    for path in held:
        if path in blobs and (root / path).is_file() and \
                sha256((root / path).read_bytes()) != sha256(git(root, "cat-file", "blob",
                                                                 blobs[path])):
            raise DatasheetError(f"{path} differs from commit {short}")

    # built inputs against a rebuild of the commit
    built = sorted(path for path in inputs if path not in blobs)
    if unknown := [path for path in built if path not in REBUILT]:
        raise DatasheetError(f"the run read {', '.join(unknown)}, which commit {short} does "
                             f"not hold and its build does not write")
    rebuilt = rebuild(root, full)
    for path in built:
        if rebuilt[path] != inputs[path]:
            raise DatasheetError(f"{path} built from commit {short} is not the file the run "
                                 f"read (sha256 differs): the run is of another design")
    return short


# ---------------------------------------------------------------------------
# hand values
# ---------------------------------------------------------------------------
def read_margins(margins_dir: Path, netlist: Path) -> dict[str, float]:
    """First value of each figure of the margins run at tt, 27 C, 3.3 V."""
    folders = sorted((margins_dir / "spec" / "margins").glob("tt_temp_27*_vdd_3.3"))
    if len(folders) != 1:
        raise DatasheetError(f"{margins_dir}/spec/margins holds {len(folders)} runs at tt, 27 C, "
                             f"3.3 V, one expected: run `{MARGINS_COMMAND}`")
    folder = folders[0]
    title = plots.read_text(folder / "run.sp").splitlines()[:1]
    if not title or not title[0].startswith("* run at tt, 3.3 V, 27 C"):
        raise DatasheetError(f"{folder / 'run.sp'}:1: not a run at tt, 3.3 V, 27 C")
    used = margins_dir / "netlists" / "cascode_bias.schematic.spice"
    if plots.netlist_body(used) != plots.netlist_body(netlist):
        raise DatasheetError(f"{used} is not the netlist {netlist} holds: run "
                             f"`{MARGINS_COMMAND}` again")

    # post.log holds only what the guard printed, so a refused state gives no figure here
    try:
        printed = guard.read_printed(folder / "post.log")
    except (guard.GuardError, wrdata.DataError) as error:
        raise DatasheetError(str(error)) from None
    found: dict[str, float] = {}
    for name, value in printed:
        found.setdefault(name, value)
    if missing := [key for key in MARGINS_KEYS if key not in found]:
        raise DatasheetError(f"{folder / 'post.log'} has no {', '.join(missing)}: "
                             f"{MARGINS_BENCH} prints them")
    return found


def hand_values(margins: dict[str, float]) -> dict[str, dict]:
    """Each row's hand value at tt, 27 C, 3.3 V, with the device values it used."""
    units = LEG_UA / design.UNIT_UA
    w_over_l = design.CORE["w"] / design.CORE["l"]
    r = margins["r_kohm"] * 1e3

    # leg current, both laws
    square = units * analysis.beta_current_square_law(
        design.K, margins["kprime_ua_per_v2"] * 1e-6, w_over_l, r)
    weak = units * analysis.beta_current_weak_inversion(
        margins["slope_factor_n"], design.K, r, TYPICAL_TEMP)

    # leg R_out, four units in parallel
    unit_rout = analysis.cascode_rout_body(margins["cascode_gm_us"] * 1e-6,
                                           margins["cascode_gmb_us"] * 1e-6,
                                           1 / (margins["mirror_gds_ns"] * 1e-9),
                                           1 / (margins["cascode_gds_ns"] * 1e-9))
    rout = unit_rout / units

    # mismatch of two legs, overhead
    area = units * design.UNIT["w"] * design.UNIT["l"]
    sigma = analysis.mismatch_sigma_pct(margins["gm_over_id"], design.AVT_MV_UM, area)
    overhead = 5 * margins["iref_ua"] + margins["startup_static_ua"]

    return {
        "current": {"value": square * 1e6, "high": weak * 1e6, "units": units,
                    "how": f"{units:g} x the beta multiplier's I_ref, square law "
                           f"{square * 1e6:.2f} uA to weak inversion {weak * 1e6:.2f} uA"},
        "rout": {"value": rout / 1e6, "units": units,
                 "how": f"(g_m2 + g_mb2) r_o2 r_o1 / {units:g} (analysis.cascode_rout_body)"},
        "mismatch": {"value": sigma, "area": area,
                     "how": f"sqrt(2) (g_m/I_D) A_VT / sqrt(W L), W L = {area:.1f} um2 "
                            f"(analysis.mismatch_sigma_pct)"},
        "overhead": {"value": overhead,
                     "how": f"5 x I_ref + start-up, 5 x {margins['iref_ua']:.3f} + "
                            f"{margins['startup_static_ua']:.3f} uA"},
    }


def hand_for(row: str, hands: dict) -> dict | None:
    if row.startswith("mismatch_"):
        return hands["mismatch"]
    return hands.get(row)


def finding(hand: dict, simulated: float) -> str | None:
    """A factor-of-2 miss between a hand value and the run, in words, or None."""
    low, high = hand["value"], hand.get("high", hand["value"])
    for value in {low, high}:
        ratio = value / simulated
        if ratio > HAND_FACTOR or ratio < 1 / HAND_FACTOR:
            return f"{value:.4g} is {ratio:.2f} times the run's {simulated:.4g}"
    return None


# ---------------------------------------------------------------------------
# start-up overshoot and the supply plot
# ---------------------------------------------------------------------------
def read_overshoot(run_dir: Path, values: list[dict], benches: tuple) -> list[dict]:
    """peak_ratio and over110_us that the settle module printed at each point of the benches."""
    # values.csv holds the rows' figures only, so these two come from each run's post.log
    table = run_dir / "spec" / "values.csv"
    points = []
    for bench, row in benches:
        entries = [value for value in values if value["row"] == row]
        if not entries:
            raise DatasheetError(f"{table} has no row {row}, which lists the points of {bench}")
        for entry in entries:
            log = run_dir / "spec" / bench / plots.folder_name(entry["where"]) / "post.log"
            try:
                printed = dict(guard.read_printed(log))
            except (guard.GuardError, wrdata.DataError) as error:
                raise DatasheetError(str(error)) from None
            if missing := [key for key in OVERSHOOT_KEYS if key not in printed]:
                raise DatasheetError(f"{log} has no {', '.join(missing)}: the run is older than "
                                     f"nipstack.bench.settle, which prints them, run `{RUN_COMMAND}` again")

            # the settle module printed six digits, as values.csv holds them
            if not math.isclose(printed["settle_us"], entry["value"], rel_tol=1e-5, abs_tol=1e-6):
                raise DatasheetError(f"{log} gives settle_us = {printed['settle_us']:.6g}, but "
                                     f"{table} gives {entry['value']:.6g} for {row} at "
                                     f"{entry['where']}: the run folder is not of this table")
            points.append({"bench": bench, "where": entry["where"], "folder": log.parent,
                           "peak_ratio": printed["peak_ratio"],
                           "over110_us": printed["over110_us"]})
    return points


def peak_leg(point: dict) -> int:
    """The leg of the point's peak_ratio, from the run's own leg currents."""
    path = point["folder"] / "legs.dat"
    try:
        times, currents = settle.read_wrdata(path, plots.LEGS)
    except settle.SettleError as error:
        raise DatasheetError(str(error)) from None
    ratios, _ = settle.overshoot(times, currents)
    leg = max(range(len(ratios)), key=lambda index: ratios[index])
    if not math.isclose(ratios[leg], point["peak_ratio"], rel_tol=1e-5):
        raise DatasheetError(f"{path} gives a peak ratio of {ratios[leg]:.6g}, but post.log "
                             f"{point['peak_ratio']:.6g}: the run folder is not of this run")
    return leg


def largest_overshoot(points: list[dict]) -> dict:
    """Points of the largest peak_ratio, with its leg, and of the longest over110_us."""
    peak = max(points, key=lambda point: point["peak_ratio"])
    counts = {}
    for point in points:
        counts[point["bench"]] = counts.get(point["bench"], 0) + 1
    return {"counts": counts, "peak": dict(peak, leg=peak_leg(peak)),
            "longest": max(points, key=lambda point: point["over110_us"])}


def start_up(run_dir: Path, values: list[dict]) -> dict:
    """The plotted point of Figure 2 and the overshoot of the ramps and of start_full."""
    plotted, _, _ = plots.slowest_point(values)
    return {"where": plotted["where"],
            "ramps": largest_overshoot(read_overshoot(run_dir, values, RAMPS)),
            "full": largest_overshoot(read_overshoot(run_dir, values, FULL))}


def read_line(run_dir: Path) -> dict[str, tuple[list[float], list[list[float]]]]:
    """Supply points and every leg's current at each, of the line bench at 27 C."""
    curves = {}
    for corner in plots.CORNERS:
        folder = run_dir / "spec" / "line" / f"{corner}_temp_27"
        lines = plots.read_text(folder / "measured.txt").splitlines()
        supply = [float(line.split("=")[1]) for line in lines if line.startswith("supply_v")]
        legs = [float(line.split("=")[1]) for line in lines if line.startswith("leg_ua")]
        if len(supply) != 1 or len(legs) != 3 * plots.LEGS:
            raise DatasheetError(f"{folder / 'measured.txt'}: one supply_v and "
                                 f"{3 * plots.LEGS} leg_ua expected")
        points = [factor * supply[0] for factor in VDD_POINTS]
        curves[corner] = (points, [legs[3 * leg:3 * leg + 3] for leg in range(plots.LEGS)])
    return curves


def draw_vdd(plt, curves: dict, source: str) -> bytes:
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True,
                                          layout="constrained", height_ratios=(3, 2))
    colours = plt.get_cmap("tab10")
    for index, (corner, (points, legs)) in enumerate(curves.items()):
        for leg, currents in enumerate(legs):
            style = {"color": colours(index), "marker": "o", "markersize": 3, "linewidth": 1.0,
                     "label": corner if leg == 0 else None}
            upper.plot(points, currents, **style)
            lower.plot(points, [100 * (value / currents[1] - 1) for value in currents], **style)
    upper.axhspan(7.5, 12.5, color="tab:green", alpha=0.10,
                  label="stretch row current, 7.5 to 12.5 uA")
    upper.set_ylim(7, 14.5)
    upper.set_ylabel("leg current (uA)")
    upper.set_title("Leg currents at 0.9, 1.0 and 1.1 x 3.3 V, 27 C, legs at 2.0 V, nine corners\n"
                    "line bench on the extracted netlist, four legs a corner", fontsize=9)
    upper.legend(loc="upper right", ncol=2)
    lower.set_xlabel("VDD (V)")
    lower.set_ylabel("change from 3.3 V (%)")
    return plots.png(plt, figure, source)


def plot_images(root: Path, run_dir: Path, at: str) -> dict[str, bytes]:
    """The three plots of cascode_bias_plots.py from this run, and the supply plot."""
    rows = plots.read_values(run_dir / "spec" / "values.csv")
    startup = plots.load_startup(run_dir, rows)
    mismatch = plots.load_mismatch(run_dir, rows)
    curves = plots.load_iv(root / plots.IV_DIR, root / plots.NETLIST)
    line = read_line(run_dir)

    run_at = plots.run_commit(root, run_dir)
    iv_at = plots.iv_commit(root)
    if run_at != at[:len(run_at)]:
        raise DatasheetError(f"the plots and the margins run read this tree, at commit "
                             f"{run_at}, not {at}: check {at} out to name it")
    shown = run_dir.relative_to(root) if run_dir.is_relative_to(root) else run_dir
    run_source = f"data: {RUN_COMMAND} ({shown}/), commit {run_at}"
    iv_source = f"data: {plots.IV_COMMAND} ({plots.IV_DIR}/), commit {iv_at}"

    plt = plots.pyplot()
    return {
        "cascode_bias_iv.png": plots.draw_iv(plt, curves, iv_source),
        "cascode_bias_startup.png": plots.draw_startup(plt, startup, run_source),
        "cascode_bias_mismatch.png": plots.draw_mismatch(plt, mismatch, run_source),
        "cascode_bias_vdd.png": draw_vdd(plt, line, f"data: {RUN_COMMAND} ({shown}/spec/line/), "
                                                    f"commit {run_at}"),
    }


# ---------------------------------------------------------------------------
# writing the page
# ---------------------------------------------------------------------------
def pending_rows(root: Path) -> list[tuple[str, str]]:
    rows = []
    for line in plots.read_text(root / "signoff" / "pending").splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            rows.append((key, reason.strip()))
    return rows


def cell(text: str) -> str:
    return text.replace("|", "\\|")


def over_text(over110_us: float) -> str:
    if over110_us == 0:
        return "no leg rises over 1.1 times its final current"
    return f"the legs stay over 1.1 times their final current for {over110_us:.3g} us at most"


def overshoot_text(startup: dict, run_source: str) -> str:
    """The start-up overshoot of the ramps and of start_full, in words."""
    ramps, full = startup["ramps"], startup["full"]
    peak, longest = ramps["peak"], ramps["longest"]
    full_peak, full_longest = full["peak"], full["longest"]
    benches = list(ramps["counts"].items())
    points = f"the {benches[0][1]} points of {benches[0][0]}" + "".join(
        f" and the {count} of {bench}" for bench, count in benches[1:])
    full_points = full["counts"]["start_full"]
    return (
        f"The largest overshoot over {points} is {peak['peak_ratio']:.3f} times the final "
        f"current, leg {peak['leg']} of {peak['bench']} at {peak['where']}, and in that run "
        f"{over_text(peak['over110_us'])} ({run_source}). The longest time over 1.1 times at any "
        f"of these points is {longest['over110_us']:.3g} us, in {longest['bench']} at "
        f"{longest['where']}. The bench start_full, a start from the off state at full supply "
        f"with no ramp, is given apart. Over its {full_points} points the largest overshoot "
        f"is {full_peak['peak_ratio']:.3f} times, leg {full_peak['leg']} at "
        f"{full_peak['where']}, where {over_text(full_peak['over110_us'])}, and the longest time "
        f"over 1.1 times is {full_longest['over110_us']:.3g} us, at {full_longest['where']}. "
        f"Each figure is the largest of the four legs. The overshoot is a leg's peak current over "
        f"its final current, and the time over 1.1 times is the leg's total over the run. A leg "
        f"that ends under 2 uA has not started and counts as no overshoot and no time.")


def render(report: dict, rows: list[dict], values: list[dict], hands: dict,
           margins: dict[str, float], at: str, margins_at: str, startup: dict | None,
           pending: list[tuple[str, str]], arguments: str = "") -> str:
    run_source = f"`{RUN_COMMAND}`, commit {at}"
    margins_source = f"`{MARGINS_COMMAND}`, commit {margins_at}"
    findings = []

    out = [
        "<!-- generated: do not edit -->",
        f"<!-- written by `{COMMAND}{arguments}` -->",
        "",
        "# cascode_bias: cascode bias generator, datasheet",
        "",
        f"This page is generated by `{COMMAND}{arguments}` from {RUN_COMMAND} "
        f"(report.json, spec/table.md, spec/values.csv of {RUN_DIR}, verdict SIGNOFF "
        f"{report['verdict']}; every input the run read has the sha256 of its file at commit "
        f"{at}) and from {margins_source}. The design is described in "
        f"doc/cascode_bias.md.",
        "",
        "## 1. Function and ports",
        "",
        "cascode_bias sinks four matched currents of about 10 uA from a 3.3 V supply, each "
        "through a cascode, so that every leg keeps a high output resistance down to 0.8 V. A beta "
        "multiplier on res_xhigh_po sets the reference, a replica sets the cascode gate and a "
        "start-up circuit lifts the reference out of its zero-current state "
        "(doc/cascode_bias.md, section 2).",
        "",
        "The subcircuit's ports are listed below in their order.",
        "",
        "| port | direction | function |",
        "|---|---|---|",
        "| VDD | supply | 2.97 to 3.63 V |",
        "| VSS | ground | substrate and every p ring |",
        "| OUT0 to OUT3 | sink | about 10 uA each, cascode drains, held from 0.8 to 2.0 V by "
        "the row compliance |",
        "",
        "## 2. Conditions",
        "",
        "Every row holds at each corner below, at -40, 27 and 125 C and at 2.97, 3.3 and 3.63 V "
        "where the row has those axes, on the netlist extracted from the layout (R and C). The "
        "typical point is tt, 27 C, 3.3 V.",
        "",
        "| corner | transistors | res_xhigh_po and capacitance |",
        "|---|---|---|",
    ]
    for corner, (process, passives) in plots.CORNERS.items():
        out.append(f"| {corner} | {process} | {passives} |")

    # spec rows
    out += [
        "",
        "## 3. Characteristics",
        "",
        "The table below gives every row of the run. Typical is the run's value at tt, 27 C, "
        "3.3 V (the least to the greatest of the legs, none where the row has no such point), "
        "worst is the value furthest toward the limit "
        "over every corner, and the margin is the worst value's distance from the limit in the "
        "row's unit. The hand value is that of nipstack.analysis at the typical point, fed with "
        f"the device values of {margins_source} (section 4).",
        "",
        "| row | limit | typical | worst | worst at | margin | unit | hand | status |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        low, high = typical(values, row["name"])
        shown = typical_text(low, high)
        hand = hand_for(row["name"], hands)
        hand_text = ""
        if hand:
            hand_text = (f"{hand['value']:.3g} to {hand['high']:.3g}" if "high" in hand
                         else f"{hand['value']:.3g}")
            if not math.isnan(low):
                if miss := finding(hand, (low + high) / 2):
                    findings.append(f"{row['name']}: the hand value {miss}")
        out.append(f"| {row['name']} | {cell(row['limit'])} | {shown} | {row['worst']} | "
                   f"{cell(row['where'])} | {margin(row)} | {row['unit']} | {hand_text} | "
                   f"{row['status']} |")
    out += ["", "The rows' full names are listed below.", "", "| row | measures |", "|---|---|"]
    out += [f"| {row['name']} | {cell(row['about'])} |" for row in rows]

    # hand values
    current = hands["current"]
    leg_sim = typical(values, "current")
    rout_sim = typical(values, "rout")
    out += [
        "",
        "## 4. Hand values",
        "",
        f"Each hand value below is nipstack.analysis fed with the device values that "
        f"{MARGINS_BENCH} prints at tt, 27 C, 3.3 V (leg 0's first unit stands for every unit), "
        "beside the simulated value of the same margins run and the sign-off's extracted value.",
        "",
        "| quantity | hand | margins run (schematic) | sign-off run (extracted) | unit | formula |",
        "|---|---|---|---|---|---|",
        f"| leg current | {current['value']:.3f} to {current['high']:.3f} | "
        f"{margins['leg_ua']:.3f} | {leg_sim[0]:.3f} to {leg_sim[1]:.3f} | uA | {current['how']} |",
        f"| leg R_out at 2.0 V | {hands['rout']['value']:.1f} | {margins['rout_ac_mohm']:.1f} | "
        f"{rout_sim[0]:.1f} to {rout_sim[1]:.1f} | MOhm | {hands['rout']['how']} |",
        f"| mismatch, one sigma | {hands['mismatch']['value']:.3f} | "
        f"{margins['sigma_pred_pct']:.3f} (the bench's own hand form) | "
        f"{typical(values, 'mismatch_01')[0]:.3f}, {typical(values, 'mismatch_02')[0]:.3f}, "
        f"{typical(values, 'mismatch_03')[0]:.3f} | % | {hands['mismatch']['how']} |",
        f"| overhead | {hands['overhead']['value']:.2f} | | "
        f"{typical(values, 'overhead')[0]:.2f} | uA | {hands['overhead']['how']} |",
        "",
        f"The leg current takes K = {design.K}, (W/L)_1 = {design.CORE['w'] / design.CORE['l']:g}, "
        f"K' = {margins['kprime_ua_per_v2']:.1f} uA/V2, R = {margins['r_kohm']:.2f} kOhm and "
        f"n = {margins['slope_factor_n']:.2f}. The square law gives the lower bound and the "
        "weak-inversion law n U_T ln K / R the upper, and the simulated leg lies between them "
        "because MN1 runs in moderate inversion (doc/cascode_bias.md, section 3.1). R_out takes "
        f"g_m2 = {margins['cascode_gm_us']:.2f} uS, g_mb2 = {margins['cascode_gmb_us']:.2f} uS, "
        f"g_ds2 = {margins['cascode_gds_ns']:.2f} nS and g_ds1 = {margins['mirror_gds_ns']:.1f} nS "
        f"(section 3.3), and the mismatch takes g_m/I_D = {margins['gm_over_id']:.2f} 1/V and "
        f"A_VT = {design.AVT_MV_UM:g} mV um (section 3.5). The overhead counts five branches at "
        "I_ref and the start-up's static current (section 3.6).",
        "",
    ]
    between = leg_sim[0] >= current["value"] and leg_sim[1] <= current["high"]
    if not between:
        findings.append(f"current: the run's leg {leg_sim[0]:.3f} to {leg_sim[1]:.3f} uA does "
                        f"not lie between the two laws")
    if findings:
        out.append("A hand value more than a factor of 2 from the run, or outside its bounds, "
                   "is a finding. The findings are listed below.")
        out.append("")
        out += [f"- {text}" for text in findings]
    else:
        out.append("Every hand value lies within a factor of 2 of the run, and the simulated leg "
                   "current lies between the two laws.")

    # faults
    out += ["", "## 5. Faults", "",
            "Each fault below is planted by a patch in a copy of the project, rebuilt and run "
            "again. It must fail the row named (doc/cascode_bias.md, section 7).", "",
            "| fault | fails | status | result | note |", "|---|---|---|---|---|"]
    commands = fault_commands(ROOT / CONFIG)
    for item in report["checks"]["faults"]["items"]:
        caught = CAUGHT.search(item["text"])
        fails = caught[1] if caught else commands.get(item["name"], "a command")
        note = FAULT_NOTES.get(item["name"], "")
        out.append(f"| {item['name']} | {fails} | {item['status']} | {cell(item['text'])} | "
                   f"{cell(note)} |")

    # views
    gds = report["inputs"].get(REBUILT[0], "")
    out += ["", "## 6. Views", "", "The block's views are listed below.", "",
            "| view | file | note |", "|---|---|---|"]
    for view, path, note in VIEWS:
        extra = f", sha256 {gds[:16]} in the run" if path == REBUILT[0] and gds else ""
        out.append(f"| {view} | {path} | {note}{extra} |")

    # use in a simulation
    out += ["", "## 7. Use in a simulation", "", *USE, ""]

    # plots
    out += ["", "## 8. Plots", "",
            f"Figure 1 gives leg 0's output characteristic at the nine corners at 27 C, 3.3 V "
            f"(`{plots.IV_COMMAND}`, commit {margins_at}).", "",
            "![Leg 0 output characteristic](img/cascode_bias_iv.png)", ""]
    if startup:
        out += [f"Figure 2 gives the start-up after a 1 us supply ramp at the slowest point of "
                f"startup_1us, {startup['where']} ({run_source}).", "",
                "![Start-up](img/cascode_bias_startup.png)", "",
                overshoot_text(startup, run_source), ""]
    out += [f"Figure 3 gives the leg mismatch of the Monte Carlo samples at the point of the "
            f"largest sigma ({run_source}).", "",
            "![Mismatch](img/cascode_bias_mismatch.png)", "",
            f"Figure 4 gives every leg's current at 0.9, 1.0 and 1.1 times 3.3 V at 27 C, the "
            f"three points that the line bench reads ({run_source}). The lines between them are "
            f"straight and show no more than those points.", "",
            "![Leg current against VDD](img/cascode_bias_vdd.png)", ""]

    # open items
    out += ["## 9. Open items", "",
            "The open items of signoff/pending are listed below.", "",
            "| item | reason |", "|---|---|"]
    out += [f"| {key} | {cell(reason)} |" for key, reason in pending]
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="cascode_bias_datasheet.py")
    parser.add_argument("--run", type=Path, default=ROOT / RUN_DIR,
                        help=f"the signoff run's folder (default {RUN_DIR})")
    parser.add_argument("--commit", default="HEAD", help="the commit to name (default HEAD)")
    arguments = parser.parse_args(argv)
    extra = ""
    if arguments.run.resolve() != (ROOT / RUN_DIR).resolve():
        extra += f" --run {arguments.run}"
    if arguments.commit != "HEAD":
        extra += f" --commit {arguments.commit}"

    try:
        report, rows, values = read_run(arguments.run)
        at = check_commit(report, ROOT, arguments.commit)

        # the working tree's netlist must be the run's, since the margins run reads it
        netlist = ROOT / NETLIST
        if not netlist.is_file() or sha256(netlist.read_bytes()) != report["inputs"].get(NETLIST):
            raise DatasheetError(f"{NETLIST} is not the netlist the run read: run `make` first")

        # margins run at the typical point
        done = subprocess.run(["signoff", "sim", *MARGINS_COMMAND.split()[2:]], cwd=ROOT,
                              capture_output=True, text=True, timeout=600)
        if done.returncode:
            raise DatasheetError(f"`{MARGINS_COMMAND}` failed: "
                                 + (done.stdout + done.stderr).strip()[-400:])
        margins = read_margins(ROOT / MARGINS_DIR, netlist)
        hands = hand_values(margins)

        # plots
        images = plot_images(ROOT, arguments.run, at)
        text = render(report, rows, values, hands, margins, at, at,
                      start_up(arguments.run, values), pending_rows(ROOT), extra)
    except (DatasheetError, plots.PlotError, ValueError) as error:
        print(f"cascode_bias_datasheet: {error}", file=sys.stderr)
        return 1

    out = ROOT / plots.IMAGES
    out.mkdir(parents=True, exist_ok=True)
    for name, data in images.items():
        (out / name).write_bytes(data)
        print(f"{plots.IMAGES}/{name}  {len(data) / 1024:.0f} KB")
    (ROOT / PAGE).write_text(text)
    print(PAGE)
    return 0


if __name__ == "__main__":
    sys.exit(main())
