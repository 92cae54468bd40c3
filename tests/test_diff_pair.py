# ----------------------------------------------------------------------------------------------
# test_diff_pair.py  DiffPair refusals, flips and both views
# ----------------------------------------------------------------------------------------------
import math
import re
from collections import Counter

import jinja2
import pytest

from nipstack.primitives import DiffPair, Device, StackedPair
from nipstack.spice import render

CC = ["D AB BA D", "D BA AB D", "D TTTT D"]


def unit(kind="n"):
    return Device(kind, 5, 1)


@pytest.mark.parametrize("pattern,match", [
    (["D ABBAA D"], r"unbalanced: 3 units of A against 2 of B"),
    (["D ABBB D"], r"unbalanced: 1 units of A against 3 of B"),
    (["D AB BA D", "D BA AB DD"], r"rows are of unequal length \[6, 7\]"),
    (["D ABBA D", ""], r"row 1 is empty"),
    (["D ABCA D"], r"row 0 holds 'C'"),
    (["ABBA D"], r"row 0 must start and end with a dummy"),
    (["D TTTT D"], r"holds no unit of side A or B"),
    (["D TTTT D", "D ABBA D"], r"tail row 0 lies above a pair row"),
    (["D ABTTBA D"], r"row 0 holds both pair and tail units"),
])
def test_bad_pattern_is_refused_naming_it(pattern, match):
    with pytest.raises(ValueError, match=rf"pattern '.*': {match}"):
        DiffPair(unit(), pattern)


def test_common_centroid_holds_and_fails_one_swap_away():
    DiffPair(unit(), CC, common_centroid=True)
    with pytest.raises(ValueError, match=r"side A is centred at row 0.5, column 2.25 .* not common-centroid"):
        DiffPair(unit(), ["D AB AB D", "D BA AB D", "D TTTT D"], common_centroid=True)
    # the same rows are legal without the request
    DiffPair(unit(), ["D AB AB D", "D BA AB D", "D TTTT D"])


def test_one_dimensional_abba_is_common_centroid_and_abab_is_not():
    DiffPair(unit(), "D ABBA D", common_centroid=True)
    with pytest.raises(ValueError, match="side A is centred"):
        DiffPair(unit(), "D ABAB D", common_centroid=True)


def test_other_refusals_name_the_parameter():
    with pytest.raises(ValueError, match="not a Device"):
        DiffPair(StackedPair("n", 5, 1, 1), "D ABBA D")
    with pytest.raises(ValueError, match="common_centroid = 1"):
        DiffPair(unit(), "D ABBA D", common_centroid=1)
    with pytest.raises(ValueError, match=r"l = 0.45 um is under"):
        DiffPair(Device("n", 5, 0.45), "D ABBA D")
    with pytest.raises(ValueError, match=r"w = inf"):
        DiffPair(Device("n", math.inf, 1), "D ABBA D")
    with pytest.raises(ValueError, match=r"w = 1 um leaves .* for 4 tracks \(B, S, DA, DB\)"):
        DiffPair(Device("n", 1, 1), "D ABBA D")


def test_template_lists_the_units_the_layout_places_and_b_is_flipped():
    pair = DiffPair(unit(), CC, common_centroid=True)
    text = pair.spice()
    listed = Counter(m.group(1) for m in re.finditer(r"^X([ABT])_\d+ ", text, re.M))
    assert listed == {"A": 4, "B": 4, "T": 4}
    uses = pair.cell().uses
    placed = Counter(u.name.split("_")[0][1:] for u in uses)
    assert placed == {"a": 4, "b": 4, "t": 4, "dummy": 6}
    assert {u.orient for u in uses if u.name.startswith("xb_")} == {"FS"}
    assert {u.orient for u in uses if not u.name.startswith("xb_")} == {"N"}
    assert "XA_0 DA GA S B nip_fet_n_w5_l1" in text
    assert "XB_3 DB GB S B nip_fet_n_w5_l1" in text
    assert "XT_0 S TAIL B B nip_fet_n_w5_l1" in text
    assert len(pair.devices()) == 12


def test_ports_with_and_without_a_tail():
    assert DiffPair(unit(), CC).ports == ["DA", "DB", "GA", "GB", "S", "TAIL", "B"]
    assert DiffPair(unit("p"), "D ABBA D").ports == ["DA", "DB", "GA", "GB", "S", "B"]


def test_gates_of_each_side_share_one_line_per_row():
    pair = DiffPair(unit(), CC)
    assert pair.line_net == {(0, "below"): "GA", (0, "above"): "GB", (1, "below"): "GA",
                             (1, "above"): "GB", (2, "below"): "TAIL"}


def test_hand_offset_sigma():
    # sqrt(2) x 8.2 mV um / sqrt(4 x 5 um^2) = 2.593 mV
    assert DiffPair(unit(), CC).offset_sigma_mv(8.2) == pytest.approx(2 ** 0.5 * 8.2 / 20 ** 0.5)
    assert DiffPair(unit("p"), "D ABBA D").offset_sigma_mv(12) == pytest.approx(5.3666, abs=1e-4)


def test_template_refuses_a_missing_parameter():
    params = dict(name="nip_diffpair_x", ports=["DA", "DB", "GA", "GB", "S", "B"],
                  lines=["XA_0 DA GA S B u"], pattern="DABD", unit="u", what="pair")
    render("diff_pair.spice.j2", **params)
    for missing in params:
        with pytest.raises(jinja2.UndefinedError):
            render("diff_pair.spice.j2", **{k: v for k, v in params.items() if k != missing})
