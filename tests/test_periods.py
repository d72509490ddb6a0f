import math

import pytest

from retsa.periods import NAMED_PERIODS, boundary_periods

NS = 1e-9


def test_boundaries_inside_the_range_only():
    shortest = {1: 4.0 * NS, 2: 5.2 * NS, 3: 6.0 * NS, 4: 7.99 * NS, 5: None, 6: math.inf}
    periods = dict(boundary_periods(shortest))
    assert list(periods)[:len(NAMED_PERIODS)] == [label for label, _ in NAMED_PERIODS]
    assert periods["b2_below"] == pytest.approx(5.2 * NS * 0.995)
    assert periods["b2_above"] == pytest.approx(5.2 * NS * 1.005)
    assert periods["b4_below"] == pytest.approx(7.99 * NS * 0.995)
    # 4 ns lies below the range on both sides, 7.99 ns above it on the upper side
    assert not {"b1_below", "b1_above", "b4_above", "b5_below", "b6_below"} & set(periods)


def test_one_side():
    periods = dict(boundary_periods({3: 6.0 * NS, 2: 5.5 * NS}, ("below",)))
    assert [label for label in periods if label.startswith("b")] == ["b2_below", "b3_below"]
    assert periods["b3_below"] < 6.0 * NS


def test_unknown_side():
    with pytest.raises(KeyError):
        boundary_periods({3: 6.0 * NS}, ("beside",))
