# ---------------------------------------------------------------------------
# tune.py   tuning curve over the whole word
# ---------------------------------------------------------------------------
"""V_res(D) at the ends and both sides of every carry, f(V_res) from segment
runs, their composition, and direct segment runs that must agree with it."""

import sys

import numpy as np

from measure import raw, tune
from . import deck, divider, segment

WORDS = 1024
PHASE = 20e-9                                         # 50 MHz clk
CHECKED_CARRIES = (255, 511, 767)
SAMPLES = [0, 68, 136, 204, 255, 320, 384, 448, 511, 576, 640, 704, 767, 832, 928, 1023]
AGREEMENT = 2e6                                       # direct against composed step, Hz
END_MARGIN = 0.5                                      # LSB a divider V_res may pass the sampled range


def chain(setting, word, runs):
    """Carrier and V_res of one segment run at reltol 1e-5, each word run once."""
    if word not in runs:
        runs[word] = segment.measure(setting, word, f"segment_{word}", PHASE, segment.DIRECT, taps=False)
    return runs[word]


def main():
    setting = deck.Setting()

    # V_res(D), even and odd core
    words = tune.divider_words()
    even, odd = divider.sweep(setting, words)
    even_of = dict(zip(words, even))
    vres = tune.vres_of_every_word(even_of)
    lsb = (vres[-1] - vres[0]) / (WORDS - 1)
    deck.figure("vres_min_v", vres.min())
    deck.figure("vres_max_v", vres.max())
    deck.figure("lsb_mv", 1e3 * lsb)
    deck.figure("vres_odd_offset_mv", 1e3 * np.mean(odd - even))
    worst_carry = min((even_of[w + 1] - even_of[w]) / lsb for w in tune.carry_words())
    deck.figure("carry_min_lsb", worst_carry)
    for word in tune.carry_words():
        print(f"# carry {word}/{word + 1}: {1e3 * (even_of[word + 1] - even_of[word]):.4f} mV, "
              f"{(even_of[word + 1] - even_of[word]) / lsb:.3f} LSB", flush=True)

    # f(V_res) from segment runs; a stalled word fails the bench
    runs = {}
    for word in SAMPLES:
        carrier, level = chain(setting, word, runs)
        print(f"# word {word}: V_res {level:.5f} V on the segment, {even_of.get(word, vres[word]):.5f} V on the divider, "
              f"{carrier / 1e9:.5f} GHz", flush=True)
    levels = np.array([runs[w][1] for w in SAMPLES])
    carriers = np.array([runs[w][0] for w in SAMPLES])
    offset = np.mean([runs[w][1] - even_of[w] for w in SAMPLES if w in even_of])
    deck.figure("vres_segment_offset_mv", 1e3 * offset)

    low, high = levels.min(), levels.max()
    if vres.min() < low - END_MARGIN * lsb or vres.max() > high + END_MARGIN * lsb:
        raise deck.RunError(f"divider V_res {vres.min():.5f} to {vres.max():.5f} V lies outside the segment runs' "
                            f"{low:.5f} to {high:.5f} V")
    composed = tune.compose(np.clip(vres, low, high), levels, carriers)

    # figures of the composed curve
    found = tune.figures(composed)
    deck.figure("fmin_ghz", found["fmin"] / 1e9)
    deck.figure("fmax_ghz", found["fmax"] / 1e9)
    deck.figure("step_max_mhz", found["step_max"] / 1e6)
    deck.figure("step_min_mhz", found["step_min"] / 1e6)
    deck.figure("word_step_max", found["word_step_max"])
    deck.figure("word_step_min", found["word_step_min"])
    for word in tune.carry_words():
        deck.figure(f"carry_{word}_mhz", (composed[word + 1] - composed[word]) / 1e6)

    # direct checks of the composition
    worst = 0.0
    for word in sorted({found["word_step_max"], *CHECKED_CARRIES}):
        direct = chain(setting, word + 1, runs)[0] - chain(setting, word, runs)[0]
        composed_step = composed[word + 1] - composed[word]
        print(f"# step {word}/{word + 1}: direct {direct / 1e6:.3f} MHz, composed {composed_step / 1e6:.3f} MHz", flush=True)
        worst = max(worst, abs(direct - composed_step))
    deck.figure("direct_error_mhz", worst / 1e6)
    deck.cpu_figure()
    if worst > AGREEMENT:
        raise deck.RunError(f"direct runs disagree with the composed curve by {worst / 1e6:.2f} MHz")


if __name__ == "__main__":
    try:
        main()
    except (deck.RunError, raw.RawError, ValueError) as error:
        deck.cpu_figure()
        sys.exit(f"tune: {error}")
