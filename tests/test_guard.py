# ---------------------------------------------------------------------------
# test_guard.py  state check of a block's bench run, nipstack.bench.guard
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

from nipstack.bench import guard

ROOT = Path(__file__).resolve().parents[1]

# cascode_bias's labelled nets and bounds, as signoff/cascode_bias.toml gives them
NETS = ("vbn", "vcas", "vbp", "vbr", "vr", "vst", "vbpc")
CASCODE = ["--nets", ",".join(NETS), "--under", "vr=1"]
LEGS = ["--range", "leg_ua=2:40", "--require", "leg_ua"]

VDD = 3.3
TYPICAL = {"vbn": 0.92, "vcas": 1.2, "vbp": 1.92, "vbr": 0.83, "vr": 0.056, "vst": 0.006,
           "vbpc": 1.4}
LEGS_OK = ["leg_ua = 9.87"] * 4


# ---------------------------------------------------------------------------
# case writers
# ---------------------------------------------------------------------------
def write_nets(folder: Path, points: list[dict], scale: str = "time",
               typical: dict = TYPICAL) -> Path:
    """A wrdata table of vdd and the nets, one row a point, each point over typical."""
    names = ["vdd", *typical]
    lines = ["  ".join([scale, *names])]
    for index, point in enumerate(points):
        row = {"vdd": VDD, **typical, **point}
        lines.append("  ".join(f"{value:.10e}" for value in [index * 1e-6, *(row[n] for n in names)]))
    path = folder / "nets.dat"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_measured(folder: Path, lines: list[str]) -> Path:
    path = folder / "measured.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(capsys, *argv):
    code = guard.main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    return code, out, err


def judge(tmp_path, capsys, points, measured=LEGS_OK, legs=True):
    nets = write_nets(tmp_path, [{}] + points + [{}])
    lines = write_measured(tmp_path, list(measured) + ["rout_mohm = 400.2"])
    flags = CASCODE + (LEGS if legs else [])
    return run(capsys, *flags, nets, lines)


# ---------------------------------------------------------------------------
# nets against the rails and vr
# ---------------------------------------------------------------------------
# vr has its own bound at 1 V, far below the upper rail
RAIL_CASES = [(net, volts, passes) for net in NETS
              for volts, passes in [(-0.29, True), (-0.31, False), (VDD + 0.29, True),
                                    (VDD + 0.31, False)]
              if net != "vr" or volts < 0]


@pytest.mark.parametrize("net, volts, passes", RAIL_CASES)
def test_net_against_the_rails(tmp_path, capsys, net, volts, passes):
    code, out, err = judge(tmp_path, capsys, [{net: volts}])
    assert (code == 0) is passes
    assert ("rout_mohm = 400.2" in out) is passes
    if not passes:
        assert net in err and out == ""


def rising(tmp_path, capsys, points):
    """A run whose supply starts at 0 V, so the rail is the supply's own rise."""
    nets = write_nets(tmp_path, [{"vdd": 0.0, **{net: 0.0 for net in NETS}}] + points)
    return run(capsys, *CASCODE, *LEGS, nets, write_measured(tmp_path, LEGS_OK))


def test_rail_follows_the_rising_supply(tmp_path, capsys):
    # 1.2 V passes with the supply at 1.0 V, but not with it at 0.8 V and never higher before
    code, _, _ = rising(tmp_path, capsys, [{"vdd": 1.0, "vbp": 1.2, "vbpc": 0.5}])
    assert code == 0
    code, _, err = rising(tmp_path, capsys, [{"vdd": 0.8, "vbp": 1.2, "vbpc": 0.5}])
    assert code == 1 and "vbp at 1.2 V with the supply at 0.8 V and at most 0.8 V so far" in err


@pytest.mark.parametrize("excess, passes", [(0.299, True), (0.301, False)])
def test_rail_is_the_highest_supply_so_far(tmp_path, capsys, excess, passes):
    # the supply has stood at 3.3 V and is then cut: the bound stays at 3.3 + 0.3 V
    points = [{"vdd": VDD}, {"vdd": 0.0, "vbn": 0.85}, {"vdd": 0.0, "vcas": VDD + excess}]
    code, out, err = rising(tmp_path, capsys, points)
    assert (code == 0) is passes
    if not passes:
        assert out == "" and "at most 3.3 V so far" in err


def power_cut(high=VDD, hold=0.85):
    """The probe's cut on the extracted block: gate nets keep charge while the supply is 0 V."""
    up = {"vdd": high}
    cut = {"vdd": 0.0, "vbn": 0.43, "vcas": hold, "vbr": 0.6, "vbp": 0.0, "vbpc": 0.0,
           "vr": 0.08, "vst": 0.0}
    return [up, {"vdd": high / 2, "vbn": 0.7, "vcas": 1.0}, cut, cut, {"vdd": high / 2}, up]


@pytest.mark.parametrize("high", [2.97, 3.3, 3.63])
def test_power_cut_state_passes(tmp_path, capsys, high):
    code, out, err = rising(tmp_path, capsys, power_cut(high))
    assert code == 0 and err == "" and "rout_mohm" not in out


def test_power_cut_with_a_false_resistor_state_fails(tmp_path, capsys):
    # the same cut, with vr on the resistor's false branch, is still refused
    points = power_cut() + [{"vr": 23.6e3}]
    code, out, err = rising(tmp_path, capsys, points)
    assert code == 1 and out == "" and "vr at 23600 V" in err


@pytest.mark.parametrize("volts, passes", [(0.99, True), (1.01, False)])
def test_vr_under_one_volt(tmp_path, capsys, volts, passes):
    code, out, err = judge(tmp_path, capsys, [{"vr": volts}])
    assert (code == 0) is passes
    if not passes:
        assert "vr at 1.01 V" in err and out == ""


@pytest.mark.parametrize("order", [(-0.4, -0.5), (-0.5, -0.4)])
def test_lowest_point_is_named_in_either_order(tmp_path, capsys, order):
    code, _, err = judge(tmp_path, capsys, [{"vbp": order[0]}, {"vbp": order[1]}])
    assert code == 1 and "vbp at -0.5 V" in err


@pytest.mark.parametrize("order", [(2.0, 3.0), (3.0, 2.0)])
def test_highest_vr_is_named_in_either_order(tmp_path, capsys, order):
    code, _, err = judge(tmp_path, capsys, [{"vr": order[0]}, {"vr": order[1]}])
    assert code == 1 and "vr at 3 V" in err


@pytest.mark.parametrize("order", [(3.7, 3.9), (3.9, 3.7)])
def test_highest_excess_is_named_in_either_order(tmp_path, capsys, order):
    code, _, err = judge(tmp_path, capsys, [{"vcas": order[0]}, {"vcas": order[1]}])
    assert code == 1 and "vcas at 3.9 V" in err


# ---------------------------------------------------------------------------
# the false states that were seen
# ---------------------------------------------------------------------------
def test_negative_supply_state_fails(tmp_path, capsys):
    # fs_rlow, 27 C, sample 1 of the mc bench's operating point at a2c66b3 (extracted)
    state = {"vbn": 2.024, "vcas": 2.827, "vbp": -4.892, "vbr": 1.821, "vr": -6.666, "vst": -0.213}
    code, out, err = judge(tmp_path, capsys, [state], measured=["leg_ua = 663.8"] * 4)
    assert code == 1 and out == ""
    assert "vbp at -4.892 V" in err and "vr at -6.666 V" in err and "leg_ua at 663.8" in err


def test_kilovolt_resistor_state_fails(tmp_path, capsys):
    code, out, err = judge(tmp_path, capsys, [{"vr": 23.7e3}], measured=["leg_ua = 0.668"] * 4)
    assert code == 1 and out == ""
    assert "vr at 23700 V" in err and "leg_ua at 0.668" in err


# ---------------------------------------------------------------------------
# legs, pins, shifts and drift
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("current, passes", [(1.99, False), (2.01, True), (39.9, True),
                                             (40.1, False)])
def test_leg_bounds(tmp_path, capsys, current, passes):
    code, out, err = judge(tmp_path, capsys, [], measured=LEGS_OK + [f"leg_ua = {current}"])
    assert (code == 0) is passes
    if not passes:
        assert f"leg_ua at {current:g}, outside 2 to 40" in err and out == ""


def test_dead_legs_pass_where_the_block_may_be_off(tmp_path, capsys):
    code, out, _ = judge(tmp_path, capsys, [], measured=["leg_ua = 0.0001"] * 4, legs=False)
    assert code == 0 and "leg_ua = 0.0001" in out


def test_legs_asked_but_none_measured_fails(tmp_path, capsys):
    code, out, err = judge(tmp_path, capsys, [], measured=["rout_mohm = 1"])
    assert code == 1 and out == "" and "no leg_ua line" in err


@pytest.mark.parametrize("flags", [LEGS, LEGS[:2], LEGS[2:]])
def test_figures_asked_without_measured_file_fails(tmp_path, capsys, flags):
    code, out, err = run(capsys, *CASCODE, *flags, write_nets(tmp_path, [{}, {}]))
    assert code == 2 and out == "" and "--range and --require need" in err


@pytest.mark.parametrize("name, bound", [("pin_ua", 0.01), ("shift_mv", 1.0), ("drift_pct", 0.01)])
@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False), (-0.99, True),
                                           (-1.01, False)])
def test_held_state_bounds(tmp_path, capsys, name, bound, share, passes):
    code, out, err = judge(tmp_path, capsys, [], measured=LEGS_OK + [f"{name} = {share * bound}"])
    assert (code == 0) is passes
    if not passes:
        assert out == "" and f"{share * bound:g}" in err


# ---------------------------------------------------------------------------
# what passes is printed for signoff
# ---------------------------------------------------------------------------
def test_every_measured_line_is_printed(tmp_path, capsys):
    code, out, err = judge(tmp_path, capsys, [])
    assert code == 0 and err == ""
    assert out.splitlines() == LEGS_OK + ["rout_mohm = 400.2"]


def test_nets_alone_print_nothing(tmp_path, capsys):
    code, out, _ = run(capsys, *CASCODE, write_nets(tmp_path, [{}, {}]))
    assert code == 0 and out == ""


def test_other_scale_by_option(tmp_path, capsys):
    nets = write_nets(tmp_path, [{}, {}], scale="v-sweep")
    assert run(capsys, *CASCODE, "--scale", "v-sweep", nets)[0] == 0
    assert run(capsys, *CASCODE, nets)[0] == 2


@pytest.mark.parametrize("scale", ["point", "time"])
def test_either_of_two_scales(tmp_path, capsys, scale):
    # the mc bench writes an operating point, or the ramp it fell back to
    nets = write_nets(tmp_path, [{}], scale=scale)
    assert run(capsys, *CASCODE, "--scale", "point,time", nets)[0] == 0
    code, _, err = run(capsys, *CASCODE, "--scale", "sweep,step", nets)
    assert code == 2 and "no header starting with 'sweep' or 'step'" in err


def test_script_as_signoff_runs_it(tmp_path):
    write_nets(tmp_path, [{}, {"vbp": -0.31}, {}])
    write_measured(tmp_path, LEGS_OK)
    result = subprocess.run(
        [sys.executable, "-m", "nipstack.bench.guard", *CASCODE, *LEGS, "nets.dat",
         "measured.txt"],
        cwd=ROOT, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
        capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "vbp at -0.31 V" in result.stderr


# ---------------------------------------------------------------------------
# inputs that must fail
# ---------------------------------------------------------------------------
def nets_text(tmp_path):
    return write_nets(tmp_path, [{}, {}]).read_text()


BROKEN_NETS = [
    ("missing",      None,                                          "no file"),
    ("empty",        "",                                            "is empty"),
    ("no_vr",        lambda text: text.replace(" vr ", " vx ", 1), "no column for vr"),
    ("garbled",      lambda text: text.replace("e-01", "e-0l", 1), "not a number"),
    ("nan",          lambda text: text.replace("9.2000000000e-01", "nan", 1), "not finite"),
    ("short_row",    lambda text: text.rsplit("  ", 1)[0] + "\n",  "8 columns, 9 expected"),
    ("no_header",    lambda text: text.split("\n", 1)[1],          "no header"),
]


@pytest.mark.parametrize("name, edit, message", BROKEN_NETS, ids=[c[0] for c in BROKEN_NETS])
def test_broken_nets_fail(tmp_path, capsys, name, edit, message):
    text = nets_text(tmp_path)
    path = tmp_path / "nets.dat"
    if edit is None:
        path.unlink()
    else:
        path.write_text(edit(text) if callable(edit) else edit)
    code, out, err = run(capsys, *CASCODE, *LEGS, path, write_measured(tmp_path, LEGS_OK))
    assert code == 2 and out == ""
    assert message in err


BROKEN_MEASURED = [
    ("missing",   None,                      "no file"),
    ("empty",     "",                        "is empty"),
    ("garbled",   "leg_ua = 9.8x\n",         "not 'name = number'"),
    ("no_value",  "leg_ua =\n",              "not 'name = number'"),
    ("nan",       "leg_ua = nan\n",          "not 'name = number'"),
    ("prose",     "the legs are fine\n",     "not 'name = number'"),
]


@pytest.mark.parametrize("name, text, message", BROKEN_MEASURED,
                         ids=[c[0] for c in BROKEN_MEASURED])
def test_broken_measured_fails(tmp_path, capsys, name, text, message):
    nets = write_nets(tmp_path, [{}, {}])
    path = tmp_path / "measured.txt"
    if text is not None:
        path.write_text(text)
    code, out, err = run(capsys, *CASCODE, *LEGS, nets, path)
    assert code == 2 and out == ""
    assert message in err


# ---- figures a post log holds ----------------------------------------------------------------
def test_read_printed_gives_the_figures(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("leg_ua = 9.41\nleg_ua = 9.40\nrout_mohm = 411.1\n")
    assert guard.read_printed(log) == [("leg_ua", 9.41), ("leg_ua", 9.40), ("rout_mohm", 411.1)]


def test_read_printed_refuses_a_refused_run_and_garbled_lines(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("leg_ua = 9.41\nguard.py: vr at 23566 V, not under 1.0 V (time = 0.001)\n")
    with pytest.raises(guard.GuardError, match="post.log:2: the guard refused the run"):
        guard.read_printed(log)
    log.write_text("leg_ua = 9.4.1\n")
    with pytest.raises(guard.GuardError, match="not 'name = number'"):
        guard.read_printed(log)
    with pytest.raises(Exception):
        guard.read_printed(tmp_path / "missing.log")


# ---------------------------------------------------------------------------
# another block's nets and bounds
# ---------------------------------------------------------------------------
STAGE = {"vg": 1.1, "vout": 1.8, "vcasn": 1.6}
STAGE_NETS = ["--nets", "vg,vout,vcasn"]


def stage(tmp_path, capsys, points, *flags, measured=("gm_us = 61.5",)):
    nets = write_nets(tmp_path, [{}] + points + [{}], typical=STAGE)
    lines = write_measured(tmp_path, list(measured))
    return run(capsys, *STAGE_NETS, *flags, nets, lines)


def test_other_net_list_passes(tmp_path, capsys):
    code, out, err = stage(tmp_path, capsys, [])
    assert code == 0 and err == "" and out.splitlines() == ["gm_us = 61.5"]


@pytest.mark.parametrize("net", ["vg", "vout", "vcasn"])
@pytest.mark.parametrize("volts, passes", [(-0.29, True), (-0.31, False), (VDD + 0.29, True),
                                           (VDD + 0.31, False)])
def test_other_net_list_against_the_rails(tmp_path, capsys, net, volts, passes):
    code, out, err = stage(tmp_path, capsys, [{net: volts}])
    assert (code == 0) is passes
    if not passes:
        assert out == "" and err.startswith(f"guard.py: {net} at {volts:g} V")


def test_only_the_named_nets_are_checked(tmp_path, capsys):
    # vout is in the file but not in --nets, so its 9 V is not judged
    nets = write_nets(tmp_path, [{"vout": 9.0}], typical=STAGE)
    code, _, err = run(capsys, "--nets", "vg,vcasn", nets)
    assert code == 0 and err == ""


def test_net_list_without_its_column_fails(tmp_path, capsys):
    nets = write_nets(tmp_path, [{}], typical=STAGE)
    code, out, err = run(capsys, *CASCODE, nets)
    assert code == 2 and out == "" and "no column for vbn, vcas, vbp, vbr, vr, vst, vbpc" in err


@pytest.mark.parametrize("volts, passes", [(1.49, True), (1.51, False)])
def test_own_upper_bound_of_another_net(tmp_path, capsys, volts, passes):
    code, out, err = stage(tmp_path, capsys, [{"vg": volts}], "--under", "vg=1.5")
    assert (code == 0) is passes
    if not passes:
        assert out == "" and "vg at 1.51 V, not under 1.5 V" in err


def test_upper_bounds_of_two_nets(tmp_path, capsys):
    code, _, err = stage(tmp_path, capsys, [{"vg": 1.3, "vcasn": 1.7}], "--under", "vg=1.2",
                         "--under", "vcasn=1.65")
    assert code == 1 and "vg at 1.3 V" in err and "vcasn at 1.7 V" in err


@pytest.mark.parametrize("value, passes", [(49.9, False), (50, True), (50.1, True), (79.9, True),
                                           (80, True), (80.1, False)])
def test_range_at_both_ends(tmp_path, capsys, value, passes):
    code, out, err = stage(tmp_path, capsys, [], "--range", "gm_us=50:80",
                           measured=[f"gm_us = {value}"])
    assert (code == 0) is passes
    if passes:
        assert out.splitlines() == [f"gm_us = {value:g}"]
    else:
        assert out == "" and f"gm_us at {value:g}, outside 50 to 80" in err


def test_range_judges_every_line_of_its_name(tmp_path, capsys):
    measured = ["gm_us = 61.5", "gm_us = 81", "gain_db = 99"]
    code, _, err = stage(tmp_path, capsys, [], "--range", "gm_us=50:80",
                         "--range", "gain_db=40:60", measured=measured)
    assert code == 1 and "gm_us at 81" in err and "gain_db at 99" in err
    assert "61.5" not in err


def test_range_alone_lets_a_missing_figure_pass(tmp_path, capsys):
    code, out, _ = stage(tmp_path, capsys, [], "--range", "gain_db=40:60")
    assert code == 0 and out.splitlines() == ["gm_us = 61.5"]


@pytest.mark.parametrize("flags", [["--require", "gain_db"],
                                   ["--range", "gain_db=40:60", "--require", "gain_db"]])
def test_missing_required_figure_fails(tmp_path, capsys, flags):
    code, out, err = stage(tmp_path, capsys, [], *flags)
    assert code == 1 and out == "" and "no gain_db line" in err


def test_required_figure_present_passes(tmp_path, capsys):
    code, out, _ = stage(tmp_path, capsys, [], "--require", "gm_us", "--range", "gm_us=50:80")
    assert code == 0 and out.splitlines() == ["gm_us = 61.5"]


@pytest.mark.parametrize("option, name, value, passes", [
    ("--pin-ua", "pin_ua", 0.05, True), ("--pin-ua", "pin_ua", 0.15, False),
    ("--shift-mv", "shift_mv", 4.9, True), ("--shift-mv", "shift_mv", 5.1, False),
    ("--drift-pct", "drift_pct", -0.09, True), ("--drift-pct", "drift_pct", -0.11, False)])
def test_held_state_bounds_by_argument(tmp_path, capsys, option, name, value, passes):
    bound = {"--pin-ua": "0.1", "--shift-mv": "5", "--drift-pct": "0.1"}[option]
    code, out, err = stage(tmp_path, capsys, [], option, bound, measured=[f"{name} = {value}"])
    assert (code == 0) is passes
    if not passes:
        assert out == "" and f"{value:g}" in err


BAD_ARGUMENTS = [
    ("range_falls",      ["--range", "leg_ua=4:2"],               "runs from 4 down to 2"),
    ("range_word",       ["--range", "leg_ua=two:40"],            "'two' is not a number"),
    ("range_nan",        ["--range", "leg_ua=2:nan"],             "'nan' is not a number"),
    ("range_one_end",    ["--range", "leg_ua=2"],                 "not NAME=LOW:HIGH"),
    ("range_no_name",    ["--range", "2:40"],                     "not NAME=LOW:HIGH"),
    ("range_twice",      ["--range", "leg_ua=2:40", "--range", "leg_ua=1:50"],
                                                                  "--range names leg_ua more"),
    ("under_word",       ["--under", "vr=high"],                  "'high' is not a number"),
    ("under_no_volts",   ["--under", "vr"],                       "not NET=VOLTS"),
    ("under_loose",      ["--under", "vx=1"],                     "which --nets does not name"),
    ("under_twice",      ["--under", "vr=1", "--under", "vr=2"], "--under names vr more"),
    ("require_empty",    ["--require", ""],                       "'' is not a name"),
    ("pin_negative",     ["--pin-ua", "-0.01"],                   "'-0.01' is negative"),
    ("shift_word",       ["--shift-mv", "one"],                   "'one' is not a number"),
    ("drift_inf",        ["--drift-pct", "inf"],                  "'inf' is not a number"),
]


@pytest.mark.parametrize("name, flags, message", BAD_ARGUMENTS,
                         ids=[case[0] for case in BAD_ARGUMENTS])
def test_bad_argument_fails(tmp_path, capsys, name, flags, message):
    nets = write_nets(tmp_path, [{}, {}])
    with pytest.raises(SystemExit) as stopped:
        guard.main([*CASCODE, *flags, str(nets), str(write_measured(tmp_path, LEGS_OK))])
    out, err = capsys.readouterr()
    assert stopped.value.code == 2 and out == "" and message in err


@pytest.mark.parametrize("nets, message", [(None, "--nets"), ("vbn,,vr", "'' is not a name"),
                                           ("vbn,vbn", "names a net twice"),
                                           ("vdd,vbn", "vdd is the supply's column")])
def test_bad_net_list_fails(tmp_path, capsys, nets, message):
    flags = [] if nets is None else ["--nets", nets]
    with pytest.raises(SystemExit) as stopped:
        guard.main([*flags, str(write_nets(tmp_path, [{}, {}]))])
    out, err = capsys.readouterr()
    assert stopped.value.code == 2 and out == "" and message in err
