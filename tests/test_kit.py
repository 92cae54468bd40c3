# ----------------------------------------------------------------------------------------------
# test_kit.py  model bins read from the kit
# ----------------------------------------------------------------------------------------------
from decimal import Decimal
from pathlib import Path

import pytest

from nipstack import kit

CASES = Path(__file__).resolve().parent / "cases" / "kit_models"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


# ----------------------------------------------------------------------------------------------
# hand-made model file
# ----------------------------------------------------------------------------------------------
def test_two_bins_give_the_largest_bounds():
    bins = kit.read_bins(CASES / "two_bins.spice", NFET)
    assert bins.count == 2
    assert bins.lmax == Decimal(30050)
    assert bins.wmax == Decimal(750000)
    assert (bins.lmax_um, bins.wmax_um) == ("30.05", "750")


def test_subckt_name_must_match_exactly():
    with pytest.raises(kit.KitError, match="no subckt sky130_fd_pr__pfet_g5v0d10v5"):
        kit.read_bins(CASES / "two_bins.spice", PFET)


@pytest.mark.parametrize("name,message", [
    ("no_bins.spice", f"subckt {NFET} .* holds no model bins"),
    ("no_subckt.spice", f"no subckt {NFET}"),
    ("no_wmax.spice", "model bin at line 5 .* has no wmax"),
    ("no_ends.spice", f"subckt {NFET} at line 4 .* has no .ends"),
    ("bad_number.spice", r"lmax = \{2\*lref\} at line 5 .* is not a number"),
])
def test_garbled_file_fails(name, message):
    with pytest.raises(kit.KitError, match=message):
        kit.read_bins(CASES / name, NFET)


def test_missing_file_fails(tmp_path):
    with pytest.raises(kit.KitError, match="no model file .*absent.spice"):
        kit.read_bins(tmp_path / "absent.spice", NFET)


# ----------------------------------------------------------------------------------------------
# kit under PDK_ROOT
# ----------------------------------------------------------------------------------------------
@pytest.mark.parametrize("device", [NFET, PFET])
def test_kit_bounds_of_the_thick_oxide_devices(device):
    bins = kit.bins(device)
    assert bins.source.parts[-4:] == ("libs.tech", "combined", "continuous", "models_fet.spice")
    assert bins.lmax == Decimal(20200)
    assert bins.wmax == Decimal(1010000)


def test_no_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.bins(NFET)


def test_wrong_kit_fails():
    with pytest.raises(kit.KitError, match="no model file for kit 'nokit'"):
        kit.bins(NFET, kit="nokit")
