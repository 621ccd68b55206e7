# ---------------------------------------------------------------------------
# units.py   unit-delay deviation within one chain run
# ---------------------------------------------------------------------------

import numpy as np


def deviation_pct(delay_of, unit):
    """Delay of one unit against the mean of the other units that switch its
    way (same parity), in percent."""
    if unit not in delay_of:
        raise ValueError(f"no delay for unit {unit}")
    same = [delay_of[u] for u in delay_of if u % 2 == unit % 2 and u != unit]
    if len(same) < 3:
        raise ValueError("too few units switching the same way")
    if any(not np.isfinite(d) or d <= 0 for d in list(same) + [delay_of[unit]]):
        raise ValueError("unit delays must be positive numbers")
    mean = float(np.mean(same))
    return 100.0 * (delay_of[unit] - mean) / mean


def larger(first, second):
    """The signed value of whichever deviates more."""
    return first if abs(first) >= abs(second) else second
