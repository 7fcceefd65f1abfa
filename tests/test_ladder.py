"""kulref.analysis.ladder: the capacitive ladder of a compensated string, against hand values."""

import pytest

from kulref.analysis.ladder import rhigh_node_shunt, tap_ratio


@pytest.mark.parametrize("n, tap", [(16, 8), (16, 4), (4, 1), (2, 1)])
def test_no_shunt_is_the_plain_ratio(n, tap):
    assert tap_ratio(n, 0.0, tap) == pytest.approx(1 - tap / n, abs=1e-12)


def test_two_units_by_hand():
    # TOP - C - node - C - BOT with c at the node: V = C / (2 C + c) = 1 / (2 + x)
    assert tap_ratio(2, 0.5, 1) == pytest.approx(1 / 2.5)


def test_shunt_lowers_the_tap_more_the_larger_it_is():
    a, b = tap_ratio(16, 1e-3, 8), tap_ratio(16, 1e-2, 8)
    assert 0.5 > a > b
    assert (tap_ratio(16, 1e-4, 8) / 0.5 - 1) * 100 == pytest.approx(-0.319, abs=0.001)


def test_rhigh_shunt_by_hand():
    # 2.3 um x 180 um: two ends of 0.5 x 180.86 x 2.3 um^2 at 90 aF/um^2 and 183.16 um at 25 aF/um
    want = 2 * (90e-18 * 0.5 * 180.86 * 2.3 + 25e-18 * 183.16)
    assert rhigh_node_shunt(2.3e-6, 180e-6) == pytest.approx(want, rel=1e-9)


@pytest.mark.parametrize("n, x, tap", [(1, 0.1, 1), (16, -0.1, 8), (16, 0.1, 0), (16, 0.1, 16), (16, float("nan"), 8), (16.0, 0.1, 8)])
def test_bad_input_fails(n, x, tap):
    with pytest.raises(ValueError):
        tap_ratio(n, x, tap)
