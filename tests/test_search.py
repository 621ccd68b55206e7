# ---------------------------------------------------------------------------
# test_search.py   tuning word search
# ---------------------------------------------------------------------------

import pytest

from measure import search


def curve(word):
    return 2.2e9 + 11.5e6 * word + 2.0e3 * word * word


def nearest(target):
    return min(range(1024), key=lambda w: abs(curve(w) - target))


@pytest.mark.parametrize("target", [6.5e9, 7.5e9, 8.0e9])
def test_finds_the_nearest_word_in_few_runs(target):
    calls = []

    def measure(word):
        calls.append(word)
        return curve(word)

    word, carrier, seen = search.find_word(measure, target, limit=10)
    assert word == nearest(target)
    assert carrier == curve(word)
    assert len(calls) <= 10


def test_result_does_not_depend_on_the_order_of_guesses():
    first = search.find_word(curve, 7.5e9, guesses=(200, 800))[0]
    second = search.find_word(curve, 7.5e9, guesses=(800, 200))[0]
    assert first == second == nearest(7.5e9)


def test_target_beyond_reach_returns_the_end_word():
    word, carrier, _ = search.find_word(curve, 50e9, limit=10)
    assert word == 1023


def test_falling_curve_fails():
    with pytest.raises(search.SearchError):
        search.find_word(lambda w: 10e9 - 1e6 * w, 9.5e9, limit=10)


def test_failed_run_fails():
    with pytest.raises(search.SearchError):
        search.find_word(lambda w: None, 7.5e9)
    with pytest.raises(search.SearchError):
        search.find_word(lambda w: float("nan"), 7.5e9)


def test_run_limit_is_kept():
    with pytest.raises(search.SearchError):
        search.find_word(curve, 7.5e9, limit=2)
