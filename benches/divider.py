# ---------------------------------------------------------------------------
# divider.py   V_res of an even and an odd core at chosen words
# ---------------------------------------------------------------------------

import numpy as np

from measure import raw
from . import deck

# phase lengths of the fastest clk, 50 MHz
PHASE = 20e-9
IDLE, BREAK, SHARE, ISOLATE = 3 * PHASE, PHASE, 6 * PHASE, PHASE
CYCLE = IDLE + BREAK + SHARE + ISOLATE
LINE_LOAD = "150f"


def body(setting, words):
    """An even and an odd core on driven lines, each the other's neighbour.

    The two cores form a latch: the odd core's high output holds the even
    core's input, and the even core's low output the odd core's, which are
    the rest states that both take in the chain.
    """
    plates = {f"pu_n{b}": [] for b in range(10)}
    plates.update({f"pd{b}": [] for b in range(10)})
    rchg, share = [], []
    for index, word in enumerate(words):
        start = index * CYCLE
        for b, bit in enumerate(deck.bits(word, 10)):
            plates[f"pu_n{b}"] += [(start, 1 - bit), (start + IDLE, 1)]
            plates[f"pd{b}"] += [(start, 1 - bit), (start + IDLE, 0)]
        rchg += [(start, 0), (start + IDLE, 1)]
        share += [(start + IDLE + BREAK, 1), (start + IDLE + BREAK + SHARE, 0)]

    lines = ["Vsup sup 0 {vdd}", "Rfeed sup vdd 10", "Cfeed vdd 0 250p", ".include circuits/chain.spice"]
    for name, levels in plates.items():
        lines += deck.source(name, name, levels, setting.vdd, 100)
    lines += deck.source("rchg_n", "rchg_n", rchg, setting.vdd, 100)
    lines += deck.source("share", "share", [(0, 0)] + share, setting.vdd, 100)
    lines += deck.source("share_n", "share_n", [(0, 1)] + [(at, 1 - v) for at, v in share], setting.vdd, 100)

    # the chain's own line drivers and wire estimates
    for line in deck.CONTROL:
        lines.append(f"XD{line} {line} {line}_b vdd 0 linedrv")
        lines.append(f"CW{line} {line}_b 0 {LINE_LOAD}")

    bus = " ".join(f"{line}_b" for line in deck.CONTROL)
    lines += ["XE odd even vdd 0 " + bus + " res_even core",
              "XO even odd vdd 0 " + bus + " res_odd core",
              f".nodeset v(even)=0 v(odd)={setting.vdd}"]
    lines += [f"C{net} {net} 0 5f" for net in ("even", "odd")]
    return lines


def sweep(setting, words, name="divider", options=None):
    """V_res of the even and the odd core at the end of ISOLATE, for each word in order."""
    extra = {} if options is None else {"options": options}
    vectors = deck.run(setting, name, body(setting, words), ["v(res_even)", "v(res_odd)"],
                       len(words) * CYCLE, tstep="5n", **extra)
    time = raw.vector(vectors, "time")
    at = np.arange(len(words)) * CYCLE + CYCLE - 1e-9
    return (np.interp(at, time, raw.vector(vectors, "v(res_even)")),
            np.interp(at, time, raw.vector(vectors, "v(res_odd)")))
