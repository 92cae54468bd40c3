# ---------------------------------------------------------------------------
# test_guard_rings.py  ring check on hand-made GDS
# ---------------------------------------------------------------------------
import importlib.util
import random
import subprocess
import sys
from pathlib import Path

import pytest

from nipstack.checks import guard_rings as rings

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("ring_layouts", ROOT / "tests" / "cases" / "ring_layouts.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)


def write(layout, tmp_path, name="case.gds"):
    path = tmp_path / name
    layout.write(str(path))
    return path


def verdicts(layout, tmp_path, name="case.gds"):
    return rings.check_file(write(layout, tmp_path, name))


def only(layout, tmp_path):
    found = verdicts(layout, tmp_path)
    assert len(found) == 1, [v.line() for v in found]
    return found[0]


def run_module(*files):
    return subprocess.run([sys.executable, "-m", "nipstack.checks.guard_rings", *map(str, files)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


# ---------------------------------------------------------------------------
# ring present
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("kind,ring_name", [("n", "p+ tap ring"), ("p", "n+ tap ring")])
def test_ring_present_passes(tmp_path, kind, ring_name):
    v = only(cases.ring_present(kind), tmp_path)
    assert v.passed, v.line()
    assert v.cell == f"nip_mirror_{kind}_case"
    assert v.line().startswith(f"ring ok: nip_mirror_{kind}_case at (0.000, 0.000) in ")
    assert v.line().endswith(f"{ring_name}, 0.37 to 0.37 um from the diffusion")


def test_every_placement_is_checked_in_top_coordinates(tmp_path):
    found = verdicts(cases.nested_placements(), tmp_path)
    assert sorted(v.origin for v in found) == [(0, 0), (0, 30), (30, 0), (60, 0), (60, 20)]
    assert all(v.passed for v in found), [v.line() for v in found]


def test_own_rings_inside_a_shared_ring_pass(tmp_path):
    found = verdicts(cases.own_rings_inside_shared(), tmp_path)
    assert [v.passed for v in found] == [True, True], [v.line() for v in found]


# ---------------------------------------------------------------------------
# misses
# ---------------------------------------------------------------------------
def assert_miss(v, reason, *words):
    assert not v.passed, v.line()
    assert v.reason == reason, v.line()
    line = v.line()
    assert "no guard ring around" in line and v.cell in line and v.file in line and reason in line
    for word in words:
        assert word in line, line


@pytest.mark.parametrize("kind", ["n", "p"])
def test_ring_deleted(tmp_path, kind):
    assert_miss(only(cases.ring_deleted(kind), tmp_path), rings.NO_RING)


@pytest.mark.parametrize("kind,side", [("n", "bottom"), ("n", "left"), ("p", "top"), ("p", "right")])
def test_gap_of_one_grid_step(tmp_path, kind, side):
    assert_miss(only(cases.ring_gap(kind, side, 5), tmp_path), rings.GAP, "0.005 um")


@pytest.mark.parametrize("kind,side", [("n", "bottom"), ("p", "left")])
def test_gap_at_the_search_limit_is_named_a_gap(tmp_path, kind, side):
    assert rings.GAP_SEARCH_UM == 2
    assert_miss(only(cases.ring_gap(kind, side, 2000), tmp_path), rings.GAP, "2.000 um")


@pytest.mark.parametrize("kind,side", [("n", "bottom"), ("p", "left")])
def test_gap_past_the_search_limit_is_no_ring(tmp_path, kind, side):
    assert_miss(only(cases.ring_gap(kind, side, 2005), tmp_path), rings.NO_RING)


@pytest.mark.parametrize("kind,found,needed", [
    ("n", "n+ tap in nwell", "p+ tap outside nwell"),
    ("p", "p+ tap outside nwell", "n+ tap in nwell"),
])
def test_wrong_tap_kind(tmp_path, kind, found, needed):
    assert_miss(only(cases.wrong_tap(kind), tmp_path), rings.WRONG_KIND, found, needed)


@pytest.mark.parametrize("side", ["bottom", "right", "top", "left"])
def test_side_without_licon(tmp_path, side):
    assert_miss(only(cases.bare_side("n", side), tmp_path), rings.NOT_CONTACTED,
                f"no licon on the {side} side")


@pytest.mark.parametrize("where", ["bottom", "right", "top", "left", "corner"])
def test_licon_gap_at_the_limit_passes(tmp_path, where):
    v = only(cases.licon_gap(where, 2000), tmp_path)
    assert v.passed, v.line()


@pytest.mark.parametrize("where,place", [
    ("bottom", "on the bottom side"), ("right", "on the right side"), ("top", "on the top side"),
    ("left", "on the left side"), ("corner", "around the bottom-left corner"),
])
def test_licon_gap_one_step_past_the_limit_misses(tmp_path, where, place):
    assert_miss(only(cases.licon_gap(where, 2005), tmp_path), rings.NOT_CONTACTED,
                f"2.005 um of its p+ tap ring {place} has no licon")


@pytest.mark.parametrize("gaps,place", [
    ({"bottom": 2005, "top": 2500}, "on the top side"),
    ({"bottom": 2500, "top": 2005}, "on the bottom side"),
    ({"corner": 2500, "right": 2005}, "around the bottom-left corner"),
    ({"corner": 2005, "right": 2500}, "on the right side"),
])
def test_longest_licon_gap_is_reported(tmp_path, gaps, place):
    assert_miss(only(cases.licon_gaps(gaps), tmp_path), rings.NOT_CONTACTED,
                f"2.500 um of its p+ tap ring {place}")


def test_ring_with_a_stepped_inner_edge_is_not_measured(tmp_path):
    assert_miss(only(cases.notched_ring(), tmp_path), rings.NOT_CONTACTED, "not a rectangle")


def test_ring_8_um_out_is_too_far(tmp_path):
    assert_miss(only(cases.ring_far(8000), tmp_path), rings.TOO_FAR, "8.000 um")


@pytest.mark.parametrize("side", ["bottom", "right", "top", "left"])
def test_ring_at_the_reach_passes(tmp_path, side):
    assert rings.RING_REACH_UM == 5
    v = only(cases.ring_far(5000, side), tmp_path)
    assert v.passed, v.line()
    assert v.line().endswith("0.37 to 5.00 um from the diffusion")


@pytest.mark.parametrize("distances", [
    {"left": 1000, "right": 2000, "bottom": 600, "top": 3000},
    {"left": 3000, "right": 600, "bottom": 2000, "top": 1000},
])
def test_nearest_and_farthest_side_are_reported(tmp_path, distances):
    v = only(cases.ring_at(distances), tmp_path)
    assert v.passed, v.line()
    assert v.line().endswith("0.60 to 3.00 um from the diffusion")


@pytest.mark.parametrize("distances,side", [
    ({"left": 5005, "right": 6000}, "right"),
    ({"left": 6000, "right": 5005}, "left"),
])
def test_farthest_side_is_named(tmp_path, distances, side):
    assert_miss(only(cases.ring_at(distances), tmp_path), rings.TOO_FAR,
                f"6.000 um from the diffusion on the {side} side")


@pytest.mark.parametrize("side", ["bottom", "right", "top", "left"])
def test_ring_one_step_past_the_reach_is_too_far(tmp_path, side):
    assert_miss(only(cases.ring_far(5005, side), tmp_path), rings.TOO_FAR,
                f"5.005 um from the diffusion on the {side} side")


@pytest.mark.parametrize("ringed", ["left", "right"])
@pytest.mark.parametrize("first", ["left", "right"])
def test_two_arrays_one_ringed_names_the_bare_one(tmp_path, ringed, first):
    found = verdicts(cases.one_of_two_ringed(ringed, first), tmp_path)
    by_cell = {v.cell: v for v in found}
    assert sorted(by_cell) == ["nip_mirror_n_left", "nip_mirror_n_right"]
    bare = "nip_mirror_n_right" if ringed == "left" else "nip_mirror_n_left"
    assert by_cell[f"nip_mirror_n_{ringed}"].passed
    assert_miss(by_cell[bare], rings.NO_RING)


def test_second_placement_without_ring_is_named_by_its_place(tmp_path):
    found = verdicts(cases.second_placement_bare(), tmp_path)
    assert [(v.origin, v.passed) for v in found] == [((0, 0), True), ((20, 0), False)]
    assert "at (20.000, 0.000)" in found[1].line()


def test_one_ring_around_two_arrays_is_shared(tmp_path):
    found = verdicts(cases.shared_ring(), tmp_path)
    assert len(found) == 2
    for v, other in zip(found, ("nip_mirror_n_right", "nip_mirror_n_left")):
        assert_miss(v, rings.SHARED, other)


def test_array_written_alone_misses(tmp_path):
    assert_miss(only(cases.array_as_top(), tmp_path), rings.NO_RING)


@pytest.mark.parametrize("implant,why", [("mixed", "both nsdm and psdm"), ("none", "not wholly")])
def test_array_of_unknown_kind_misses(tmp_path, implant, why):
    assert_miss(only(cases.unknown_kind(implant), tmp_path), rings.UNKNOWN_KIND, why)


# ---------------------------------------------------------------------------
# inputs that cannot be checked
# ---------------------------------------------------------------------------
def test_missing_file(tmp_path):
    with pytest.raises(rings.RingCheckError, match="no such file"):
        rings.check_file(tmp_path / "absent.gds")


def garble_random(tmp_path):
    path = tmp_path / "random.gds"
    path.write_bytes(random.Random(7).randbytes(4000))
    return path


def garble_truncated(tmp_path):
    whole = write(cases.ring_present("n"), tmp_path, "whole.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    return path


def garble_ends_early(tmp_path):
    whole = write(cases.ring_present("n"), tmp_path, "whole.gds").read_bytes()
    path = tmp_path / "no_endlib.gds"
    path.write_bytes(whole[: whole.rindex(b"\x00\x04\x04\x00")])
    return path


def garble_empty(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    return path


def garble_header_only(tmp_path):
    path = tmp_path / "header.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58")
    return path


def garble_other_format(tmp_path):
    path = tmp_path / "oasis.gds"
    cases.ring_present("n").write(str(tmp_path / "case.oas"))
    path.write_bytes((tmp_path / "case.oas").read_bytes())
    return path


GARBLED = [garble_random, garble_truncated, garble_ends_early, garble_empty, garble_header_only,
           garble_other_format]


@pytest.mark.parametrize("garble", GARBLED, ids=lambda f: f.__name__)
def test_garbled_file_is_refused(tmp_path, garble):
    with pytest.raises(rings.RingCheckError):
        rings.check_file(garble(tmp_path))


def test_two_top_cells_are_refused(tmp_path):
    with pytest.raises(rings.RingCheckError, match="2 top cells"):
        rings.check_file(write(cases.two_tops(), tmp_path))


def test_no_mirror_array_finds_nothing(tmp_path):
    assert verdicts(cases.no_mirror_array(), tmp_path) == []


# ---------------------------------------------------------------------------
# command and exit codes
# ---------------------------------------------------------------------------
def test_main_exit_codes(tmp_path, capsys):
    good = write(cases.ring_present("p"), tmp_path, "good.gds")
    bare = write(cases.ring_deleted("n"), tmp_path, "bare.gds")
    none = write(cases.no_mirror_array(), tmp_path, "none.gds")

    assert rings.main([str(good)]) == 0
    assert rings.main([str(good), str(none)]) == 0
    assert rings.main([str(good), str(bare)]) == 1
    out = capsys.readouterr().out
    assert f"no guard ring around nip_mirror_n_case at (0.000, 0.000) in {bare}: no closed ring" in out

    assert rings.main([]) == 2
    assert "usage:" in capsys.readouterr().err
    assert rings.main([str(none)]) == 2
    assert "no mirror array" in capsys.readouterr().err
    assert rings.main([str(good), str(tmp_path / "absent.gds")]) == 2
    assert "absent.gds: no such file" in capsys.readouterr().err
    assert rings.main([str(bare), str(garble_random(tmp_path))]) == 2
    assert rings.main([str(tmp_path)]) == 2


@pytest.mark.parametrize("garble", GARBLED, ids=lambda f: f.__name__)
def test_main_garbled_exits_2(tmp_path, capsys, garble):
    good = write(cases.ring_present("n"), tmp_path, "good.gds")
    assert rings.main([str(good), str(garble(tmp_path))]) == 2
    assert "error:" in capsys.readouterr().err


def test_crash_is_not_a_pass(tmp_path, monkeypatch, capsys):
    def broken(*args):
        raise ValueError("broken")

    monkeypatch.setattr(rings, "array_kind", broken)
    assert rings.main([str(write(cases.ring_present("n"), tmp_path))]) == 2
    assert "ValueError" in capsys.readouterr().err


@pytest.mark.parametrize("case,code,text", [
    ("pass", 0, "ring ok: nip_mirror_n_case"),
    ("miss", 1, "no guard ring around nip_mirror_n_case"),
    ("missing", 2, "no such file"),
    ("garbled", 2, "garbled GDS"),
    ("none", 2, "no mirror array"),
])
def test_command_exit_codes(tmp_path, case, code, text):
    files = {
        "pass": lambda: write(cases.ring_present("n"), tmp_path),
        "miss": lambda: write(cases.ring_gap("n"), tmp_path),
        "missing": lambda: tmp_path / "absent.gds",
        "garbled": lambda: garble_truncated(tmp_path),
        "none": lambda: write(cases.no_mirror_array(), tmp_path),
    }
    result = run_module(files[case]())
    assert result.returncode == code, result.stdout + result.stderr
    assert text in result.stdout + result.stderr


def test_command_without_files_exits_2():
    result = run_module()
    assert result.returncode == 2
    assert "usage:" in result.stderr
