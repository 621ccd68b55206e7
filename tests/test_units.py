# ---------------------------------------------------------------------------
# test_units.py   unit-delay deviation
# ---------------------------------------------------------------------------

import pytest

from measure import units


def delays(rise=60e-12, fall=70e-12, slow=None, extra=0.0):
    table = {u: (fall if u % 2 else rise) for u in range(1, 16)}
    if slow is not None:
        table[slow] += extra
    return table


def test_equal_units_read_zero_even_with_unequal_rise_and_fall():
    assert units.deviation_pct(delays(), 7) == pytest.approx(0.0)
    assert units.deviation_pct(delays(), 6) == pytest.approx(0.0)


def test_one_slow_unit_reads_its_excess():
    assert units.deviation_pct(delays(slow=7, extra=0.7e-12), 7) == pytest.approx(1.0)
    assert units.deviation_pct(delays(slow=6, extra=-0.6e-12), 6) == pytest.approx(-1.0)


def test_only_units_of_the_same_direction_count():
    table = delays(slow=8, extra=6e-12)                # a rising unit is slow
    assert units.deviation_pct(table, 7) == pytest.approx(0.0)
    assert units.deviation_pct(table, 6) < 0


def test_larger_picks_by_size_in_either_order():
    assert units.larger(0.5, -1.2) == -1.2
    assert units.larger(-1.2, 0.5) == -1.2
    assert units.larger(0.9, 0.3) == 0.9


def test_missing_or_bad_delays_fail():
    with pytest.raises(ValueError):
        units.deviation_pct({1: 1e-12, 3: 1e-12}, 1)
    with pytest.raises(ValueError):
        units.deviation_pct(delays(), 20)
    table = delays()
    table[9] = float("nan")
    with pytest.raises(ValueError):
        units.deviation_pct(table, 7)
