# ---------------------------------------------------------------------------
# test_mismatch.py   segment netlist and delay extraction of the mismatch bench
# ---------------------------------------------------------------------------

import types

import numpy as np
import pytest

from benches import deck, mismatch

SETTING = types.SimpleNamespace(vdd=1.2)
FIRE = 170e-9


def instances(prefix):
    lines, _ = mismatch.body(SETTING)
    return {line.split()[0]: line.split()[1:] for line in lines if line.split()[0].startswith(prefix)}


# ---------------------------------------------------------------------------
# Segment
# ---------------------------------------------------------------------------

def test_every_edge_has_its_own_tap_on_the_odd_unit_reservoir():
    taps = instances("XT")
    assert set(taps) == {f"XT{edge}" for edge in range(mismatch.UNITS + 1)}
    for edge in range(mismatch.UNITS + 1):
        nodes = taps[f"XT{edge}"]
        assert nodes[0] == f"e{edge}"
        assert nodes[1] == f"r{min(edge // 2, 7)}"
        assert nodes[-1] == ("combiner_tap_odd" if edge % 2 else "combiner_tap_even")


def test_units_form_one_chain_behind_the_front_dummy():
    cores = instances("XU")
    assert instances("XDF")["XDF"][:2] == ["din", "dfo"]
    previous = "dfo"
    for unit in range(mismatch.UNITS):
        nodes = cores[f"XU{unit}"]
        assert nodes[:2] == [previous, f"e{unit}"]
        assert nodes[-2] == (f"r{unit // 2}" if unit % 2 else f"res{unit}")
        previous = f"e{unit}"


def test_measured_units_are_interior():
    assert mismatch.INTERIOR[0] >= 2
    assert mismatch.INTERIOR[-1] + 2 <= mismatch.UNITS - 1
    assert mismatch.RISING_UNIT % 2 == 0 and mismatch.FALLING_UNIT % 2 == 1
    assert mismatch.RISING_UNIT in mismatch.INTERIOR and mismatch.FALLING_UNIT in mismatch.INTERIOR


# ---------------------------------------------------------------------------
# Delay extraction
# ---------------------------------------------------------------------------

def waves(delay_of, skip=None):
    """Ramped launch-wave edges from the given unit delays."""
    time = np.linspace(0, FIRE + 2e-9, 40001)
    vectors = {"time": time}
    at = FIRE + 0.3e-9
    for unit in range(mismatch.INTERIOR[0] - 1, mismatch.INTERIOR[-1] + 1):
        at += delay_of.get(unit, 0.0)
        swing = 0.90 if unit % 2 else 0.85
        rise = np.clip((time - at) / 40e-12 + 0.5, 0, 1) * swing
        wave = swing - rise if unit % 2 else rise
        if unit != skip:
            vectors[f"v(e{unit})"] = wave
        vectors[f"v({mismatch.reservoir(unit)})"] = np.full_like(time, swing)
    return vectors


def test_delays_come_back_from_the_edges():
    given = {unit: (62e-12 if unit % 2 else 72e-12) for unit in mismatch.INTERIOR}
    given[6] = 1.05 * 72e-12
    found = mismatch.delays(waves(given), FIRE)
    assert sorted(found) == list(mismatch.INTERIOR)
    for unit in mismatch.INTERIOR:
        assert found[unit] == pytest.approx(given[unit], abs=0.05e-12)


def test_an_edge_that_never_switches_fails_the_run():
    given = {unit: 70e-12 for unit in mismatch.INTERIOR}
    vectors = waves(given)
    vectors["v(e9)"] = np.full_like(vectors["time"], 0.9)
    with pytest.raises(deck.RunError):
        mismatch.delays(vectors, FIRE)
