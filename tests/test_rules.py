# ----------------------------------------------------------------------------------------------
# test_rules.py  sizes in um to nm
# ----------------------------------------------------------------------------------------------
import pytest

from nipstack.primitives import GuardRing
from nipstack.rules import um_to_nm


@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf")])
def test_size_that_is_not_finite_is_refused(value):
    with pytest.raises(ValueError, match=rf"^w = {value!r} is not a finite size in um$"):
        um_to_nm(value, "w")


@pytest.mark.parametrize("value", [1e306, 10**400])
def test_size_past_the_float_range_is_refused(value):
    with pytest.raises(ValueError, match="w = .* um is too large to give in nm"):
        um_to_nm(value, "w")


def test_size_on_the_grid_converts():
    assert um_to_nm(6.5, "w") == 6500
    assert um_to_nm(1e6, "w") == 1_000_000_000


@pytest.mark.parametrize("param", ["width", "pitch"])
def test_guard_ring_size_that_is_not_finite_is_refused(param):
    with pytest.raises(ValueError, match=rf"^{param} = nan is not a finite size in um$"):
        GuardRing("p", (0, 0, 1000, 1000), **{param: float("nan")})
