# ---------------------------------------------------------------------------
# burst.py   whole pulser, three triggers on transistors
# ---------------------------------------------------------------------------
"""Word search on a chain segment, then the whole pulser with its sequencer
netlist: three triggers at the 7.5, 6.5 and 8.0 GHz words."""

import sys

import numpy as np

from measure import bursts, edges, energy, raw, search
from . import deck, segment

MAIN = 7.5e9
OTHERS = (6.5e9, 8.0e9)
GUESSES = (450, 600)
SEARCH_RUNS = 6
FULL = [7] * 8
MIN_SWING = 0.05                                   # V; a sub-pulse rises this far, the floor the antenna count uses too

PERIOD = deck.CLK_PERIOD
RESET = 40e-9
WAKE_CYCLES = 10                                   # reset and en synchronisers, then the hold-off
PAUSE = 1.0e-6                                     # clk held low while the bias and the rails settle to their idle draw
ACCEPT_CYCLES = 15
ENERGY_PERIOD = 500e-9
ANTENNA = 50.0
BURST = 3e-9                                       # fire to the last sub-pulse, with margin
RING = 6e-9                                        # fire to the end of the antenna burst


def timeline():
    """Clock edges, trigger instants and word changes.

    The 7.5 GHz trigger comes first and keeps its whole 500 ns energy period
    free of word changes; the next two follow at the accept spacing."""
    resume = WAKE_CYCLES * PERIOD + PAUSE
    first = resume + 1.5 * PERIOD
    second = first + ENERGY_PERIOD + 1.0 * PERIOD
    third = second + ACCEPT_CYCLES * PERIOD
    triggers = (first, second, third)
    changes = (0.0, first + ENERGY_PERIOD + 1e-9, second + (ACCEPT_CYCLES - 0.5) * PERIOD)
    stop = third + 13 * PERIOD
    return resume, triggers, changes, stop


def clock(vdd, resume, stop):
    """clk through 100 ohm, stopped low from the end of the wake cycles until resume."""
    points = ["0 0"]
    cycles = [k * PERIOD for k in range(WAKE_CYCLES)]
    cycles += [resume + k * PERIOD for k in range(int((stop - resume) / PERIOD) + 1)]
    for start in cycles:
        rise = start + PERIOD / 2
        fall = start + PERIOD
        points += [f"{rise:.6g} 0", f"{rise + deck.EDGE:.6g} {vdd:.6g}",
                   f"{fall:.6g} {vdd:.6g}", f"{fall + deck.EDGE:.6g} 0"]
    return [f"Vclk clk_src 0 pwl({' '.join(points)})", "Rclk clk_src clk 100"]


def stimulus(setting, words):
    vdd = setting.vdd
    resume, triggers, changes, stop = timeline()
    lines = ["Vsup sup 0 {vdd}", "Rfeed sup vdd 10"]
    lines += clock(vdd, resume, stop)
    lines += deck.source("rst_n", "rst_n", [(0, 0), (RESET, 1)], vdd, 1000)
    lines += deck.source("en", "en", [(0, 1)], vdd, 1000)
    trig = [(0, 0)]
    for at in triggers:
        trig += [(at, 1), (at + 3 * PERIOD, 0)]
    lines += deck.source("trig", "trig", trig, vdd, 100)

    sequence = [words[MAIN], words[OTHERS[0]], words[OTHERS[1]]]
    for b in range(10):
        levels = [(at, deck.bits(word, 10)[b]) for at, word in zip(changes, sequence)]
        lines += deck.source(f"tune{b}", f"tune{b}", levels, vdd, 1000)
    lines += ["Rshape shape_high vdd 1k"]

    tune = " ".join(f"tune{b}" for b in range(10))
    shape = " ".join(["shape_high"] * 24)
    lines += [f"Xdut vdd 0 clk rst_n en trig {tune} {shape} ready rfout pulser",
              "Xpad rfout bondpad",
              "Cpad rfout 0 60f",                     # pad estimate; the kit's bondpad model is empty
              f"Rant rfout 0 {ANTENNA}"]

    # No operating point is solved: the rails start charged, the bias and its
    # start-up windows in their standby state, everything else from zero
    # under reset. The reservoirs precharge in the first IDLE.
    start = {"vdd": vdd, "sup": vdd, "xdut.vddc": vdd, "xdut.xpa.upper": vdd, "xdut.xpa.lower": 0,
             "xdut.vbn": 0, "xdut.vbp": vdd, "xdut.xbias.window": vdd, "xdut.xbias.kickwin": vdd}
    lines.append(".ic " + " ".join(f"v({node})={value:.4g}" for node, value in start.items()))
    return lines, triggers, stop


SAVES = (["v(vdd)", "v(sup)", "v(rfout)", "v(xdut.pa_out)", "v(xdut.fire)", "v(xdut.vddc)", "v(xdut.vbn)",
          "v(xdut.xchain.res0)", "v(xdut.r3)", "v(xdut.r7)"]
         + [f"v(xdut.xpa.drive{k})" for k in range(bursts.SLICES)])
RESERVOIRS = {0: "v(xdut.xchain.res0)", 7: "v(xdut.r3)", 15: "v(xdut.r7)"}


def find_words(setting):
    """Word search on the segment: 7.5 GHz first, the others from its slope.
    The segment carries the capacitor estimate of the taps, which halves the
    cost of each run; the whole pulser then reports its own carrier."""
    seen = {}

    def measure(word):
        if word not in seen:
            seen[word] = segment.measure(setting, word, f"search_{word}", taps=False)[0]
        return seen[word]

    words = {}
    for target in (MAIN,) + OTHERS:
        nearest = sorted(seen, key=lambda w: abs(seen[w] - target))[:2] if seen else list(GUESSES)
        if len(nearest) == 2 and seen:
            low, high = sorted(nearest)
            slope = (seen[high] - seen[low]) / (high - low)
            guess = int(round(low + (target - seen[low]) / slope))
            nearest = [guess, guess + (8 if target > seen[low] else -8)]
        word, carrier, _ = search.find_word(measure, target, guesses=nearest, limit=SEARCH_RUNS)
        words[target] = word
        print(f"# {target / 1e9:.1f} GHz: word {word} gives {carrier / 1e9:.4f} GHz on the segment", flush=True)
        deck.figure(f"word_{target / 1e9:.1f}".replace(".", "p"), word)
    return words


def main():
    setting = deck.Setting()
    words = find_words(setting)

    lines = [f".include {deck.STDCELLS}", ".include circuits/chain.spice", ".include circuits/pulser.spice",
             ".include build/seq/sequencer.spice"]
    stimulus_lines, triggers, stop = stimulus(setting, words)
    # reltol 1e-3 halves the cost of the whole-pulser run; every row of this
    # bench is a count, a spread or an energy, which it moves far less than
    # the carrier itself. A 10 ns step limit stopped the run at slow_hot with
    # 'timestep too small' while the bias started up, so the limit is 2 ns.
    # KLU took 29 % less CPU than the default solver on this deck, with the
    # same timesteps and energies; it stays out of the decks that solve an
    # operating point, where it reported singular matrices in gmin stepping.
    # With the extracted cores the run stopped with 'timestep too small' on
    # vdd at the first precharge at slow_cold; 1 Tohm from every node to
    # ground, 1 pA per volt, carried it through.
    vectors = deck.run(setting, "pulser", lines + stimulus_lines, SAVES, stop, tstep="1n", tmax=2e-9, uic=True,
                       options="method=gear reltol=1e-3 klu rshunt=1e12")
    time = raw.vector(vectors, "time")
    vdd = setting.vdd

    fire = raw.vector(vectors, "v(xdut.fire)")
    fire_rises = edges.crossings(time, fire, vdd / 2, "rise")
    antenna = raw.vector(vectors, "v(rfout)")
    drives = [raw.vector(vectors, f"v(xdut.xpa.drive{k})") for k in range(bursts.SLICES)]
    expected = bursts.expected_counts(FULL)

    # every trigger must own exactly one fire and be served by it
    errors = 0
    served_at = {}
    for index, trigger in enumerate(triggers):
        mine = [at for at in fire_rises if trigger < at < trigger + ACCEPT_CYCLES * PERIOD]
        if len(mine) != 1:
            print(f"# trigger {index}: {len(mine)} fire pulses", flush=True)
            errors += 1
            continue
        start = mine[0]
        found = [bursts.sub_pulse_instants(time, drive, start, start + BURST, MIN_SWING) for drive in drives]
        counts = [len(f) for f in found]
        cycles = bursts.antenna_cycles(time, antenna, start, start + RING)
        ok = bursts.served(counts, expected, cycles)
        print(f"# trigger {index}: sub-pulses {counts} per slice, {cycles} cycles at the antenna, "
              f"{'served' if ok else 'not served'}", flush=True)
        if ok:
            served_at[index] = (start, found)
        else:
            errors += 1

    # fire without a trigger, and antenna activity outside every burst window
    errors += sum(1 for at in fire_rises if not any(t < at < t + ACCEPT_CYCLES * PERIOD for t in triggers))
    windows = [(at - 0.5e-9, at + RING + 2e-9) for at in fire_rises]
    quiet = time >= triggers[0] - 50e-9
    stray = bursts.stray_activity(time[quiet], antenna[quiet], windows)
    if stray:
        print(f"# {stray} crossings of 50 mV at the antenna outside every burst", flush=True)
        errors += 1
    deck.figure("burst_errors", errors)

    # figures of the 7.5 GHz burst
    if 0 not in served_at:
        print("# the 7.5 GHz burst is not complete: no carrier, period or energy figure", flush=True)
    else:
        start, found = served_at[0]
        periods = np.concatenate([edges.periods(f) for f in found])
        deck.figure("fc_ghz", 1e-9 / periods.mean())
        spread, worst = bursts.worst_spread(found)
        deck.figure("period_var_pct", spread)
        deck.figure("period_var_slice", worst)
        skew = max(np.ptp([f[i] for f in found]) for i in range(bursts.SUB_PULSES))
        deck.figure("slice_skew_ps", 1e12 * skew)
        for k, drive in enumerate(drives):
            high = bursts.high_fractions(time, drive, start, start + BURST, MIN_SWING)
            deck.figure(f"high_min_s{k}_pct", 100 * high.min())
            deck.figure(f"high_max_s{k}_pct", 100 * high.max())
        deck.figure("pulse_energy_pj", 1e12 * energy.load_energy(time, antenna, ANTENNA, start, start + 10e-9))
        supply = (raw.vector(vectors, "v(sup)") - raw.vector(vectors, "v(vdd)")) / 10.0
        deck.figure("supply_energy_pj", 1e12 * energy.supply_energy(time, raw.vector(vectors, "v(vdd)"), supply,
                                                                    triggers[0], triggers[0] + ENERGY_PERIOD))

        # reservoirs and rails over the burst
        inside = (time >= start) & (time <= start + BURST)
        for unit, name in RESERVOIRS.items():
            res = raw.vector(vectors, name)
            before = float(np.interp(start, time, res))
            deck.figure(f"vres_u{unit}_v", before)
            deck.figure(f"sag_u{unit}_mv", 1e3 * (before - res[inside].min()))
        for rail in ("vdd", "xdut.vddc"):
            wave = raw.vector(vectors, f"v({rail})")
            name = rail.split(".")[-1]
            deck.figure(f"droop_{name}_mv", 1e3 * (float(np.interp(start, time, wave)) - wave[inside].min()))
        deck.figure("vbn_v", float(np.interp(start, time, raw.vector(vectors, "v(xdut.vbn)"))))

    for index in (1, 2):
        if index in served_at:
            found = served_at[index][1]
            carrier = 1e-9 / np.concatenate([edges.periods(f) for f in found]).mean()
            deck.figure(f"fc_{OTHERS[index - 1] / 1e9:.1f}".replace(".", "p") + "_ghz", carrier)
    deck.cpu_figure()


if __name__ == "__main__":
    try:
        main()
    except (deck.RunError, search.SearchError, raw.RawError, ValueError) as error:
        sys.exit(f"burst: {error}")
