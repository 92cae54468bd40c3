# ----------------------------------------------------------------------------------------------
# test_magic.py  Magic in batch and its failures
# ----------------------------------------------------------------------------------------------
import os
from pathlib import Path

import pytest

from nipstack import magic
from nipstack.tcl import Cell


def test_good_cell_writes_mag_and_gds(tmp_path):
    c = Cell("nip_t_ok")
    c.box("metal1", 0, 0, 1000, 1000)
    made = magic.build(c, tmp_path)
    assert made["gds"].stat().st_size > 0
    assert "rect 0 0 100 100" in (tmp_path / "nip_t_ok.mag").read_text()


def test_relative_folder_builds(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    c = Cell("nip_t_relative")
    c.box("metal1", 0, 0, 1000, 1000)
    made = magic.build(c, Path("build/x"))
    folder = tmp_path / "build" / "x"
    assert made["gds"] == folder / "nip_t_relative.gds"
    assert made["gds"].stat().st_size > 0
    assert "rect 0 0 100 100" in (folder / "nip_t_relative.mag").read_text()
    assert not (folder / "build").exists()


def test_tcl_with_an_error_fails(tmp_path):
    tcl = tmp_path / "bad.tcl"
    tcl.write_text("load nip_bad -silent\nbox 0 0 1um 1um\npaint notalayer\nsave nip_bad\n")
    with pytest.raises(magic.MagicError, match="bad.tcl"):
        magic.run_tcl(tcl, tmp_path)


def test_tcl_with_an_unknown_command_fails(tmp_path):
    tcl = tmp_path / "bad2.tcl"
    tcl.write_text("nosuchcommand 1 2 3\n")
    with pytest.raises(magic.MagicError):
        magic.run_tcl(tcl, tmp_path)


def test_no_magic_on_path_fails(tmp_path, monkeypatch):
    tcl = tmp_path / "ok.tcl"
    tcl.write_text("puts hello\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(magic.MagicError, match="not on PATH"):
        magic.run_tcl(tcl, tmp_path)


def test_missing_tcl_file_fails(tmp_path):
    with pytest.raises(magic.MagicError, match="no Tcl file"):
        magic.run_tcl(tmp_path / "absent.tcl", tmp_path)


def test_wrong_kit_fails(tmp_path):
    tcl = tmp_path / "ok.tcl"
    tcl.write_text("puts hello\n")
    with pytest.raises(magic.MagicError, match="nokit"):
        magic.run_tcl(tcl, tmp_path, kit="nokit")


def test_no_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(magic.MagicError, match="PDK_ROOT"):
        magic.rcfile()


def test_missing_output_fails(tmp_path, monkeypatch):
    # Magic runs, but the script never saves the cell.
    c = Cell("nip_t_nosave")
    c.box("metal1", 0, 0, 1000, 1000)
    monkeypatch.setattr(Cell, "tcl", lambda self: "puts nothing\n")
    with pytest.raises(magic.MagicError, match="wrote no"):
        magic.build(c, tmp_path, gds=False)


def test_pdk_root_is_set_here():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must be set for the Magic tests"


def test_orientations_match_magic(tmp_path):
    # every orientation, placed by Magic, against Cell.bbox()
    import re
    from nipstack.tcl import ORIENTS
    child = Cell("nip_t_child")
    child.box("metal1", 0, 0, 1000, 500)
    top = Cell("nip_t_orient")
    for i, o in enumerate(sorted(ORIENTS)):
        top.use(child, 10000 * i, 3000, orient=o, name=f"u_{o}")
    magic.build(top, tmp_path, gds=False)
    text = (tmp_path / "nip_t_orient.mag").read_text()
    got = {}
    for name, t in re.findall(r"^use nip_t_child\s+(\S+)\n(?:timestamp .*\n)?transform (.*)$", text, re.M):
        a, b, c, d, e, f = (int(v) for v in t.split())
        # The .mag is in 10 nm units here, so the child's corners are (0, 0) and (100, 50).
        xs = [a * x + b * y + c for x, y in ((0, 0), (100, 50))]
        ys = [d * x + e * y + f for x, y in ((0, 0), (100, 50))]
        got[name] = (10 * min(xs), 10 * min(ys), 10 * max(xs), 10 * max(ys))
    assert len(got) == len(ORIENTS)
    for u in top.uses:
        one = Cell("one")
        one.uses.append(u)
        assert got[u.name] == one.bbox(), u.orient
