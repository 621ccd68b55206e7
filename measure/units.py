# ---------------------------------------------------------------------------
# units.py   unit-delay deviation within one chain run
# ---------------------------------------------------------------------------

import numpy as np


def deviation_pct(delay_of, unit, references):
    """Delay of one unit against the mean delay of the reference units, in
    percent. The references must switch the same way as the unit."""
    references = list(references)
    if unit not in delay_of:
        raise ValueError(f"no delay for unit {unit}")
    if unit in references:
        raise ValueError(f"unit {unit} is among its own references")
    if len(set(references)) != len(references):
        raise ValueError("a reference unit is listed twice")
    if len(references) < 3:
        raise ValueError(f"{len(references)} reference units, 3 or more are needed")
    missing = [u for u in references if u not in delay_of]
    if missing:
        raise ValueError(f"no delay for reference units {missing}")
    other = [u for u in references if u % 2 != unit % 2]
    if other:
        raise ValueError(f"reference units {other} switch the other way from unit {unit}")

    values = np.array([delay_of[u] for u in references] + [delay_of[unit]], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("unit delays must be positive numbers")
    mean = values[:-1].mean()
    return 100.0 * (values[-1] - mean) / mean
