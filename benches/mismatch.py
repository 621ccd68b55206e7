# ---------------------------------------------------------------------------
# mismatch.py   unit-delay deviation in one mismatch sample
# ---------------------------------------------------------------------------
"""Whole chain with its combiner, word trimmed to 7.5 GHz, then the delay of
U6 (rising) and U7 (falling) against the other units that switch their way."""

import sys

import numpy as np

from measure import edges, raw, units
from . import deck, segment

TARGET = 7.5e9
START_WORD = 488
NOMINAL_SLOPE = 12e6                                  # Hz per LSB near 7.5 GHz at typical
UNITS = 16


def reservoir(unit):
    return f"v(r{unit // 2})" if unit % 2 else f"v(xchain.res{unit})"


def body(setting, word):
    lines, fire = segment.controls(setting, word)
    lines.insert(0, ".include circuits/chain.spice")
    e = " ".join(f"e{i}" for i in range(UNITS))
    r = " ".join(f"r{i}" for i in range(8))
    lines.append(f"Xchain fire {e} {r} vdd 0 " + " ".join(deck.CONTROL) + " chain")
    lines += ["Rcomb vdd vddc 20", "Ccomb vddc 0 300p", "Rshape vdd shape_high 1k"]
    shape = " ".join(["shape_high"] * 24)
    lines.append(f"Xcomb {e} {r} {shape} s0 s1 s2 vddc 0 combiner")
    for k in range(3):
        lines += [f"XLN{k} sl{k} s{k} 0 0 sg13_lv_nmos w=1u l=0.13u ng=1",
                  f"XLP{k} sl{k} s{k} vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1"]
    return lines, fire


SAVES = [f"v(e{i})" for i in range(UNITS)] + [reservoir(i) for i in range(UNITS)] + ["v(fire)"]


def delays(setting, word, name):
    lines, fire = body(setting, word)
    vectors = deck.run(setting, name, lines, SAVES, fire + 3e-9)
    time = raw.vector(vectors, "time")
    crossings = []
    for unit in range(UNITS):
        level = 0.5 * float(np.interp(fire, time, raw.vector(vectors, reservoir(unit))))
        edge = "rise" if unit % 2 == 0 else "fall"
        found = edges.crossings(time, raw.vector(vectors, f"v(e{unit})"), level, edge, start=fire)
        if len(found) == 0:
            raise deck.RunError(f"unit {unit} did not switch in {name}")
        crossings.append(found[0])
    unit_delay = np.diff(crossings)                    # delay of U1 .. U15
    rise = unit_delay[1::2]                            # U2, U4, .. U14
    fall = unit_delay[0::2]                            # U1, U3, .. U15
    return 1.0 / (rise.mean() + fall.mean()), dict(zip(range(1, UNITS), unit_delay))


def main():
    setting = deck.Setting()
    carrier, delay_of = delays(setting, START_WORD, f"chain_{START_WORD}")
    word = int(np.clip(START_WORD + round((TARGET - carrier) / NOMINAL_SLOPE), 0, 1023))
    if word != START_WORD:
        carrier, delay_of = delays(setting, word, f"chain_{word}")
    print(f"# trimmed word {word}: {carrier / 1e9:.4f} GHz", flush=True)

    rising = units.deviation_pct(delay_of, 6)
    falling = units.deviation_pct(delay_of, 7)
    deck.figure("fc_ghz", carrier / 1e9)
    deck.figure("word", word)
    deck.figure("unit_dev_u6_pct", rising)
    deck.figure("unit_dev_u7_pct", falling)
    # the row takes whichever of the two deviates more in this sample
    deck.figure("unit_dev_pct", units.larger(rising, falling))


if __name__ == "__main__":
    try:
        main()
    except (deck.RunError, raw.RawError, ValueError) as error:
        sys.exit(f"mismatch: {error}")
