# ---------------------------------------------------------------------------
# span.py   carrier of a core segment at both ends of the word
# ---------------------------------------------------------------------------

import sys

from measure import raw
from . import deck, segment

PHASE = 20e-9                                         # 50 MHz clk


def main():
    setting = deck.Setting()
    for word, name in ((0, "fmin_ghz"), (1023, "fmax_ghz")):
        carrier, vres = segment.measure(setting, word, f"span_{word}", PHASE, segment.DIRECT, taps=False)
        print(f"# word {word}: V_res {vres:.5f} V", flush=True)
        deck.figure(name, carrier / 1e9)
    deck.cpu_figure()


if __name__ == "__main__":
    try:
        main()
    except (deck.RunError, raw.RawError, ValueError) as error:
        sys.exit(f"span: {error}")
