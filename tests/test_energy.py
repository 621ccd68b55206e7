# ---------------------------------------------------------------------------
# test_energy.py   load and supply energy
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from measure import energy


def test_sine_into_fifty_ohms():
    t = np.linspace(0, 10e-9, 100001)
    v = 0.5 * np.sin(2 * np.pi * 7.5e9 * t)
    # mean of v^2 is 0.125 V^2; 2.5 mW for 8 ns is 20 pJ
    assert energy.load_energy(t, v, 50.0, 1e-9, 9e-9) == pytest.approx(20e-12, rel=1e-3)


def test_supply_energy_of_a_current_step():
    t = np.array([0.0, 1e-9, 1e-9, 3e-9, 3e-9, 5e-9])
    i = np.array([0.0, 0.0, 10e-3, 10e-3, 0.0, 0.0])
    v = np.full_like(t, 1.2)
    # 10 mA for 2 ns at 1.2 V is 24 pJ; a window that cuts the pulse takes its share
    assert energy.supply_energy(t, v, i, 0.0, 5e-9) == pytest.approx(24e-12, rel=1e-6)
    assert energy.supply_energy(t, v, i, 2e-9, 5e-9) == pytest.approx(12e-12, rel=1e-6)


def test_sign_of_supply_current_is_kept():
    t = np.linspace(0, 1e-9, 11)
    v = np.full_like(t, 1.0)
    assert energy.supply_energy(t, v, -np.ones_like(t), 0, 1e-9) < 0


def test_window_outside_the_run_or_empty_fails():
    t = np.linspace(0, 1e-9, 11)
    v = np.ones_like(t)
    with pytest.raises(ValueError):
        energy.load_energy(t, v, 50.0, 0, 2e-9)
    with pytest.raises(ValueError):
        energy.load_energy(t, v, 50.0, 5e-10, 5e-10)
    with pytest.raises(ValueError):
        energy.load_energy(t, v, 0.0, 0, 1e-9)
    with pytest.raises(ValueError):
        energy.supply_energy(t, v[:5], v, 0, 1e-9)
