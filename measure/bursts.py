# ---------------------------------------------------------------------------
# bursts.py   sub-pulses at drive nodes and bursts at the antenna
# ---------------------------------------------------------------------------

import numbers

import numpy as np

from . import edges

SUB_PULSES = 8
SLICES = 3


# ---------------------------------------------------------------------------
# Checks of the inputs
# ---------------------------------------------------------------------------

def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive finite number, not {value!r}")
    return float(value)


def _window(times, values, start, stop):
    """Checked samples and the mask of those inside [start, stop]."""
    times, values = edges._check(times, values)
    for name, at in (("start", start), ("stop", stop)):
        if isinstance(at, bool) or not isinstance(at, numbers.Real) or not np.isfinite(at):
            raise ValueError(f"window {name} must be a finite number, not {at!r}")
    if stop <= start:
        raise ValueError(f"window [{start:g}, {stop:g}] is empty")
    if start < times[0] or stop > times[-1]:
        raise ValueError(f"window [{start:g}, {stop:g}] lies outside the data [{times[0]:g}, {times[-1]:g}]")

    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"window [{start:g}, {stop:g}] holds fewer than two samples")
    return times, values, inside


def _counts(name, counts):
    if counts is None or isinstance(counts, (str, bytes)):
        raise ValueError(f"{name} must be a list of counts")
    counts = list(counts)
    if not counts:
        raise ValueError(f"{name} is empty")
    for count in counts:
        if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 0:
            raise ValueError(f"{name} holds {count!r}, not a count")
    return [int(count) for count in counts]


# ---------------------------------------------------------------------------
# Drive nodes
# ---------------------------------------------------------------------------

def _excursions(times, values, start, stop, min_swing):
    """Alternating rises and falls of at least min_swing inside the window,
    each as (kind, first index, last index): a rise runs from a local low to
    the next local high, a fall the other way."""
    min_swing = _positive("min_swing", min_swing)
    times, values, inside = _window(times, values, start, stop)
    index = np.nonzero(inside)[0]
    found = []
    low_at = high_at = index[0]
    rising = None
    for k in index[1:]:
        if rising is not True:
            if values[k] < values[low_at]:
                low_at = k
            if values[k] >= values[low_at] + min_swing:
                if rising is False:
                    found.append(("fall", high_at, low_at))
                rising, high_at = True, k
        if rising is True:
            if values[k] > values[high_at]:
                high_at = k
            if values[k] <= values[high_at] - min_swing:
                found.append(("rise", low_at, high_at))
                rising, low_at = False, k
    if rising is True:
        found.append(("rise", low_at, high_at))
    elif rising is False and values[high_at] - values[low_at] >= min_swing:
        found.append(("fall", high_at, low_at))
    return times, values, found


def _mid_crossing(times, values, first, last):
    """Where values cross half-way between their levels at first and last."""
    level = 0.5 * (values[first] + values[last])
    span = slice(first, last + 1)
    edge = "rise" if values[last] > values[first] else "fall"
    return edges.crossings(times[span], values[span], level, edge)[0]


def sub_pulse_instants(times, values, start, stop, min_swing):
    """Rising crossings of a drive node, each at half of its own sub-pulse's
    swing, so a node whose mean drifts during the burst is still read at the
    middle of every edge. Rises smaller than min_swing are not sub-pulses."""
    times, values, found = _excursions(times, values, start, stop, min_swing)
    return np.array([_mid_crossing(times, values, first, last) for kind, first, last in found if kind == "rise"])


def high_fractions(times, values, start, stop, min_swing):
    """Share of each full period, rise to next rise, spent above the middle
    of its own edges."""
    times, values, found = _excursions(times, values, start, stop, min_swing)
    crossings = [(kind, _mid_crossing(times, values, first, last)) for kind, first, last in found]
    fractions = []
    for k in range(len(crossings) - 2):
        (first, rise), (second, fall), (third, next_rise) = crossings[k:k + 3]
        if (first, second, third) == ("rise", "fall", "rise"):
            fractions.append((fall - rise) / (next_rise - rise))
    return np.array(fractions)


def worst_spread(instant_lists):
    """Largest period spread in percent over the slices, and that slice's index."""
    if instant_lists is None or isinstance(instant_lists, (str, bytes)) or len(instant_lists) == 0:
        raise ValueError("need the instants of one or more slices")

    spreads = []
    for index, instants in enumerate(instant_lists):
        instants = np.asarray(instants, dtype=float)
        if instants.ndim != 1 or not np.all(np.isfinite(instants)):
            raise ValueError(f"instants of slice {index} are not a list of finite numbers")
        if len(instants) < 3:
            raise ValueError(f"slice {index} has {len(instants)} instants, fewer than the three a spread needs")
        spreads.append(edges.spread_pct(edges.periods(instants)))

    worst = int(np.argmax(spreads))
    return spreads[worst], worst


# ---------------------------------------------------------------------------
# Antenna
# ---------------------------------------------------------------------------

def antenna_cycles(times, values, start, stop, floor=0.05):
    """Cycles above half of the window's own peak, and never below floor."""
    floor = _positive("floor", floor)
    times, values, inside = _window(times, values, start, stop)
    peak = np.abs(values[inside]).max()
    if peak < floor:
        return 0
    level = max(peak / 2, floor)
    return len(edges.crossings(times, values, level, "rise", start, stop))


def stray_activity(times, values, windows, floor=0.05):
    """Rising crossings of floor by |values| outside every window."""
    floor = _positive("floor", floor)
    times, values = edges._check(times, values)
    if windows is None or isinstance(windows, (str, bytes)):
        raise ValueError("windows must be a list of (start, stop) pairs")
    spans = []
    for window in windows:
        if len(window) != 2:
            raise ValueError(f"window {window!r} is not a (start, stop) pair")
        _window(times, values, *window)
        spans.append(window)

    # Taken on |values| so that a stray kick of either sign is seen. The
    # count is of crossings, about two a cycle, not of bursts.
    found = edges.crossings(times, np.abs(values), floor, "rise")
    outside = [at for at in found if not any(start <= at <= stop for start, stop in spans)]
    return len(outside)


# ---------------------------------------------------------------------------
# Shape word and verdict
# ---------------------------------------------------------------------------

def expected_counts(levels):
    """Sub-pulses that each slice must show; bit k of a level enables slice k."""
    levels = _counts("levels", levels)
    if len(levels) != SUB_PULSES:
        raise ValueError(f"a shape word has {SUB_PULSES} levels, not {len(levels)}")
    if max(levels) >= 1 << SLICES:
        raise ValueError(f"levels must fit {SLICES} bits: {levels}")
    return tuple(sum((level >> k) & 1 for level in levels) for k in range(SLICES))


def served(slice_counts, expected, antenna_count, min_cycles=6):
    """True when every slice shows its own expected count and the antenna a full burst."""
    slice_counts = _counts("slice_counts", slice_counts)
    expected = _counts("expected", expected)
    antenna_count, min_cycles = _counts("antenna_count and min_cycles", [antenna_count, min_cycles])
    if len(slice_counts) != len(expected):
        raise ValueError(f"{len(slice_counts)} slice counts against {len(expected)} expected")
    return slice_counts == expected and antenna_count >= min_cycles
