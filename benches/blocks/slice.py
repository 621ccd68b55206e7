# ---------------------------------------------------------------------------
# slice.py   edge path block bench on the real chain
# ---------------------------------------------------------------------------
"""Chain, taps, gate buffers, window stacks and match at one word, with the
full and a shaped word: drive-node high times, period spread, floating
intervals, cycles at rfout and energy per burst."""

import os
import sys

import numpy as np

from measure import bursts, edges, energy, raw, search
from benches import deck, segment

TARGETS = {"slow_hot": 8.0e9, "fast_cold": 6.5e9, "fast_hot": 6.5e9}
GUESSES = {6.5e9: (300, 450), 7.5e9: (400, 600), 8.0e9: (500, 700)}
FULL = [7] * 8
SHAPED = [1, 3, 5, 7, 7, 5, 3, 1]
WINDOW = 3e-9
ANTENNA = 50.0
HIGH_LIMITS = (0.46, 0.54)
FLOAT_LIMIT = 15e-12
SLICES = 3
MIN_SWING = 0.05                                      # V; a sub-pulse rises this far, the floor the antenna count uses too
IDLE = 250e-9                                          # vddc behind its header settles from the .ic start
VBN, VBP_DROP = 0.74, 0.71


def shape_bits(levels):
    return [(levels[i] >> k) & 1 for i in range(8) for k in range(3)]


def gates(slice_index):
    names = [f"pon{slice_index}_{i}" for i in range(8)] + [f"poff{slice_index}_{i}" for i in range(8)]
    names += [f"non{slice_index}_{i}" for i in range(8)] + [f"noff{slice_index}_{i}" for i in range(7)]
    return names + [f"rest{slice_index}"]


ALL_GATES = [name for k in range(SLICES) for name in gates(k)]


def initial(setting):
    """Starting values for a run without an operating point: rails up, bias at
    its working point and the start-up windows closed. Reservoirs and plates
    start empty and charge in the long first IDLE."""
    vdd = setting.vdd
    values = {"vdd": vdd, "sup": vdd, "vddc": vdd, "bias_en": vdd, "vbn": VBN, "vbp": vdd - VBP_DROP,
              "xbias.window": 0, "xbias.kickwin": 0, "xpa.upper": vdd, "xpa.lower": 0}
    return ".ic " + " ".join(f"v({node})={value:.4g}" for node, value in values.items())


def body(setting, word, levels):
    lines, fire = segment.controls(setting, word, idle=IDLE)
    lines = [line for line in lines if not line.startswith("Cfeed")] + [initial(setting)]
    lines.insert(0, ".include circuits/chain.spice")

    # bias and supply branches
    lines += ["Ren vdd bias_en 1k",
              "Xbias bias_en vbn vbp vdd 0 bias",
              "Xdecap vdd vddc 0 bias_en decap",
              "Vcomb vddc vddc_comb 0",
              "Vpa vdd vdd_pa 0"]

    # shape pins, static
    lines += ["Rshape_high vdd shape_high 1k", "Rshape_low 0 shape_low 1k"]
    shape = " ".join("shape_high" if bit else "shape_low" for bit in shape_bits(levels))

    e = " ".join(f"e{i}" for i in range(17))
    r = " ".join(f"r{i}" for i in range(8))
    steps = " ".join(ALL_GATES)
    lines += [f"Xchain fire {e} {r} vdd 0 " + " ".join(deck.CONTROL) + " chain",
              f"Xcomb {e} {r} {shape} {steps} vddc_comb 0 combiner",
              f"Xpa vbn vbp pa_out vddc vdd_pa 0 {steps} pa",
              "Xmatch pa_out rfout 0 matching",
              "Xpad rfout bondpad",
              "Cpad rfout 0 60f",
              f"Rant rfout 0 {ANTENNA}"]
    return lines, fire


SAVES = (["v(vbn)", "v(vbp)", "v(r3)", "v(xchain.res2)", "v(vdd)", "v(vddc)", "v(vddc_comb)", "v(vdd_pa)", "i(vcomb)", "i(vpa)", "v(rfout)", "v(pa_out)",
          "v(e0)", "v(e15)"]
         + [f"v(xpa.drive{k})" for k in range(SLICES)] + [f"v({name})" for name in ALL_GATES])


def undriven(time, vectors, slice_index, vddc, start, stop):
    """Longest interval in which no stack or rest device of a slice conducts,
    each device taken as on when its gate is past half of vddc."""
    inside = (time >= start) & (time <= stop)
    t = time[inside]

    def on(name, pmos):
        wave = raw.vector(vectors, f"v({name})")[inside]
        return wave < vddc / 2 if pmos else wave > vddc / 2

    k = slice_index
    driven = on(f"rest{k}", False)
    for i in range(8):
        driven |= on(f"pon{k}_{i}", True) & on(f"poff{k}_{i}", True)
        turn_off = on(f"noff{k}_{i}", False) if i < 7 else np.ones_like(driven)
        driven |= on(f"non{k}_{i}", False) & turn_off
    longest, begin = 0.0, None
    for at, state in zip(t, driven):
        if not state and begin is None:
            begin = at
        elif state and begin is not None:
            longest, begin = max(longest, at - begin), None
    if begin is not None:
        longest = max(longest, t[-1] - begin)
    return longest


def one_run(setting, word, levels, name):
    lines, fire = body(setting, word, levels)
    vectors = deck.run(setting, name, lines, SAVES, fire + WINDOW + 3e-9, tmax=2e-9, uic=True)
    time = raw.vector(vectors, "time")
    vddc = float(np.interp(fire, time, raw.vector(vectors, "v(vddc)")))
    start, stop = fire, fire + WINDOW
    expected = bursts.expected_counts(levels)
    label = "full" if levels == FULL else "shaped"

    counts, instants, worst_high, longest_float = [], [], [], 0.0
    for k in range(SLICES):
        drive = raw.vector(vectors, f"v(xpa.drive{k})")
        found = bursts.sub_pulse_instants(time, drive, start, stop, min_swing=MIN_SWING)
        counts.append(len(found))
        instants.append(found)
        print(f"# {label} slice {k}: {len(found)} sub-pulses, expected {expected[k]}", flush=True)
        if len(found) >= 3:
            highs = bursts.high_fractions(time, drive, start, stop, min_swing=MIN_SWING)
            if len(highs):
                worst_high.append((highs.min(), highs.max()))
                deck.figure(f"{label}_high_min_s{k}_pct", 100 * highs.min())
                deck.figure(f"{label}_high_max_s{k}_pct", 100 * highs.max())
            deck.figure(f"{label}_period_var_s{k}_pct", edges.spread_pct(edges.periods(found)))
        longest_float = max(longest_float, undriven(time, vectors, k, vddc, start - 0.2e-9, stop))

    antenna = raw.vector(vectors, "v(rfout)")
    cycles = bursts.antenna_cycles(time, antenna, start, stop + 2e-9)
    deck.figure(f"{label}_rfout_cycles", cycles)
    deck.figure(f"{label}_float_ps", 1e12 * longest_float)
    deck.figure(f"{label}_pulse_energy_pj", 1e12 * energy.load_energy(time, antenna, ANTENNA, start, stop + 3e-9))
    comb = energy.supply_energy(time, raw.vector(vectors, "v(vddc_comb)"), raw.vector(vectors, "i(vcomb)"),
                                start - 0.2e-9, stop + 3e-9)
    pa = energy.supply_energy(time, raw.vector(vectors, "v(vdd_pa)"), raw.vector(vectors, "i(vpa)"),
                              start - 0.2e-9, stop + 3e-9)
    deck.figure(f"{label}_combiner_energy_pj", 1e12 * comb)
    deck.figure(f"{label}_pa_energy_pj", 1e12 * pa)

    problems = []
    if counts != list(expected):
        problems.append(f"{label}: sub-pulses {counts} against {list(expected)}")
    if cycles < 6:
        problems.append(f"{label}: {cycles} cycles at rfout")
    if longest_float > FLOAT_LIMIT:
        problems.append(f"{label}: a drive node floats for {1e12 * longest_float:.0f} ps")
    if levels == FULL:
        for low, high in worst_high:
            if low < HIGH_LIMITS[0] or high > HIGH_LIMITS[1]:
                problems.append(f"{label}: high time {100 * low:.1f} to {100 * high:.1f} %")
        if all(len(found) >= 3 for found in instants):
            spread, _ = bursts.worst_spread(instants)
            deck.figure("period_var_pct", spread)
        else:
            problems.append(f"{label}: too few sub-pulses in a slice for a period spread")
    return problems


def main():
    setting = deck.Setting()
    target = TARGETS.get(setting.corner, 7.5e9)
    fixed = os.environ.get("SIGNOFF_WORD")
    if fixed:
        word = int(fixed)
    else:
        def measure(word):
            return segment.measure(setting, word, f"search_{word}")[0]
        word, carrier, seen = search.find_word(measure, target, guesses=GUESSES[target], limit=7)
        print(f"# word {word} gives {carrier / 1e9:.4f} GHz on the segment", flush=True)
    deck.figure("word", word)

    problems = one_run(setting, word, FULL, "slice_full") + one_run(setting, word, SHAPED, "slice_shaped")
    deck.cpu_figure()
    if problems:
        sys.exit("slice: " + "; ".join(problems))


if __name__ == "__main__":
    try:
        main()
    except (deck.RunError, raw.RawError, search.SearchError, ValueError) as error:
        sys.exit(f"slice: {error}")
