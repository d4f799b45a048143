"""Specification case 3: IM3 of a synthetic two-tone with a known cubic coefficient.

y = a1 x + a3 x^3 with x = A (cos w1 t + cos w2 t): the tones come out at a1 A + (9/4) a3 A^3 and the
IM3 products at (3/4) |a3| A^3, so the input intercept amplitude is A_IIP3 = sqrt(4 a1 / (3 |a3|)).
A single tone compresses 1 dB at A^2 = (4/3) (1 - 10^(-1/20)) a1 / |a3|."""
import numpy as np
import pytest

from kolvar.measure import iip3_dbm, load_dbm, p1db_dbm, tones, two_tone
from kolvar.ngspice import OutputError

A1, A3 = 4.0, -0.8
F1, F2 = 2.00e9, 2.02e9
BEAT = 1 / (F2 - F1)                       # 50 ns
STEP = 5e-12


def cubic(x):
    return A1 * x + A3 * x ** 3


def test_iip3_of_a_known_cubic():
    a = 0.01 * np.sqrt(4 * A1 / (3 * abs(A3)))
    t = 3e-9 + STEP * np.arange(int(2 * BEAT / STEP) + 1)          # starts off the window grid
    y = cubic(a * (np.cos(2 * np.pi * F1 * t) + np.cos(2 * np.pi * F2 * t)))
    fund, im3 = two_tone(t, y, F1, F2, t_start=10e-9)
    assert np.isclose(im3, 0.75 * abs(A3) * a ** 3, rtol=1e-3)
    assert np.isclose(fund, A1 * a + 2.25 * A3 * a ** 3, rtol=1e-3)
    # Everything in dBm across the same resistance, so the gain cancels out of the intercept.
    iip3 = iip3_dbm(load_dbm(a), load_dbm(fund) - 20 * np.log10(A1), load_dbm(im3) - 20 * np.log10(A1))
    assert np.isclose(iip3, load_dbm(np.sqrt(4 * A1 / (3 * abs(A3)))), atol=0.01)


def test_p1db_of_a_known_cubic():
    a_1db = np.sqrt(4 / 3 * (1 - 10 ** (-1 / 20)) * A1 / abs(A3))
    levels = load_dbm(a_1db) + np.arange(-20.0, 4.0, 1.0) + 0.3
    t = STEP * np.arange(int(5e-9 / STEP) + 1)
    gains = []
    for p in levels:
        a = np.sqrt(2 * 50 * 1e-3 * 10 ** (p / 10))
        out = tones(t, cubic(a * np.cos(2 * np.pi * F1 * t)), [F1], 0.0, 5e-9)[0]
        gains.append(load_dbm(out) - p)
    assert np.isclose(p1db_dbm(levels, gains), load_dbm(a_1db), atol=0.1)


def test_p1db_needs_compression():
    with pytest.raises(ValueError):
        p1db_dbm([-30, -20, -10], [12.0, 11.9, 11.5])


def ngspice_like_steps(t_stop, rng, share=0.03):
    """Time points as ngspice's transient gives them at a 5 ps largest step: mostly 5 ps, but at a
    share of the points the step is cut (to 0.3 to 0.9 of itself), and the following steps go on
    from there, off the 5 ps grid: the window then neither lies on an even grid nor divides into
    whole steps (the design review of the first cut, R23)."""
    steps = np.full(int(1.05 * t_stop / STEP), STEP)
    cut = rng.random(steps.size) < share
    steps[cut] *= rng.uniform(0.3, 0.9, cut.sum())
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= t_stop + STEP]


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_im3_with_cut_steps(seed):
    """The cubic's IM3 and tones from time points cut the way ngspice cuts them: within 0.1%."""
    a = 0.01 * np.sqrt(4 * A1 / (3 * abs(A3)))
    t = ngspice_like_steps(2 * BEAT, np.random.default_rng(seed))
    y = cubic(a * (np.cos(2 * np.pi * F1 * t) + np.cos(2 * np.pi * F2 * t)))
    fund, im3 = two_tone(t, y, F1, F2, t_start=10e-9)
    assert np.isclose(im3, 0.75 * abs(A3) * a ** 3, rtol=1e-3)
    assert np.isclose(fund, A1 * a + 2.25 * A3 * a ** 3, rtol=1e-3)


def test_im3_behind_an_output_pole_with_even_steps_that_do_not_divide_the_window():
    """Each product with its own phase shift, as an output pole gives, plus strong second and third
    harmonics, sampled at 4.9 ps (no whole number of steps in the 50 ns window): every amplitude
    within 0.1%."""
    t = 4.9e-12 * np.arange(int(2 * BEAT / 4.9e-12) + 1)
    parts = {F1: (1.0, 0.3), F2: (0.98, 0.35), 2 * F1 - F2: (2e-4, 1.1), 2 * F2 - F1: (3e-4, -0.7),
             2 * F1: (0.1, 0.2), F1 + F2: (0.2, 2.0), 3 * F1: (0.05, 0.5), F2 - F1: (0.01, 0.0)}
    y = sum(amp * np.cos(2 * np.pi * f * t + ph) for f, (amp, ph) in parts.items())
    got = tones(t, y, list(parts), 10e-9, BEAT)
    assert np.allclose(got, [amp for amp, _ in parts.values()], rtol=1e-3)


def test_sparse_window_and_off_bin_tones_fail():
    """A window whose steps are too long to resolve the fitted terms fails; so does a frequency
    that is no multiple of 1/window, and a window beyond the data."""
    t = np.sort(np.random.default_rng(1).uniform(0, BEAT, 400))
    with pytest.raises(OutputError):
        tones(t, np.cos(2 * np.pi * F1 * t), [F1], 0.0, BEAT / 2)
    t = STEP * np.arange(int(BEAT / STEP) + 1)
    with pytest.raises(ValueError):
        tones(t, np.cos(2 * np.pi * F1 * t), [2.001e9], 0.0, BEAT)
    with pytest.raises(OutputError):
        tones(t, np.cos(2 * np.pi * F1 * t), [F1], 10e-9, BEAT)      # window beyond the data
