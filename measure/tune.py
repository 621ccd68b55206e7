# ---------------------------------------------------------------------------
# tune.py   tuning curve composed from V_res(D) and f(V_res)
# ---------------------------------------------------------------------------

import numpy as np

CARRIES = (15, 255, 511)


def carry_words(bits=10):
    """Lower word of each carry into bit 1 and up, with the top bit off, and into bit 3 and up with it on."""
    top = 1 << (bits - 1)
    below = [(1 << k) - 1 for k in range(1, bits)]
    above = [top + (1 << k) - 1 for k in range(3, bits - 1)]
    return below + above


def divider_words(bits=10):
    """Words whose V_res fixes every code: the ends, each bit alone, and both sides of every carry."""
    words = {0, (1 << bits) - 1}
    for word in carry_words(bits):
        words.update((word, word + 1))
    return sorted(words)


def vres_of_every_word(measured, bits=10):
    """V_res at every code from the measured words, by bit weights within each half of the word.

    Each half (top bit off, top bit on) takes its base and its weights from the
    words with one bit set above that base; bits not measured in the upper half
    take the lower half's weights, scaled as its lowest measured bit. What the
    weights miss is rebuilt block by block: a code p + x below 2p takes the
    miss at p and at x, corrected linearly to meet the miss at 2p - 1, so
    383 leans on the measured 127 rather than on the sum of seven single-bit
    weights and their errors. Where p or 2p - 1 was not measured, the miss
    is interpolated along the word. Every measured word is met exactly.
    """
    words = 1 << bits
    top = words >> 1
    needed = [0, top, words - 1] + [1 << j for j in range(bits - 1)]
    missing = [w for w in needed if w not in measured]
    if missing:
        raise ValueError(f"V_res is missing at words {missing}")
    if any(not np.isfinite(v) for v in measured.values()):
        raise ValueError("a measured V_res is not finite")

    lower = np.array([measured[1 << j] - measured[0] for j in range(bits - 1)])
    code = np.arange(top)
    bit = (code[:, None] >> np.arange(bits - 1)) & 1
    result = np.empty(words)
    for base in (0, top):
        alone = [j for j in range(bits - 1) if base + (1 << j) in measured]
        weight = np.array([measured[base + (1 << j)] - measured[base] for j in alone])
        scale = weight[0] / lower[alone[0]]
        weight = np.array([weight[alone.index(j)] if j in alone else scale * lower[j] for j in range(bits - 1)])
        model = measured[base] + bit @ weight
        known = sorted(w - base for w in measured if base <= w < base + top)
        residual = [measured[base + w] - model[w] for w in known]
        result[base:base + top] = model + _misses(top, dict(zip(known, residual)))
    return result


def _misses(top, known):
    """Miss of the weight model at every code below top, from the misses at the known codes."""
    words = sorted(known)
    miss = np.interp(np.arange(top), words, [known[w] for w in words])
    for code in range(2, top):
        if code in known:
            miss[code] = known[code]
            continue
        block = 1 << (code.bit_length() - 1)
        if block in known and 2 * block - 1 in known:
            low = code - block
            closing = known[2 * block - 1] - known[block] - miss[block - 1]
            miss[code] = known[block] + miss[low] + low / (block - 1) * closing
    return miss


def pchip(x, y, at):
    """Monotone cubic Hermite interpolation (Fritsch and Carlson)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    at = np.asarray(at, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 3:
        raise ValueError("need three or more points of equal length")
    if np.any(np.diff(x) <= 0):
        raise ValueError("sample positions must increase")
    if np.any(at < x[0]) or np.any(at > x[-1]):
        raise ValueError(f"asked for {at.min():g} to {at.max():g}, outside the samples {x[0]:g} to {x[-1]:g}")

    h = np.diff(x)
    delta = np.diff(y) / h
    slope = np.zeros_like(y)
    for k in range(1, len(x) - 1):
        if delta[k - 1] * delta[k] > 0:
            w1 = 2 * h[k] + h[k - 1]
            w2 = h[k] + 2 * h[k - 1]
            slope[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])
    slope[0] = _end_slope(h[0], h[1], delta[0], delta[1])
    slope[-1] = _end_slope(h[-1], h[-2], delta[-1], delta[-2])

    k = np.clip(np.searchsorted(x, at, side="right") - 1, 0, len(x) - 2)
    t = (at - x[k]) / h[k]
    h00 = (1 + 2 * t) * (1 - t) ** 2
    h10 = t * (1 - t) ** 2
    h01 = t * t * (3 - 2 * t)
    h11 = t * t * (t - 1)
    return h00 * y[k] + h10 * h[k] * slope[k] + h01 * y[k + 1] + h11 * h[k] * slope[k + 1]


def _end_slope(h0, h1, d0, d1):
    slope = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
    if np.sign(slope) != np.sign(d0):
        return 0.0
    if np.sign(d0) != np.sign(d1) and abs(slope) > abs(3 * d0):
        return 3 * d0
    return slope


def compose(vres_of_word, vres_samples, carrier_samples):
    """Carrier at every word: V_res(D) through the sampled carrier curve f(V_res)."""
    vres_of_word = np.asarray(vres_of_word, dtype=float)
    order = np.argsort(vres_samples)
    vres = np.asarray(vres_samples, dtype=float)[order]
    carrier = np.asarray(carrier_samples, dtype=float)[order]
    if len(np.unique(vres)) != len(vres):
        raise ValueError("two carrier samples share one V_res")
    return pchip(vres, carrier, vres_of_word)


def steps(carrier_of_word):
    """Carrier steps of one LSB; step k lies between words k and k + 1."""
    carrier = np.asarray(carrier_of_word, dtype=float)
    if len(carrier) < 2:
        raise ValueError("need two or more words")
    return np.diff(carrier)


def figures(carrier_of_word):
    """Range, largest and smallest step, the words that make them, and the carry steps."""
    carrier = np.asarray(carrier_of_word, dtype=float)
    step = steps(carrier)
    result = {
        "fmin": float(carrier.min()),
        "fmax": float(carrier.max()),
        "step_max": float(step.max()),
        "step_min": float(step.min()),
        "word_step_max": int(np.argmax(step)),
        "word_step_min": int(np.argmin(step)),
    }
    for word in CARRIES:
        if word + 1 < len(carrier):
            result[f"carry_{word}"] = float(step[word])
    return result
