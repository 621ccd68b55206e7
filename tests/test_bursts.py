# ---------------------------------------------------------------------------
# test_bursts.py   drive-node sub-pulses, antenna bursts and verdicts
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from measure import bursts

PERIOD = 400e-12 / 3
EDGE = 30e-12
STEP = 0.5e-12


def train(duty=0.5, count=8, stretched=None, low=0.1, high=1.1, start=0.5e-9, stop=2.5e-9):
    """Trapezoid pulses whose edges cross mid swing at k * PERIOD and k * PERIOD + duty * PERIOD."""
    rises = start + PERIOD * np.arange(count)
    if stretched is not None:
        rises[stretched + 1:] += 0.02 * PERIOD
    corners = [(0.0, low)]
    for rise in rises:
        fall = rise + duty * PERIOD
        corners += [(rise - EDGE / 2, low), (rise + EDGE / 2, high), (fall - EDGE / 2, high), (fall + EDGE / 2, low)]
    corners.append((stop, low))
    t = np.arange(0.0, stop + STEP / 2, STEP)
    at, level = zip(*corners)
    return t, np.interp(t, at, level), rises


def low_pass(t, v, tau=10e-12):
    """First-order RC, integrated exactly for a piecewise-linear input."""
    out = np.empty_like(v)
    out[0] = v[0]
    decay = np.exp(-STEP / tau)
    for n in range(1, len(v)):
        slope = (v[n] - v[n - 1]) / STEP
        out[n] = v[n] - slope * tau + (out[n - 1] - v[n - 1] + slope * tau) * decay
    return out


def antenna_burst(amplitude, cycles=8, freq=7.5e9, tau=80e-12, start=1e-9, stop=4e-9):
    t = np.arange(0.0, stop, 1e-12)
    end = start + cycles / freq
    envelope = np.where(t < start, 0.0, 1 - np.exp(-(t - start) / tau))
    envelope = np.where(t > end, (1 - np.exp(-(end - start) / tau)) * np.exp(-(t - end) / tau), envelope)
    return t, amplitude * envelope * np.sin(2 * np.pi * freq * (t - start))


# ---------------------------------------------------------------------------
# Drive nodes
# ---------------------------------------------------------------------------

def test_ideal_train_gives_eight_even_instants():
    t, v, rises = train()
    found = bursts.sub_pulse_instants(t, v, 0.2e-9, 2.4e-9, 0.2)
    assert len(found) == 8
    assert found == pytest.approx(rises, abs=1e-14)
    spread, _ = bursts.worst_spread([found])
    assert spread < 0.1


def test_filtered_train_keeps_its_period():
    t, v, _ = train()
    found = bursts.sub_pulse_instants(t, low_pass(t, v), 0.2e-9, 2.4e-9, 0.2)
    assert len(found) == 8
    assert bursts.worst_spread([found])[0] < 0.1


@pytest.mark.parametrize("duty", [0.5, 0.4])
def test_high_fraction_of_a_train(duty):
    t, v, _ = train(duty)
    fractions = bursts.high_fractions(t, v, 0.2e-9, 2.4e-9, 0.2)
    assert len(fractions) == 7
    assert fractions == pytest.approx(np.full(7, duty), abs=0.01)


def test_one_stretched_period_reads_two_percent():
    t, v, _ = train(stretched=3)
    found = bursts.sub_pulse_instants(t, v, 0.2e-9, 2.4e-9, 0.2)
    spread, _ = bursts.worst_spread([found])
    assert spread == pytest.approx(2.0, abs=0.05)


def test_drifting_node_is_read_at_each_sub_pulse_own_middle():
    # a swing of 0.3 V on a mean that climbs by 0.4 V over the burst, as a
    # drive node that cannot reach the rails
    t, v, rises = train(low=0.0, high=0.3)
    drift = 0.4 * np.clip((t - 0.5e-9) / (8 * PERIOD), 0, 1)
    found = bursts.sub_pulse_instants(t, v + drift, 0.2e-9, 2.4e-9, 0.1)
    assert len(found) == 8
    assert found == pytest.approx(rises, abs=2e-12)
    assert bursts.worst_spread([found])[0] < 1.0
    fractions = bursts.high_fractions(t, v + drift, 0.2e-9, 2.4e-9, 0.1)
    assert fractions == pytest.approx(np.full(7, 0.5), abs=0.02)


def test_ripple_below_the_swing_is_no_sub_pulse():
    t, v, _ = train(low=0.0, high=0.3)
    assert len(bursts.sub_pulse_instants(t, v, 0.2e-9, 2.4e-9, 0.35)) == 0
    assert len(bursts.sub_pulse_instants(t, v, 0.2e-9, 2.4e-9, 0.25)) == 8


def test_flat_node_has_no_sub_pulses():
    t = np.linspace(0, 2e-9, 2001)
    v = 0.6 + 1e-3 * np.sin(2 * np.pi * 7.5e9 * t)
    assert len(bursts.sub_pulse_instants(t, v, 0.1e-9, 1.9e-9, 0.1)) == 0
    assert len(bursts.high_fractions(t, v, 0.1e-9, 1.9e-9, 0.1)) == 0


def test_worst_spread_picks_the_larger_in_either_order():
    even = PERIOD * np.arange(8)
    uneven = even.copy()
    uneven[5:] += 0.01 * PERIOD
    assert bursts.worst_spread([uneven, even]) == (pytest.approx(1.0, abs=0.01), 0)
    assert bursts.worst_spread([even, uneven]) == (pytest.approx(1.0, abs=0.01), 1)


# ---------------------------------------------------------------------------
# Antenna
# ---------------------------------------------------------------------------

def test_antenna_burst_counts_its_full_cycles():
    t, v = antenna_burst(0.3)
    assert 6 <= bursts.antenna_cycles(t, v, 0.5e-9, 3.5e-9) <= 8


def test_antenna_burst_below_floor_reads_nothing():
    t, v = antenna_burst(0.04)
    assert bursts.antenna_cycles(t, v, 0.5e-9, 3.5e-9) == 0


def test_stray_burst_is_seen_outside_the_windows():
    t, v = antenna_burst(0.3)
    assert bursts.stray_activity(t, v, [(0.5e-9, 3.5e-9)]) == 0
    assert bursts.stray_activity(t, v, [(0.0, 0.9e-9)]) > 0


def test_negative_kick_counts_as_stray():
    t = np.linspace(0, 2e-9, 2001)
    v = -0.2 * np.exp(-((t - 1e-9) / 50e-12) ** 2)
    assert bursts.stray_activity(t, v, []) == 1


# ---------------------------------------------------------------------------
# Shape word and verdict
# ---------------------------------------------------------------------------

def test_expected_counts_of_the_shaped_and_full_words():
    assert bursts.expected_counts((1, 3, 5, 7, 7, 5, 3, 1)) == (8, 4, 4)
    assert bursts.expected_counts((7,) * 8) == (8, 8, 8)


def test_served_judges_each_slice_in_order():
    assert bursts.served((8, 4, 4), (8, 4, 4), 7)
    assert not bursts.served((4, 8, 4), (8, 4, 4), 7)
    assert not bursts.served((4, 4, 8), (8, 4, 4), 7)
    assert not bursts.served((8, 4, 4), (8, 4, 4), 5)
    assert bursts.served((8, 8, 8), (8, 8, 8), 6)


# ---------------------------------------------------------------------------
# Garbled inputs
# ---------------------------------------------------------------------------

GOOD_T = np.linspace(0, 1e-9, 101)
GOOD_V = np.sin(2 * np.pi * 7.5e9 * GOOD_T)


@pytest.mark.parametrize("times, values, start, stop", [
    (GOOD_T, np.where(GOOD_T > 5e-10, np.nan, GOOD_V), 0.0, 1e-9),
    (GOOD_T[::-1], GOOD_V, 0.0, 1e-9),
    ([], [], 0.0, 1e-9),
    (None, GOOD_V, 0.0, 1e-9),
    (GOOD_T, GOOD_V[:-1], 0.0, 1e-9),
    (GOOD_T, GOOD_V, -1e-10, 1e-9),
    (GOOD_T, GOOD_V, 0.0, 2e-9),
    (GOOD_T, GOOD_V, 5e-10, 2e-10),
    (GOOD_T, GOOD_V, float("nan"), 1e-9),
])
@pytest.mark.parametrize("measure", [
    lambda t, v, a, b: bursts.sub_pulse_instants(t, v, a, b, 0.1),
    lambda t, v, a, b: bursts.high_fractions(t, v, a, b, 0.1),
    lambda t, v, a, b: bursts.antenna_cycles(t, v, a, b),
    lambda t, v, a, b: bursts.stray_activity(t, v, [(a, b)]),
])
def test_garbled_waveform_fails(measure, times, values, start, stop):
    with pytest.raises(ValueError):
        measure(times, values, start, stop)


@pytest.mark.parametrize("call", [
    lambda: bursts.sub_pulse_instants(GOOD_T, GOOD_V, 0.0, 1e-9, float("nan")),
    lambda: bursts.antenna_cycles(GOOD_T, GOOD_V, 0.0, 1e-9, floor=0.0),
    lambda: bursts.stray_activity(GOOD_T, GOOD_V, None),
    lambda: bursts.stray_activity(GOOD_T, GOOD_V, [(0.0,)]),
    lambda: bursts.expected_counts([]),
    lambda: bursts.expected_counts(None),
    lambda: bursts.expected_counts((1, 3, 5, 7, 7, 5, 3)),
    lambda: bursts.expected_counts((1, 3, 5, 8, 7, 5, 3, 1)),
    lambda: bursts.expected_counts((1, 3, 5, float("nan"), 7, 5, 3, 1)),
    lambda: bursts.served((8, 4), (8, 4, 4), 7),
    lambda: bursts.served([], [], 7),
    lambda: bursts.served((8, 4, float("nan")), (8, 4, 4), 7),
    lambda: bursts.served((8, 4, 4), (8, 4, 4), None),
    lambda: bursts.worst_spread([]),
    lambda: bursts.worst_spread(None),
    lambda: bursts.worst_spread([PERIOD * np.arange(8), [0.0, np.nan, 2e-10, 3e-10]]),
    lambda: bursts.worst_spread([PERIOD * np.arange(8)[::-1]]),
    lambda: bursts.worst_spread([[0.0, 1e-10]]),
])
def test_garbled_arguments_fail(call):
    with pytest.raises(ValueError):
        call()
