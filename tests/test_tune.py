# ---------------------------------------------------------------------------
# test_tune.py   tuning curve composition and its figures
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from measure import tune


def test_pchip_is_exact_on_a_line_and_close_on_a_curve():
    x = np.linspace(0.6, 1.2, 17)
    assert np.allclose(tune.pchip(x, 3 * x + 1, [0.61, 0.95]), [2.83, 3.85])
    fine = np.linspace(0.6, 1.2, 500)
    assert np.max(np.abs(tune.pchip(x, x ** 3, fine) - fine ** 3)) < 1e-3


def test_pchip_outside_the_samples_fails():
    with pytest.raises(ValueError):
        tune.pchip([0, 1, 2], [0, 1, 2], [3])
    with pytest.raises(ValueError):
        tune.pchip([0, 2, 1], [0, 1, 2], [1])


def test_composition_of_linear_parts_gives_the_known_step():
    words = np.arange(1024)
    vres = 0.6 + words * 0.5e-3                       # 0.5 mV per LSB
    vsamples = np.linspace(0.6, 0.6 + 1023 * 0.5e-3, 16)
    carrier = tune.compose(vres, vsamples, 25e9 * vsamples - 9e9)
    figures = tune.figures(carrier)
    assert figures["step_max"] == pytest.approx(12.5e6, rel=1e-6)
    assert figures["step_min"] == pytest.approx(12.5e6, rel=1e-6)
    assert figures["fmin"] == pytest.approx(6.0e9)


def test_backward_carry_is_found_and_named():
    carrier = np.arange(1024) * 10e6
    carrier[512:] -= 25e6                               # carry 511/512 steps back by 15 MHz
    carrier[16:] += 8e6                                  # carry 15/16 steps 18 MHz
    figures = tune.figures(carrier)
    assert figures["step_min"] == pytest.approx(-15e6)
    assert figures["word_step_min"] == 511
    assert figures["carry_511"] == pytest.approx(-15e6)
    assert figures["step_max"] == pytest.approx(18e6)
    assert figures["word_step_max"] == 15


def test_largest_step_is_found_in_either_order():
    rising = np.cumsum([0.0] + [10e6] * 100 + [20e6] + [10e6] * 100)
    falling_first = np.cumsum([0.0] + [20e6] + [10e6] * 200)
    assert tune.figures(rising)["step_max"] == pytest.approx(20e6)
    assert tune.figures(falling_first)["step_max"] == pytest.approx(20e6)


def test_duplicate_samples_fail():
    with pytest.raises(ValueError):
        tune.compose([0.7], [0.6, 0.7, 0.7], [1, 2, 3])


def _weighted(offset, lower, upper):
    """V_res of a divider whose bit weights differ between the two halves of the word."""
    words = np.arange(1024)
    bits = (words[:, None] >> np.arange(9)) & 1
    return np.where(words < 512, offset + bits @ lower, offset + 0.3 + bits @ upper)


def test_carry_words_cover_both_halves():
    words = tune.carry_words()
    assert words[:3] == [1, 3, 7] and 511 in words and 767 in words
    assert 255 + 512 in words and 511 + 512 not in words
    assert all(w + 1 in tune.divider_words() for w in words)


def test_every_word_is_rebuilt_from_the_measured_words():
    lsb = 0.74e-3
    lower = lsb * 2.0 ** np.arange(9)
    lower[8] -= 0.6 * lsb                               # carry 255/256 steps 0.4 LSB
    upper = 1.02 * lower
    truth = _weighted(0.55, lower, upper)
    measured = {w: truth[w] for w in tune.divider_words()}
    rebuilt = tune.vres_of_every_word(measured)
    assert np.allclose(rebuilt[:512], truth[:512], atol=1e-12)
    assert np.max(np.abs(np.diff(rebuilt[512:]) - np.diff(truth[512:]))) < 0.05 * lsb
    assert rebuilt[256] - rebuilt[255] == pytest.approx(0.4 * lsb)
    assert rebuilt[1] - rebuilt[0] == pytest.approx(lsb)


def test_carry_inside_a_block_leans_on_the_measured_lower_word():
    lsb = 0.7e-3
    truth = _weighted(0.6, lsb * 2.0 ** np.arange(9), lsb * 2.0 ** np.arange(9))
    measured = {w: truth[w] for w in tune.divider_words()}
    for j in range(7):
        measured[1 << j] += 0.15 * lsb                  # single-bit errors add up to 1.05 LSB in 127
    rebuilt = tune.vres_of_every_word(measured)
    assert rebuilt[384] - rebuilt[383] == pytest.approx(truth[384] - truth[383], abs=0.05 * lsb)
    assert rebuilt[383] == pytest.approx(truth[383], abs=0.05 * lsb)
    assert rebuilt[127] == pytest.approx(truth[127])


def test_a_measured_word_is_met_exactly():
    truth = _weighted(0.6, 0.7e-3 * 2.0 ** np.arange(9), 0.7e-3 * 2.0 ** np.arange(9))
    measured = {w: truth[w] for w in tune.divider_words()}
    measured[767] -= 0.5e-3
    rebuilt = tune.vres_of_every_word(measured)
    assert rebuilt[767] == pytest.approx(truth[767] - 0.5e-3)
    assert rebuilt[768] == pytest.approx(truth[768])


def test_missing_or_garbled_divider_words_fail():
    truth = _weighted(0.6, 0.7e-3 * 2.0 ** np.arange(9), 0.7e-3 * 2.0 ** np.arange(9))
    measured = {w: truth[w] for w in tune.divider_words()}
    del measured[64]
    with pytest.raises(ValueError):
        tune.vres_of_every_word(measured)
    measured = {w: truth[w] for w in tune.divider_words()}
    measured[32] = float("nan")
    with pytest.raises(ValueError):
        tune.vres_of_every_word(measured)
