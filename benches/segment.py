# ---------------------------------------------------------------------------
# segment.py   short chain segment run at one tuning word
# ---------------------------------------------------------------------------

import numpy as np

from measure import edges, raw
from . import deck

UNITS = 6
PAIR_LOAD = "5f"
BREAK = 10e-9


def controls(setting, word, control_period=deck.CLK_PERIOD):
    """Divider lines and fire with the sequencer's phase timing; returns the lines and the fire time."""
    share = BREAK + control_period
    isolate = share + 2 * control_period
    fire = isolate + control_period
    lines = ["Vsup sup 0 {vdd}", "Rfeed sup vdd 10", "Cfeed vdd 0 250p"]

    plates = deck.bits(word, 10)
    for b, bit in enumerate(plates):
        lines += deck.source(f"pu_n{b}", f"pu_n{b}", [(0, 1 - bit), (BREAK, 1)], setting.vdd, 100)
        lines += deck.source(f"pd{b}", f"pd{b}", [(0, 1 - bit), (BREAK, 0)], setting.vdd, 100)
    lines += deck.source("rchg_n", "rchg_n", [(0, 0), (BREAK, 1)], setting.vdd, 100)
    lines += deck.source("share", "share", [(0, 0), (share, 1), (isolate, 0)], setting.vdd, 100)
    lines += deck.source("share_n", "share_n", [(0, 1), (share, 0), (isolate, 1)], setting.vdd, 100)
    lines += deck.source("fire", "fire", [(0, 0), (fire, 1)], setting.vdd, 100)
    return lines, fire


def body(setting, word, control_period=deck.CLK_PERIOD):
    """Front dummy, UNITS units and end dummy, with the sequencer's phase timing."""
    lines, fire = controls(setting, word, control_period)
    lines.insert(0, ".include circuits/chain.spice")

    for line in deck.CONTROL:
        lines.append(f"XD{line} {line} {line}_b vdd 0 linedrv")
        lines.append(f"CW{line} {line}_b 0 50f")
    lines += ["XLN1 lb fire 0 0 sg13_lv_nmos w=1u l=0.13u ng=1",
              "XLP1 lb fire vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1",
              "XLN2 din lb 0 0 sg13_lv_nmos w=6u l=0.13u ng=3",
              "XLP2 din lb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6"]
    bus = " ".join(f"{line}_b" for line in deck.CONTROL)
    nets = ["din", "dfo"] + [f"e{i}" for i in range(UNITS)] + ["deo"]
    for k in range(len(nets) - 1):
        lines.append(f"XC{k} {nets[k]} {nets[k + 1]} vdd 0 {bus} res{k} core")
        lines.append(f"CW{k} {nets[k + 1]} 0 2f")
    # stand-in for the pair cell gate on every active edge
    lines += [f"CP{i} e{i} 0 {PAIR_LOAD}" for i in range(UNITS)]
    return lines, fire


SAVES = ["v(vdd)", "v(res3)", "v(res4)"] + [f"v(e{i})" for i in range(UNITS)]


def carrier(vectors, fire):
    """Carrier from the launch-wave edges of the middle units: two periods each way."""
    time = raw.vector(vectors, "time")
    vres = float(np.interp(fire, time, raw.vector(vectors, "v(res3)")))
    level = vres / 2
    rising = [edges.crossings(time, raw.vector(vectors, f"v(e{i})"), level, "rise", start=fire)[:1] for i in (0, 2, 4)]
    falling = [edges.crossings(time, raw.vector(vectors, f"v(e{i})"), level, "fall", start=fire)[:1] for i in (1, 3, 5)]
    if any(len(found) != 1 for found in rising + falling):
        raise deck.RunError("the launch wave did not reach every unit of the segment")
    periods = np.concatenate([edges.periods([r[0] for r in rising]), edges.periods([f[0] for f in falling])])
    return 1.0 / periods.mean(), vres


def measure(setting, word, name=None, control_period=deck.CLK_PERIOD):
    lines, fire = body(setting, word, control_period)
    vectors = deck.run(setting, name or f"segment_{word}", lines, SAVES, fire + 3e-9)
    return carrier(vectors, fire)
