# ---------------------------------------------------------------------------
# edges.py   threshold crossings, periods and period spread
# ---------------------------------------------------------------------------

import numpy as np


def _check(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise ValueError("need two or more samples of equal length")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(times)):
        raise ValueError("samples hold a nan or an infinity")
    if np.any(np.diff(times) < 0):
        raise ValueError("times must not decrease")
    return times, values


def crossings(times, values, level, edge="rise", start=None, stop=None):
    """Interpolated times at which values cross level, rising or falling."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    times, values = _check(times, values)

    before, after = values[:-1], values[1:]
    if edge == "rise":
        found = np.nonzero((before < level) & (after >= level))[0]
    else:
        found = np.nonzero((before > level) & (after <= level))[0]

    share = (level - before[found]) / (after[found] - before[found])
    at = times[found] + share * (times[found + 1] - times[found])
    if start is not None:
        at = at[at >= start]
    if stop is not None:
        at = at[at <= stop]
    return at


def periods(instants):
    instants = np.asarray(instants, dtype=float)
    if len(instants) < 2:
        raise ValueError("need two or more crossings for a period")
    gaps = np.diff(instants)
    if np.any(gaps <= 0):
        raise ValueError("crossings must increase")
    return gaps


def spread_pct(values):
    """Largest minus smallest, as a percentage of the mean."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise ValueError("need two or more values for a spread")
    mean = values.mean()
    if mean <= 0:
        raise ValueError("spread of values whose mean is not positive")
    return 100.0 * (values.max() - values.min()) / mean
