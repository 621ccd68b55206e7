# ---------------------------------------------------------------------------
# tune.py   tuning curve over the whole word
# ---------------------------------------------------------------------------
"""V_res(D) at every word, f(V_res) on the chain segment, their composition,
and direct segment runs that must agree with it."""

import sys

import numpy as np

from measure import raw, tune
from . import deck, divider, segment

WORDS = 1024
SAMPLES = list(range(0, WORDS, 32)) + [WORDS - 1]
AGREEMENT = 2e6                                       # direct against composed step, Hz
PERIOD_50MHZ = 20e-9


def direct_step(setting, word):
    low = segment.measure(setting, word, f"direct_{word}", PERIOD_50MHZ)[0]
    high = segment.measure(setting, word + 1, f"direct_{word + 1}", PERIOD_50MHZ)[0]
    return high - low


def main():
    setting = deck.Setting()

    even, odd = divider.sweep(setting, list(range(WORDS)))
    if np.any(np.diff(even) <= -1e-3):
        print("# V_res falls by more than 1 mV between neighbouring words", flush=True)
    deck.figure("vres_min_v", even.min())
    deck.figure("vres_max_v", even.max())
    deck.figure("vres_odd_offset_mv", 1e3 * np.mean(odd - even))

    carriers, levels, stalled = [], [], []
    for word in SAMPLES:
        try:
            carrier, vres = segment.measure(setting, word, f"sample_{word}", PERIOD_50MHZ)
        except deck.RunError as error:
            if "did not reach" not in str(error):
                raise
            stalled.append(word)
            continue
        carriers.append(carrier)
        levels.append(np.interp(word, range(WORDS), even))
        print(f"# word {word}: V_res {levels[-1]:.4f} V, {carrier / 1e9:.4f} GHz", flush=True)
    deck.figure("stalled_words", len(stalled))
    if len(carriers) < 3:
        raise deck.RunError(f"the segment ran at only {len(carriers)} sample words")

    first = min(w for w in SAMPLES if w not in stalled)
    span = np.arange(first, WORDS)
    composed = tune.compose(even[span], levels, carriers)
    found = tune.figures(composed)
    deck.figure("fmin_ghz", found["fmin"] / 1e9)
    deck.figure("fmax_ghz", found["fmax"] / 1e9)
    deck.figure("step_max_mhz", found["step_max"] / 1e6)
    deck.figure("step_min_mhz", found["step_min"] / 1e6)
    deck.figure("word_step_max", first + found["word_step_max"])
    for word in tune.CARRIES:
        if word >= first:
            deck.figure(f"carry_{word}_mhz", (composed[word + 1 - first] - composed[word - first]) / 1e6)

    # direct checks of the composition
    worst = 0.0
    for word in sorted({first + found["word_step_max"], *[w for w in tune.CARRIES if w >= first]}):
        direct = direct_step(setting, word)
        composed_step = composed[word + 1 - first] - composed[word - first]
        print(f"# step {word}/{word + 1}: direct {direct / 1e6:.2f} MHz, composed {composed_step / 1e6:.2f} MHz", flush=True)
        worst = max(worst, abs(direct - composed_step))
    deck.figure("direct_error_mhz", worst / 1e6)
    if worst > AGREEMENT:
        raise deck.RunError(f"direct runs disagree with the composed curve by {worst / 1e6:.2f} MHz")


if __name__ == "__main__":
    try:
        main()
    except (deck.RunError, raw.RawError, ValueError) as error:
        sys.exit(f"tune: {error}")
