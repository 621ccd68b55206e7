# ---------------------------------------------------------------------------
# energy.py   pulse energy into a load and energy drawn from a supply
# ---------------------------------------------------------------------------

import numpy as np


def _window(times, start, stop, *waves):
    times = np.asarray(times, dtype=float)
    waves = [np.asarray(wave, dtype=float) for wave in waves]
    if any(wave.shape != times.shape for wave in waves) or len(times) < 2:
        raise ValueError("need two or more samples of equal length")
    if not stop > start:
        raise ValueError("the window must have a positive length")
    if start < times[0] or stop > times[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the run, {times[0]:g} to {times[-1]:g} s")
    inside = (times > start) & (times < stop)
    grid = np.concatenate(([start], times[inside], [stop]))
    return grid, [np.concatenate(([np.interp(start, times, wave)], wave[inside], [np.interp(stop, times, wave)]))
                  for wave in waves]


def _integral(grid, values):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def load_energy(times, volts, ohms, start, stop):
    """Energy of a voltage across a resistive load, in joules."""
    if ohms <= 0:
        raise ValueError("load resistance must be positive")
    grid, (volts,) = _window(times, start, stop, volts)
    return _integral(grid, volts * volts) / ohms


def supply_energy(times, volts, amps, start, stop):
    """Energy delivered by a supply, volts times the current it sends out, in joules."""
    grid, (volts, amps) = _window(times, start, stop, volts, amps)
    return _integral(grid, volts * amps)
