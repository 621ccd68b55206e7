# ---------------------------------------------------------------------------
# test_units.py   unit-delay deviation
# ---------------------------------------------------------------------------

import math

import pytest

from measure import units

RISING = [2, 4, 8, 10, 12]
FALLING = [3, 5, 9, 11, 13]


def delays(rise=72e-12, fall=62e-12, **changed):
    table = {u: (fall if u % 2 else rise) for u in range(0, 16)}
    for name, value in changed.items():
        table[int(name[1:])] = value
    return table


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_equal_units_read_zero_even_with_unequal_rise_and_fall():
    assert units.deviation_pct(delays(), 6, RISING) == pytest.approx(0.0, abs=1e-9)
    assert units.deviation_pct(delays(), 7, FALLING) == pytest.approx(0.0, abs=1e-9)


def test_five_percent_slower_reads_plus_five():
    table = delays(u6=1.05 * 72e-12)
    assert units.deviation_pct(table, 6, RISING) == pytest.approx(5.0, abs=0.01)


def test_faster_unit_reads_negative():
    table = delays(u7=0.98 * 62e-12)
    assert units.deviation_pct(table, 7, FALLING) == pytest.approx(-2.0, abs=0.01)


def test_sign_and_scale_are_not_swapped_or_doubled():
    value = units.deviation_pct(delays(u6=1.05 * 72e-12), 6, RISING)
    for wrong in (-5.0, 10.0, 2.5, 0.05):
        assert abs(value - wrong) > 0.1


def test_reference_mean_is_taken_over_the_given_units_only():
    table = delays(u6=1.05 * 72e-12, u8=1.10 * 72e-12, u0=0.9 * 72e-12, u14=0.9 * 72e-12)
    mean = (4 * 72e-12 + 1.10 * 72e-12) / 5
    assert units.deviation_pct(table, 6, RISING) == pytest.approx(100 * (1.05 * 72e-12 / mean - 1), abs=1e-6)


def test_end_units_outside_the_references_are_ignored():
    table = delays(u0=80e-12, u1=70e-12, u14=60e-12, u15=50e-12)
    assert units.deviation_pct(table, 6, RISING) == pytest.approx(0.0, abs=1e-9)
    assert units.deviation_pct(table, 7, FALLING) == pytest.approx(0.0, abs=1e-9)


# ---------------------------------------------------------------------------
# Refused inputs
# ---------------------------------------------------------------------------

def test_missing_unit_raises():
    table = delays()
    del table[6]
    with pytest.raises(ValueError):
        units.deviation_pct(table, 6, RISING)


def test_missing_reference_raises():
    table = delays()
    del table[10]
    with pytest.raises(ValueError):
        units.deviation_pct(table, 6, RISING)


def test_too_few_references_raise():
    with pytest.raises(ValueError):
        units.deviation_pct(delays(), 6, [2, 4])
    with pytest.raises(ValueError):
        units.deviation_pct(delays(), 6, [])


def test_unit_among_its_own_references_raises():
    with pytest.raises(ValueError):
        units.deviation_pct(delays(), 6, RISING + [6])


def test_reference_listed_twice_raises():
    with pytest.raises(ValueError):
        units.deviation_pct(delays(), 6, [2, 4, 4, 8])


def test_references_of_the_other_direction_raise():
    with pytest.raises(ValueError):
        units.deviation_pct(delays(), 6, FALLING)
    with pytest.raises(ValueError):
        units.deviation_pct(delays(), 7, [3, 5, 8, 9])


@pytest.mark.parametrize("bad", [math.nan, math.inf, 0.0, -60e-12])
def test_bad_delay_of_the_unit_raises(bad):
    with pytest.raises(ValueError):
        units.deviation_pct(delays(u6=bad), 6, RISING)


@pytest.mark.parametrize("bad", [math.nan, 0.0, -60e-12])
def test_bad_reference_delay_raises(bad):
    with pytest.raises(ValueError):
        units.deviation_pct(delays(u12=bad), 6, RISING)
