# ---------------------------------------------------------------------------
# mismatch.py   unit-delay deviation in one mismatch sample
# ---------------------------------------------------------------------------

import sys

import numpy as np

from measure import edges, raw, units
from . import deck, segment

# ---------------------------------------------------------------------------
# Segment and timing
# ---------------------------------------------------------------------------

WORD           = 482              # 7.5 GHz at typical without mismatch, extracted core
UNITS          = 16               # U0 to U15; U14, U15 and the end dummy load U13
CONTROL_PERIOD = 20e-9            # 50 MHz phases
WAIT           = 1.2e-9           # fire to stop, just past the crossing of e13
TSTEP          = "5n"

# Plain Newton never converges on this deck from zero, so noopiter goes
# straight to gmin stepping. trtol = 20 saves about a quarter of the
# timepoints and moves no unit in a run without mismatch by more than 0.2 %.
OPTIONS        = "noopiter method=gear reltol=1e-4 trtol=20"

RISING_UNIT    = 6
FALLING_UNIT   = 7
INTERIOR       = range(2, 14)     # U2 to U13

VDDC_OHMS      = 100              # vddc header when on
VDDC_CAP       = "320p"
LINE_LOAD      = "70f"            # nine step buffer inputs over the three slices


def reservoir(unit):
    """Supply node of unit Uk: even units own theirs, odd ones share with their tap pair."""
    return f"r{unit // 2}" if unit % 2 else f"res{unit}"


def tap_reservoir(edge):
    return f"r{min(edge // 2, (UNITS - 1) // 2)}"


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def body(setting):
    lines, fire = segment.controls(setting, WORD, CONTROL_PERIOD)
    lines.insert(0, ".include circuits/chain.spice")

    # divider lines and launch buffer
    lines += segment.drivers()

    # front dummy and units
    bus = " ".join(f"{line}_b" for line in deck.CONTROL)
    lines += [f"XDF din dfo vdd 0 {bus} rdf core", "CWdfo dfo 0 2f"]
    previous = "dfo"
    for unit in range(UNITS):
        lines.append(f"XU{unit} {previous} e{unit} vdd 0 {bus} {reservoir(unit)} core")
        lines.append(f"CWe{unit} e{unit} 0 2f")
        previous = f"e{unit}"

    # end dummy on the reservoir of the last even unit
    nmos, pmos = segment.unit_devices()
    last_even = UNITS - 2
    lines += [f"XDEN e{UNITS} e{UNITS - 1} 0 0 {nmos}",
              f"XDEP e{UNITS} e{UNITS - 1} res{last_even} res{last_even} {pmos}",
              f"CWe{UNITS} e{UNITS} 0 2f"]

    # taps on vddc
    lines += [f"Rvddc vdd vddc {VDDC_OHMS}", f"Cvddc vddc 0 {VDDC_CAP}"]
    for edge in range(UNITS + 1):
        cell = "combiner_tap_odd" if edge % 2 else "combiner_tap_even"
        lines.append(f"XT{edge} e{edge} {tap_reservoir(edge)} l{edge} vddc 0 {cell}")
        lines.append(f"CL{edge} l{edge} 0 {LINE_LOAD}")
    return lines, fire


def saves():
    measured = range(INTERIOR[0] - 1, INTERIOR[-1] + 1)
    nodes = {f"v(e{unit})" for unit in measured} | {f"v({reservoir(unit)})" for unit in measured}
    return sorted(nodes)


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def crossing(vectors, time, fire, unit):
    """Launch-wave crossing of e_k at half the swing of its own unit."""
    swing = float(np.interp(fire, time, raw.vector(vectors, f"v({reservoir(unit)})")))
    sense = "fall" if unit % 2 else "rise"
    found = edges.crossings(time, raw.vector(vectors, f"v(e{unit})"), swing / 2, sense, start=fire)
    if len(found) == 0:
        raise deck.RunError(f"e{unit} did not {sense} within {WAIT * 1e9:.1f} ns of fire")
    return found[0]


def delays(vectors, fire):
    time = raw.vector(vectors, "time")
    first = INTERIOR[0] - 1
    at = {unit: crossing(vectors, time, fire, unit) for unit in range(first, INTERIOR[-1] + 1)}
    return {unit: at[unit] - at[unit - 1] for unit in INTERIOR}


def main():
    setting = deck.Setting()
    lines, fire = body(setting)
    vectors = deck.run(setting, f"segment_{WORD}", lines, saves(), fire + WAIT, tstep=TSTEP, options=OPTIONS)
    delay_of = delays(vectors, fire)

    rising = [unit for unit in INTERIOR if unit % 2 == 0 and unit != RISING_UNIT]
    falling = [unit for unit in INTERIOR if unit % 2 == 1 and unit != FALLING_UNIT]
    rise = np.mean([delay_of[unit] for unit in INTERIOR if unit % 2 == 0])
    fall = np.mean([delay_of[unit] for unit in INTERIOR if unit % 2 == 1])

    print("# unit delays (ps): " + " ".join(f"U{u} {delay_of[u] * 1e12:.3f}" for u in INTERIOR), flush=True)
    deck.figure("word", WORD)
    deck.figure("fc_ghz", 1e-9 / (rise + fall))
    deck.figure("unit_dev_pct", units.deviation_pct(delay_of, RISING_UNIT, rising))
    deck.figure("unit_dev_u7_pct", units.deviation_pct(delay_of, FALLING_UNIT, falling))
    deck.cpu_figure()


if __name__ == "__main__":
    try:
        main()
    except (deck.RunError, raw.RawError, ValueError) as error:
        sys.exit(f"mismatch: {error}")
