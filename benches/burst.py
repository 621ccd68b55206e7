# ---------------------------------------------------------------------------
# burst.py   whole pulser, three triggers and one shaped burst
# ---------------------------------------------------------------------------
"""Word search on a chain segment, then the whole pulser on transistors."""

import sys

import numpy as np

from measure import edges, energy, pulses, raw, search
from . import deck, segment

TARGETS = (6.5e9, 7.5e9, 8.0e9)
GUESSES = {6.5e9: (300, 450), 7.5e9: (400, 600), 8.0e9: (500, 700)}
SEARCH_RUNS = 7

FULL = [7] * 8
SHAPED = [1, 3, 5, 7, 7, 5, 3, 1]

RESET = 100e-9
TRIGGERS = (300e-9, 700e-9, 1350e-9, 1750e-9)
# new word and shape in IDLE; none inside the 500 ns energy period after the
# second trigger, so that period holds one burst and its own refresh
CHANGES = (0.0, 600e-9, 1210e-9, 1650e-9)
STOP = 2100e-9
ENERGY_PERIOD = 500e-9
WINDOW = 400e-9                                       # trigger to end of its burst
SUB_PULSES = 8
ANTENNA = 50.0


def shape_bits(levels):
    return [(levels[i] >> k) & 1 for i in range(8) for k in range(3)]


def stimulus(setting, words):
    """Pins of the pulser: clk, reset, en, trig, tune and shape, each through its source impedance."""
    vdd = setting.vdd
    lines = ["Vsup sup 0 {vdd}", "Rfeed sup vdd 10"]

    lines += [f"Vclk clk_src 0 pulse(0 {vdd} {deck.CLK_PERIOD / 2:.6g} {deck.EDGE} {deck.EDGE} "
              f"{deck.CLK_PERIOD / 2 - deck.EDGE:.6g} {deck.CLK_PERIOD:.6g})", "Rclk clk_src clk 100"]
    lines += deck.source("rst_n", "rst_n", [(0, 0), (RESET, 1)], vdd, 1000)
    lines += deck.source("en", "en", [(0, 1)], vdd, 1000)
    trig = [(0, 0)]
    for at in TRIGGERS:
        trig += [(at, 1), (at + 3 * deck.CLK_PERIOD, 0)]
    lines += deck.source("trig", "trig", trig, vdd, 100)

    sequence = [(words[6.5e9], FULL), (words[7.5e9], FULL), (words[8.0e9], FULL), (words[7.5e9], SHAPED)]
    for b in range(10):
        levels = [(at, deck.bits(word, 10)[b]) for at, (word, _) in zip(CHANGES, sequence)]
        lines += deck.source(f"tune{b}", f"tune{b}", levels, vdd, 1000)
    for k in range(24):
        levels = [(at, shape_bits(shape)[k]) for at, (_, shape) in zip(CHANGES, sequence)]
        lines += deck.source(f"shape{k}", f"shape{k}", levels, vdd, 1000)

    tune = " ".join(f"tune{b}" for b in range(10))
    shape = " ".join(f"shape{k}" for k in range(24))
    lines += [f"Xdut vdd 0 clk rst_n en trig {tune} {shape} ready rfout pulser",
              "Xpad rfout bondpad",
              "Cpad rfout 0 60f",                     # pad estimate; the kit's bondpad model is empty
              f"Rant rfout 0 {ANTENNA}"]
    return lines


SAVES = ["v(vdd)", "v(sup)", "v(rfout)", "v(xdut.pa_out)", "v(xdut.fire)", "v(xdut.vddc)",
         "v(xdut.s0)", "v(xdut.s1)", "v(xdut.s2)", "v(trig)",
         "v(xdut.xchain.res0)", "v(xdut.r3)", "v(xdut.r7)"]
RESERVOIRS = {0: "v(xdut.xchain.res0)", 7: "v(xdut.r3)", 15: "v(xdut.r7)"}


def burst_instants(time, wave, fire_rises):
    """Rising mid-level crossings of each burst, the level taken from that burst's own swing."""
    found = []
    for start in fire_rises:
        inside = (time >= start) & (time <= start + 5e-9)
        if not inside.any():
            raise deck.RunError(f"no samples after fire at {start:g} s")
        low, high = wave[inside].min(), wave[inside].max()
        level = 0.5 * (low + high)
        found.append(edges.crossings(time, wave, level, "rise", start, start + 5e-9))
    return found


def main():
    setting = deck.Setting()

    # word search, one segment run per step
    words = {}
    for target in TARGETS:
        def measure(word, target=target):
            return segment.measure(setting, word, f"search_{target / 1e9:.1f}_{word}")[0]
        word, carrier, seen = search.find_word(measure, target, guesses=GUESSES[target], limit=SEARCH_RUNS)
        words[target] = word
        print(f"# {target / 1e9:.1f} GHz: word {word} gives {carrier / 1e9:.4f} GHz on the segment, "
              f"after {len(seen)} runs", flush=True)
        deck.figure(f"word_{target / 1e9:.1f}".replace(".", "p"), word)

    # whole pulser
    lines = [f".include {deck.STDCELLS}", ".include circuits/chain.spice", ".include circuits/pulser.spice",
             ".include build/seq/sequencer.spice"]
    lines += stimulus(setting, words)
    vectors = deck.run(setting, "pulser", lines, SAVES, STOP)
    time = raw.vector(vectors, "time")

    fire = raw.vector(vectors, "v(xdut.fire)")
    fire_rises = edges.crossings(time, fire, setting.vdd / 2, "rise")
    pa_out = raw.vector(vectors, "v(xdut.pa_out)")
    antenna = raw.vector(vectors, "v(rfout)")

    # bursts at the antenna: cycles above a third of the largest swing, grouped by gaps
    peak = np.max(np.abs(antenna))
    if peak <= 0:
        raise deck.RunError("nothing reached the antenna")
    cycles = edges.crossings(time, antenna, peak / 3, "rise")
    bursts = [list(group) for group in pulses.group(cycles, 1e-9)]
    print(f"# antenna bursts: {[len(b) for b in bursts]} cycles above {peak / 3:.3f} V", flush=True)
    pa_bursts = [list(found) for found in burst_instants(time, pa_out, fire_rises)]
    print(f"# pa_out sub-pulses after each fire: {[len(b) for b in pa_bursts]}", flush=True)
    pa_errors = pulses.burst_errors(TRIGGERS, pa_bursts, SUB_PULSES, WINDOW)
    antenna_errors = pulses.burst_errors(TRIGGERS, bursts, SUB_PULSES, WINDOW)
    deck.figure("burst_errors", max(pa_errors, antenna_errors))

    # carrier of each complete burst at the PA output
    for target, found in zip(TARGETS + (7.5e9,), pa_bursts):
        if len(found) == SUB_PULSES:
            name = f"fc_{target / 1e9:.1f}".replace(".", "p") + "_ghz"
            deck.figure(name, 1e-9 / edges.periods(found).mean())
    start = fire_rises[1]
    deck.figure("pulse_energy_pj", 1e12 * energy.load_energy(time, antenna, ANTENNA, start, start + 10e-9))
    supply = (raw.vector(vectors, "v(sup)") - raw.vector(vectors, "v(vdd)")) / 10.0
    trigger = TRIGGERS[1]
    deck.figure("supply_energy_pj", 1e12 * energy.supply_energy(time, raw.vector(vectors, "v(vdd)"), supply,
                                                                trigger, trigger + ENERGY_PERIOD))
    if len(fire_rises) > 3:
        later = fire_rises[3]
        deck.figure("pulse_energy_shaped_pj", 1e12 * energy.load_energy(time, antenna, ANTENNA, later, later + 10e-9))

    # The period figures need all eight sub-pulses; a circuit that loses or
    # merges them leaves those rows unmeasured, and says so here.
    if len(pa_bursts) < 4 or len(pa_bursts[1]) != SUB_PULSES or len(pa_bursts[3]) != SUB_PULSES:
        print("# the 7.5 GHz bursts are not complete at pa_out: no carrier or period figure", flush=True)
    else:
        main_burst = pa_bursts[1]
        deck.figure("fc_ghz", 1e-9 / edges.periods(main_burst).mean())
        full = edges.spread_pct(edges.periods(main_burst))
        shaped = edges.spread_pct(edges.periods(pa_bursts[3]))
        deck.figure("period_var_full_pct", full)
        deck.figure("period_var_shaped_pct", shaped)
        # the product sends shaped bursts too, so the row takes the larger spread
        deck.figure("period_var_pct", max(full, shaped))
        for k in range(3):
            slice_burst = burst_instants(time, raw.vector(vectors, f"v(xdut.s{k})"), fire_rises[1:2])[0]
            if len(slice_burst) == SUB_PULSES:
                deck.figure(f"period_var_s{k}_pct", edges.spread_pct(edges.periods(slice_burst)))

    # reservoirs over the main burst
    for unit in RESERVOIRS:
        res = raw.vector(vectors, RESERVOIRS[unit])
        before = float(np.interp(start, time, res))
        inside = (time >= start) & (time <= start + 3e-9)
        deck.figure(f"vres_u{unit}_v", before)
        deck.figure(f"sag_u{unit}_mv", 1e3 * (before - res[inside].min()))
    vdd = raw.vector(vectors, "v(vdd)")
    inside = (time >= start) & (time <= start + 10e-9)
    deck.figure("droop_vdd_mv", 1e3 * (float(np.interp(start, time, vdd)) - vdd[inside].min()))
    vddc = raw.vector(vectors, "v(xdut.vddc)")
    deck.figure("droop_vddc_mv", 1e3 * (float(np.interp(start, time, vddc)) - vddc[inside].min()))


if __name__ == "__main__":
    try:
        main()
    except (deck.RunError, search.SearchError, raw.RawError, ValueError) as error:
        sys.exit(f"burst: {error}")
