# ---------------------------------------------------------------------------
# test_pulses.py   sub-pulse and burst counting
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from measure import pulses


def train(starts, width, count, period, stop, step=1e-12):
    t = np.arange(0, stop, step)
    v = np.zeros_like(t)
    for start in starts:
        for k in range(count):
            begin = start + k * period
            v[(t >= begin) & (t < begin + width)] = 1.0
    return t, v


def test_eight_sub_pulses_in_one_burst():
    t, v = train([1e-9], 66e-12, 8, 133e-12, 4e-9)
    found = pulses.sub_pulses(t, v, 0.5)
    assert len(found) == 8
    assert found[1][0] - found[0][0] == pytest.approx(133e-12, abs=2e-12)
    assert found[0][1] - found[0][0] == pytest.approx(66e-12, abs=2e-12)


def test_grouping_splits_bursts_at_gaps():
    t, v = train([1e-9, 10e-9], 66e-12, 8, 133e-12, 14e-9)
    rises = [rise for rise, _ in pulses.sub_pulses(t, v, 0.5)]
    groups = pulses.group(rises, 1e-9)
    assert [len(g) for g in groups] == [8, 8]


def test_burst_errors_counts_missing_short_and_extra_bursts():
    full = [list(np.arange(8) * 1e-10 + 1e-8)]
    assert pulses.burst_errors([0.5e-8], full, 8, 2e-8) == 0
    short = [list(np.arange(7) * 1e-10 + 1e-8)]
    assert pulses.burst_errors([0.5e-8], short, 8, 2e-8) == 1
    assert pulses.burst_errors([0.5e-8, 5e-8], full, 8, 2e-8) == 1
    stray = full + [list(np.arange(8) * 1e-10 + 9e-8)]
    assert pulses.burst_errors([0.5e-8], stray, 8, 2e-8) == 1
    assert pulses.burst_errors([], full, 8, 2e-8) == 1


def test_two_bursts_after_one_trigger_count_once_each_way():
    two = [list(np.arange(8) * 1e-10 + 1e-8), list(np.arange(8) * 1e-10 + 1.5e-8)]
    assert pulses.burst_errors([0.5e-8], two, 8, 2e-8) == 1


def test_bad_arguments_fail():
    with pytest.raises(ValueError):
        pulses.group([1.0, 2.0], 0)
    with pytest.raises(ValueError):
        pulses.burst_errors([0.0], [], 0, 1.0)
    with pytest.raises(ValueError):
        pulses.sub_pulses([0.0], [0.0], 0.5)
