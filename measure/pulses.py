# ---------------------------------------------------------------------------
# pulses.py   sub-pulses, bursts and their bookkeeping against triggers
# ---------------------------------------------------------------------------

import numpy as np

from . import edges


def sub_pulses(times, values, level, start=None, stop=None):
    """(rise, fall) pairs of the pulses that rise through level and fall back."""
    rises = edges.crossings(times, values, level, "rise", start, stop)
    falls = edges.crossings(times, values, level, "fall", start, stop)
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            pairs.append((rise, later[0]))
    return pairs


def group(instants, gap):
    """Split increasing instants into groups wherever two lie more than gap apart."""
    if gap <= 0:
        raise ValueError("gap must be positive")
    groups = []
    for at in instants:
        if groups and at - groups[-1][-1] <= gap:
            groups[-1].append(at)
        else:
            groups.append([at])
    return groups


def burst_errors(triggers, bursts, expected, window):
    """Triggers without one complete burst in the window after them, plus
    bursts that no trigger accounts for.

    bursts is a list of lists of sub-pulse instants; a burst is complete when
    it holds exactly `expected` sub-pulses.
    """
    if expected < 1 or window <= 0:
        raise ValueError("expected and window must be positive")
    triggers = sorted(triggers)
    claimed = set()
    errors = 0
    for trigger in triggers:
        mine = [index for index, burst in enumerate(bursts)
                if trigger <= burst[0] <= trigger + window and index not in claimed]
        if len(mine) == 1 and len(bursts[mine[0]]) == expected:
            claimed.add(mine[0])
        else:
            errors += 1
            claimed.update(mine)
    errors += sum(1 for index in range(len(bursts)) if index not in claimed)
    return errors
