# ---------------------------------------------------------------------------
# test_segment.py   carrier of a chain segment from its edges
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from benches import deck, segment

FIRE = 100e-9
STEP = 1e-12
EDGE = 30e-12


def vectors(unit_delays, vres=0.9, swap=None):
    """Launch wave of the segment: e_k rises for even k and falls for odd k,
    crossing mid-swing at the sum of the unit delays before it."""
    t = np.arange(FIRE - 1e-9, FIRE + 3e-9, STEP)
    found = {"time": t, "v(res3)": np.full_like(t, vres), "v(res4)": np.full_like(t, vres)}
    at = FIRE + 0.2e-9 + np.concatenate(([0.0], np.cumsum(unit_delays)))
    for k in range(segment.UNITS):
        ramp = np.clip((t - at[k]) / EDGE + 0.5, 0, 1) * vres
        rising = (k % 2 == 0) != (swap == k)
        found[f"v(e{k})"] = ramp if rising else vres - ramp
    return found


def test_even_chain_reads_its_carrier():
    carrier, vres = segment.carrier(vectors([1 / 15e9] * 5), FIRE)
    assert carrier == pytest.approx(7.5e9, rel=1e-3)
    assert vres == pytest.approx(0.9)


def test_unequal_rise_and_fall_keep_the_period():
    # 60 ps falling units and 73.3 ps rising units still make 133.3 ps
    carrier, _ = segment.carrier(vectors([60e-12, 73.33e-12, 60e-12, 73.33e-12, 60e-12]), FIRE)
    assert carrier == pytest.approx(7.5e9, rel=2e-3)


def test_slower_chain_reads_lower():
    fast, _ = segment.carrier(vectors([1 / 16e9] * 5), FIRE)
    slow, _ = segment.carrier(vectors([1 / 13e9] * 5), FIRE)
    assert fast == pytest.approx(8.0e9, rel=1e-3)
    assert slow == pytest.approx(6.5e9, rel=1e-3)


def test_an_edge_of_the_wrong_sense_fails():
    with pytest.raises(deck.RunError):
        segment.carrier(vectors([1 / 15e9] * 5, swap=3), FIRE)


def test_a_missing_vector_fails():
    found = vectors([1 / 15e9] * 5)
    del found["v(e2)"]
    with pytest.raises(ValueError):
        segment.carrier(found, FIRE)
