# ----------------------------------------------------------------------------------------------
# test_reproducible.py  one commit builds to one GDS
# ----------------------------------------------------------------------------------------------
import hashlib
import struct

import pytest

from nipstack import magic
from nipstack.__main__ import main
from nipstack.checks import lef
from nipstack.tcl import Cell
from tests.conftest import ROOT


def sha256(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def dates(gds):
    """(record type, creation date, modification date) of every BGNLIB and BGNSTR."""
    data, at, found = gds.read_bytes(), 0, []
    while at + 4 <= len(data):
        size, kind = struct.unpack_from(">HB", data, at)
        if kind in (magic.BGNLIB, magic.BGNSTR):
            words = struct.unpack_from(">12h", data, at + 4)
            found.append((kind, words[:6], words[6:]))
        if kind == magic.ENDLIB or size < 4:
            break
        at += size
    return found


def small_cell(name):
    cell = Cell(name)
    cell.box("metal1", 0, 0, 1000, 1000)
    return cell


# ---- the block -------------------------------------------------------------------------------
def test_block_builds_twice_to_one_hash(tmp_path):
    folders = [tmp_path / "first", tmp_path / "second"]
    for folder in folders:
        assert main(["build", "cascode_bias", "--root", str(ROOT), "--out", str(folder)]) == 0
    for name in ("cascode_bias.gds", "cascode_bias.lef"):
        first, second = (folder / name for folder in folders)
        assert sha256(first) == sha256(second), name
    found = dates(folders[0] / "cascode_bias.gds")
    assert found and all(created == changed == magic.GDS_DATE for _, created, changed in found)
    built = [folders[0] / f"cascode_bias.{kind}" for kind in ("lef", "gds", "spice")]
    assert lef.faults(*built) == []


# ---- the date stamp --------------------------------------------------------------------------
def test_script_sets_the_date_stamp(tmp_path):
    magic.build(small_cell("nip_t_stamp"), tmp_path)
    script = (tmp_path / "nip_t_stamp.tcl").read_text()
    assert f"gds datestamp {magic.DATESTAMP}\ngds write nip_t_stamp.gds\n" in script


def test_both_dates_are_the_stamp_in_any_time_zone(tmp_path, monkeypatch):
    # Magic reads the stamp in local time, so away from UTC it would not be 1970-01-01.
    monkeypatch.setenv("TZ", "America/New_York")
    made = magic.build(small_cell("nip_t_zone"), tmp_path)
    found = dates(made["gds"])
    assert [kind for kind, _, _ in found] == [magic.BGNLIB, magic.BGNSTR]
    assert all(created == changed == magic.GDS_DATE for _, created, changed in found)


def test_gds_without_the_stamp_is_refused(tmp_path):
    made = magic.build(small_cell("nip_t_nostamp"), tmp_path)
    data = bytearray(made["gds"].read_bytes())
    bgnlib = data.index(struct.pack(">HBB", 28, magic.BGNLIB, 2))
    struct.pack_into(">h", data, bgnlib + 4, 126)
    made["gds"].write_bytes(bytes(data))
    with pytest.raises(magic.MagicError, match="datestamp"):
        magic.fix_gds_dates(made["gds"])


def test_cut_gds_is_refused(tmp_path):
    made = magic.build(small_cell("nip_t_cut"), tmp_path)
    made["gds"].write_bytes(made["gds"].read_bytes()[:-4])
    with pytest.raises(magic.MagicError, match="ENDLIB|broken"):
        magic.fix_gds_dates(made["gds"])
