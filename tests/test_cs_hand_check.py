# ----------------------------------------------------------------------------------------------
# test_cs_hand_check.py  hand_check of cascode_cs_stage on written post logs
# ----------------------------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

CASE = ROOT / "tests" / "cases" / "cs_hand_check"
spec = importlib.util.spec_from_file_location(
    "cs_hand_check", ROOT / "blocks" / "cascode_cs_stage" / "studies" / "hand_check.py")
hand_check = importlib.util.module_from_spec(spec)
sys.modules[spec.name] = hand_check
spec.loader.exec_module(hand_check)


def check(hand="hand.txt", ac="ac.txt"):
    return hand_check.main(["--logs", str(CASE / hand), str(CASE / ac)])


def test_run_at_tt_passes(capsys):
    assert check() == 0
    table = capsys.readouterr().out
    for name in ("gain", "gbw", "cin", "input pole"):
        assert name in table


# C_in by hand is 67.80 fF in these logs, so each ac log sets the ratio by its cin_ff
@pytest.mark.parametrize("ratio, code", [("0.49", 1), ("0.51", 0), ("1.99", 0), ("2.01", 1)])
def test_ratio_bounds(ratio, code, capsys):
    assert check(ac=f"ac_cin_{ratio}.txt") == code
    if code:
        assert "cin: ratio" in capsys.readouterr().err


def test_gain_ratio_is_taken_in_volts():
    row = hand_check.Row("gain", "dB", 86.0, 80.0)
    assert hand_check.ratio_of(row) == pytest.approx(1.995, abs=1e-3)
    assert hand_check.problems([row]) == []
    assert hand_check.problems([row._replace(hand=86.1)])


@pytest.mark.parametrize("hand, ac, message", [
    ("hand_missing.txt", "ac.txt", "no cout_ff"),
    ("hand.txt", "ac_garbled.txt", "not 'name = number'"),
    ("hand.txt", "ac_refused.txt", "refused"),
    ("hand.txt", "no_such.txt", "no file"),
])
def test_missing_or_garbled_logs_fail(hand, ac, message, capsys):
    assert check(hand, ac) == 1
    assert message in capsys.readouterr().err
