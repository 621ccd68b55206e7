# ---------------------------------------------------------------------------
# search.py   tuning word search on a monotonic carrier curve
# ---------------------------------------------------------------------------


class SearchError(RuntimeError):
    pass


def find_word(measure, target, low=0, high=1023, guesses=(), limit=10):
    """The word whose measured carrier lies nearest target, for a carrier that
    rises with the word.

    measure(word) runs one simulation and returns the carrier; it is called at
    most `limit` times. Returns (word, carrier, {word: carrier}).
    """
    if not low < high:
        raise ValueError("the word range is empty")
    if limit < 2:
        raise ValueError("a search needs two or more runs")
    seen = {}

    def run(word):
        word = min(max(int(round(word)), low), high)
        if word not in seen:
            if len(seen) >= limit:
                raise SearchError(f"no word within {limit} runs; measured {sorted(seen.items())}")
            value = measure(word)
            if value is None or value != value:
                raise SearchError(f"word {word} gave no carrier")
            seen[word] = float(value)
        return word

    starts = [g for g in guesses if low <= g <= high][:2]
    for word in starts or (low + (high - low) // 3, low + 2 * (high - low) // 3):
        run(word)

    while True:
        below = [w for w in seen if seen[w] <= target]
        above = [w for w in seen if seen[w] > target]
        if below and above:
            lo, hi = max(below), min(above)
            if seen[lo] >= seen[hi]:
                raise SearchError(f"carrier falls between words {lo} and {hi}")
            if hi - lo == 1:
                break
            guess = lo + (target - seen[lo]) * (hi - lo) / (seen[hi] - seen[lo])
            guess = min(max(round(guess), lo + 1), hi - 1)
        else:
            pair = sorted(seen, key=lambda w: abs(seen[w] - target))[:2]
            if len(pair) < 2 or seen[pair[0]] == seen[pair[1]]:
                raise SearchError(f"carrier does not move with the word near {pair}")
            a, b = sorted(pair)
            slope = (seen[b] - seen[a]) / (b - a)
            if slope <= 0:
                raise SearchError(f"carrier falls between words {a} and {b}")
            guess = a + (target - seen[a]) / slope
            if below and max(below) == high or above and min(above) == low:
                break                                   # target beyond the word's reach
            guess = min(max(round(guess), low), high)
            if guess in seen:
                guess = high if not above else low
                if guess in seen:
                    break
        if guess in seen:
            break
        run(guess)

    best = min(seen, key=lambda w: abs(seen[w] - target))
    return best, seen[best], dict(seen)
