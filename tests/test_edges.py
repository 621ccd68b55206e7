# ---------------------------------------------------------------------------
# test_edges.py   crossings, periods and spread
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from measure import edges


def sine(freq, stop=1e-9, points=20001):
    t = np.linspace(0, stop, points)
    return t, np.sin(2 * np.pi * freq * t)


def test_rising_crossings_of_a_sine_fall_on_whole_periods():
    t, v = sine(7.5e9)
    found = edges.crossings(t, v, 0.0, "rise", start=1e-12)
    assert np.allclose(found, np.arange(1, len(found) + 1) / 7.5e9, atol=1e-14)


def test_falling_edge_is_half_a_period_after_rising():
    t, v = sine(7.5e9)
    rise = edges.crossings(t, v, 0.0, "rise", start=1e-12)[0]
    fall = edges.crossings(t, v, 0.0, "fall")[0]
    assert fall == pytest.approx(0.5 / 7.5e9, abs=1e-14)
    assert rise - fall == pytest.approx(0.5 / 7.5e9, abs=1e-14)


def test_level_shifts_crossing_the_right_way():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 0.0])
    assert edges.crossings(t, v, 0.25, "rise")[0] == pytest.approx(0.25)
    assert edges.crossings(t, v, 0.25, "fall")[0] == pytest.approx(1.75)


def test_periods_and_spread_known_answer():
    instants = [0.0, 100.0, 201.0, 300.0]
    assert list(edges.periods(instants)) == [100.0, 101.0, 99.0]
    assert edges.spread_pct([100.0, 101.0, 99.0]) == pytest.approx(2.0)


def test_spread_is_the_same_in_either_order():
    assert edges.spread_pct([99.0, 100.0, 102.0]) == pytest.approx(edges.spread_pct([102.0, 100.0, 99.0]))


@pytest.mark.parametrize("times, values", [
    ([0.0], [1.0]),
    ([0.0, 1.0], [1.0]),
    ([0.0, 1.0, 0.5], [0.0, 1.0, 0.0]),
    ([0.0, 1.0], [0.0, float("nan")]),
])
def test_garbled_waveform_fails(times, values):
    with pytest.raises(ValueError):
        edges.crossings(times, values, 0.5)


def test_bad_edge_name_and_short_lists_fail():
    with pytest.raises(ValueError):
        edges.crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(ValueError):
        edges.periods([1.0])
    with pytest.raises(ValueError):
        edges.periods([2.0, 1.0])
    with pytest.raises(ValueError):
        edges.spread_pct([5.0])
