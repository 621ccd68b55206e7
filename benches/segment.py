# ---------------------------------------------------------------------------
# segment.py   short chain segment run at one tuning word
# ---------------------------------------------------------------------------

import numpy as np

from measure import edges, raw
from . import deck

UNITS = 6
TAP_LOAD = "20f"                                     # same carrier as the level-shifter tap at typical
IDLE = 10e-9
BREAK_CYCLES, SHARE_CYCLES, ISOLATE_CYCLES = 1, 6, 1
WAIT = 12e-9                                          # word 0 at slow_cold reaches e5 about 10 ns after fire under the tap load
TSTEP = "5n"
DIRECT = "method=gear reltol=1e-5"


def controls(setting, word, control_period=deck.CLK_PERIOD, idle=IDLE):
    """Divider lines and fire with the sequencer's phase timing; returns the lines and the fire time."""
    share = idle + BREAK_CYCLES * control_period
    isolate = share + SHARE_CYCLES * control_period
    fire = isolate + ISOLATE_CYCLES * control_period
    lines = ["Vsup sup 0 {vdd}", "Rfeed sup vdd 10", "Cfeed vdd 0 250p"]

    plates = deck.bits(word, 10)
    for b, bit in enumerate(plates):
        lines += deck.source(f"pu_n{b}", f"pu_n{b}", [(0, 1 - bit), (idle, 1)], setting.vdd, 100)
        lines += deck.source(f"pd{b}", f"pd{b}", [(0, 1 - bit), (idle, 0)], setting.vdd, 100)
    lines += deck.source("rchg_n", "rchg_n", [(0, 0), (idle, 1)], setting.vdd, 100)
    lines += deck.source("share", "share", [(0, 0), (share, 1), (isolate, 0)], setting.vdd, 100)
    lines += deck.source("share_n", "share_n", [(0, 1), (share, 0), (isolate, 1)], setting.vdd, 100)
    lines += deck.source("fire", "fire", [(0, 0), (fire, 1)], setting.vdd, 100)
    return lines, fire


def drivers():
    """Divider line drivers with their wire estimates, and the launch buffer
    into din, as the chain has them."""
    lines = []
    for line in deck.CONTROL:
        lines.append(f"XD{line} {line} {line}_b vdd 0 linedrv")
        lines.append(f"CW{line} {line}_b 0 150f")
    lines += ["XLN1 lb fire 0 0 sg13_lv_nmos w=1u l=0.13u ng=1",
              "XLP1 lb fire vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1",
              "XLN2 din lb 0 0 sg13_lv_nmos w=6u l=0.13u ng=3",
              "XLP2 din lb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6"]
    return lines


def body(setting, word, control_period=deck.CLK_PERIOD, taps=True):
    """Front dummy core, UNITS cores and the end dummy unit, as in the chain."""
    lines, fire = controls(setting, word, control_period)
    lines.insert(0, ".include circuits/chain.spice")

    lines += drivers()

    bus = " ".join(f"{line}_b" for line in deck.CONTROL)
    nets = ["din", "dfo"] + [f"e{i}" for i in range(UNITS)]
    for k in range(len(nets) - 1):
        lines.append(f"XC{k} {nets[k]} {nets[k + 1]} vdd 0 {bus} res{k} core")
        lines.append(f"CW{k} {nets[k + 1]} 0 2f")

    # end dummy on the reservoir of the last even unit, core XC{UNITS - 1}
    nmos, pmos = unit_devices()
    lines += [f"XDEN deo e{UNITS - 1} 0 0 {nmos}",
              f"XDEP deo e{UNITS - 1} res{UNITS - 1} res{UNITS - 1} {pmos}",
              "CWdeo deo 0 2f"]

    # Each edge carries its level-shifter tap, each pair on the reservoir of its
    # odd unit, as in the combiner. The tune and span benches put a capacitor
    # of the same delay at typical in its place, which keeps their many runs
    # short and the core configuration free of the combiner.
    if taps:
        lines += ["Xdecap vdd vddc 0 tap_en decap", "Rtap_en vdd tap_en 1k"]
        for i in range(UNITS):
            odd_unit_reservoir = f"res{i + 2 if i % 2 == 0 else i + 1}"
            kind = "even" if i % 2 == 0 else "odd"
            lines.append(f"XT{i} e{i} {odd_unit_reservoir} line{i} vddc 0 combiner_tap_{kind}")
    else:
        lines += [f"CP{i} e{i} 0 {TAP_LOAD}" for i in range(UNITS)]
    return lines, fire


def unit_devices():
    """The unit's NMOS and PMOS model and sizes, as the core draws them."""
    found = {}
    with open("circuits/core.spice") as netlist:
        for line in netlist:
            fields = line.split("$")[0].split()
            if fields and fields[0] in ("XMN", "XMP"):
                found[fields[0]] = " ".join(fields[5:])
    if set(found) != {"XMN", "XMP"}:
        raise deck.RunError("circuits/core.spice has no unit inverter XMN and XMP")
    return found["XMN"], found["XMP"]


def saves():
    return ["v(res3)", "v(res4)"] + [f"v(e{i})" for i in range(UNITS)]


def carrier(vectors, fire):
    """Carrier from the launch-wave edges of the units: each edge against the next of its own sense."""
    time = raw.vector(vectors, "time")
    vres = float(np.interp(fire, time, raw.vector(vectors, "v(res3)")))
    level = vres / 2
    found = [edges.crossings(time, raw.vector(vectors, f"v(e{i})"), level, "fall" if i % 2 else "rise", start=fire)[:1]
             for i in range(UNITS)]
    if any(len(crossing) != 1 for crossing in found):
        raise deck.RunError(f"the launch wave did not reach every unit of the segment within {WAIT * 1e9:.0f} ns")
    crossing = np.array([c[0] for c in found])
    periods = crossing[2:] - crossing[:-2]
    return 1.0 / periods.mean(), vres


def measure(setting, word, name=None, control_period=deck.CLK_PERIOD, options=None, taps=True):
    """Carrier and V_res of U2 at fire; a word whose launch wave stalls raises."""
    lines, fire = body(setting, word, control_period, taps)
    extra = {} if options is None else {"options": options}
    vectors = deck.run(setting, name or f"segment_{word}", lines, saves(), fire + WAIT, tstep=TSTEP, **extra)
    return carrier(vectors, fire)
