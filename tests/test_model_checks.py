"""The model bench's refusals (second review, case 2): a gain curve that never compresses by 1 dB
has no P1dB, a two-tone record whose IM3 does not rise at 2 to 4 dB/dB gives no IIP3, and a model
code without a finite IIP3 or P1dB fails the bench; good curves and records pass. Every input is
written here: gain curves as numbers, and waveforms of memoryless two-ports on the model bench's own
plan of levels (kolvar.model_large.plan), measured as the bench measures them."""
import numpy as np
import pytest

from kolvar.measure import available_dbm
from kolvar.model_large import (F1, F2, Refused, amplitude, check_finite, expands, im3_slope_of,
                                is_cubic, p1db_of, plan, records)

LEVELS = [-30.0, -20.0, -18.0, -16.0, -14.0, -12.0, -10.0, -8.0, -6.0, -4.0, -2.0, 0.0]


# --- gain curves --------------------------------------------------------------------------------


def test_expanding_curve_that_never_compresses_is_refused():
    """Gain rising with the level (a3 > 0 and no limit) up to the last level: no P1dB."""
    gain = [12.0 + 0.01 * (10 ** ((p + 30) / 10) - 1) for p in LEVELS]
    assert gain[-1] > gain[0] + 1
    with pytest.raises(Refused, match="never compresses"):
        p1db_of(LEVELS, gain, "synthetic")


def test_flat_curve_is_refused():
    with pytest.raises(Refused, match="never compresses"):
        p1db_of(LEVELS, [12.0] * len(LEVELS), "synthetic")


def test_curve_that_compresses_by_less_than_1_db_is_refused():
    gain = [12.0] * (len(LEVELS) - 3) + [11.7, 11.4, 11.1]
    with pytest.raises(Refused, match="never compresses"):
        p1db_of(LEVELS, gain, "synthetic")


def test_curve_compressed_at_its_second_level_and_unordered_levels_are_refused():
    with pytest.raises(Refused, match="second level"):
        p1db_of(LEVELS[:3], [12.0, 10.5, 9.0], "synthetic")
    with pytest.raises(Refused):
        p1db_of([-30.0, -10.0, -20.0], [12.0, 11.5, 10.0], "synthetic")
    with pytest.raises(Refused):
        p1db_of(LEVELS[:3], [12.0, np.nan, 10.0], "synthetic")


def test_compressing_curve_gives_its_p1db():
    """Gain falling 0.5 dB at -10 dBm and 1.5 dB at -8 dBm: P1dB -9 dBm, no expansion."""
    gain = [12.0] * 6 + [11.5, 10.5, 9.0, 7.5, 6.0, 4.5]
    assert p1db_of(LEVELS, gain) == pytest.approx(-9.0)
    assert not expands(LEVELS, gain, -9.0)


def test_expanding_then_compressing_curve_gives_its_p1db_and_counts_as_expansion():
    """Gain up 0.3 dB before it falls: P1dB where it is 1 dB under the small-signal gain."""
    gain = [12.0, 12.05, 12.1, 12.2, 12.3, 12.2, 11.9, 11.5, 10.5, 9.0, 7.5, 6.0]
    assert p1db_of(LEVELS, gain) == pytest.approx(-7.0)
    assert expands(LEVELS, gain, -7.0)


# --- two-tone records -----------------------------------------------------------------------------


def test_im3_that_does_not_rise_is_refused():
    """IM3 at -80 dBm at both levels (a numerical floor), falling, or rising 1 dB/dB (no faster than
    the tones: a spur): refused."""
    with pytest.raises(Refused, match="IM3 slope"):
        im3_slope_of([-35.0, -25.0], [-80.0, -80.0], "synthetic")
    with pytest.raises(Refused, match="IM3 slope"):
        im3_slope_of([-35.0, -25.0], [-80.0, -85.0], "synthetic")
    with pytest.raises(Refused, match="IM3 slope"):
        im3_slope_of([-35.0, -25.0], [-80.0, -70.0], "synthetic")


def test_im3_rising_at_3_db_per_db_is_accepted_as_cubic():
    assert im3_slope_of([-35.0, -25.0], [-80.0, -50.2]) == pytest.approx(2.98)
    assert is_cubic(2.98)


def test_im3_rising_but_not_at_3_db_per_db_is_kept_and_marked_not_cubic():
    """1.47 dB/dB (the circuit at tt, B = 3, near gm3's sign change) and 5 dB/dB (fifth order)."""
    assert im3_slope_of([-35.0, -25.0], [-116.2, -101.5]) == pytest.approx(1.47)
    assert not is_cubic(1.47)
    assert im3_slope_of([-35.0, -25.0], [-80.0, -30.0]) == pytest.approx(5.0)
    assert not is_cubic(5.0)


# --- waveforms on the bench's plan ---------------------------------------------------------------


def cut_steps(t_stop, step, rng):
    """Time points as ngspice gives them at a largest step `step`: mostly `step`, but at a share of
    the points the step is cut (to 0.3 to 0.9 of itself), and the following steps go on from there."""
    steps = np.full(int(1.05 * t_stop / step), step)
    cut = rng.random(steps.size) < 0.03
    steps[cut] *= rng.uniform(0.3, 0.9, cut.sum())
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= t_stop + step]


def plan_waveforms(two_port, step=5e-12, seed=1):
    """Outputs of a memoryless two-port driven by the plan's two transients (two tones stepped in
    level, then one tone; open-circuit amplitude per tone), on time points cut the way ngspice cuts
    them: ((t, out) of the two-tone transient, (t, out) of the one-tone transient)."""
    segments, t_two, t_one = plan()
    rng = np.random.default_rng(seed)
    waves = []
    for kind, t_stop in (("two", t_two), ("one", t_one)):
        t = cut_steps(t_stop, step, rng)
        level, t0 = np.zeros_like(t), 0.0
        for k, p, start, window in segments:
            if k == kind:
                level[(t >= t0) & (t <= start + window)] = amplitude(p)
                t0 = start + window
        second = 1.0 if kind == "two" else 0.0
        x = level * (np.sin(2 * np.pi * F1 * t) + second * np.sin(2 * np.pi * F2 * t))
        waves.append((t, two_port(x, second, t)))
    return waves


A1 = 4.0                                            # small-signal voltage gain
A_IP3 = amplitude(0.0)                              # IIP3 at 0 dBm
A3 = 4 * A1 / (3 * A_IP3 ** 2)                      # |a3| of a cubic with that intercept
A_1DB = np.sqrt(4 / 3 * (1 - 10 ** (-1 / 20)) * A1 / A3)


def cubic_compressing(x, second, t):
    return A1 * x - A3 * x ** 3


def cubic_expanding(x, second, t):
    return A1 * x + A3 * x ** 3


def clipper_with_fixed_spur(x, second, t):
    """A hard limiter (no IM3 below its limit) plus IM3 tones of fixed amplitude while two tones
    play: IM3 that does not rise with the level; the single tone compresses."""
    limit = amplitude(-12.0)
    spur = 1e-5 * second * (np.sin(2 * np.pi * (2 * F1 - F2) * t) + np.sin(2 * np.pi * (2 * F2 - F1) * t))
    return A1 * np.clip(x, -limit, limit) + spur


def test_plan_records_good_refused_and_each_for_its_reason():
    """Three two-ports measured at once, as the instances of one model run: the compressing cubic
    gives IIP3 at 0 dBm and its P1dB; the expanding cubic has no P1dB; the clipper's IM3 does not
    rise. Each refusal names its reason."""
    ports = [cubic_compressing, cubic_expanding, clipper_with_fixed_spur]
    waves = [plan_waveforms(port) for port in ports]           # same seed: same time points
    two = (waves[0][0][0], np.column_stack([w[0][1] for w in waves]))
    one = (waves[0][1][0], np.column_stack([w[1][1] for w in waves]))
    got = records(two, one, plan()[0], ["good", "expands", "flat IM3"])
    good, expanding, flat = got
    assert good.iip3_dbm == pytest.approx(0.0, abs=0.02)
    assert good.im3_slope == pytest.approx(3.0, abs=0.02)
    assert good.p1db_dbm == pytest.approx(float(available_dbm(A_1DB)), abs=0.15)
    assert not good.expands
    assert isinstance(expanding, Refused) and "never compresses" in str(expanding)
    assert isinstance(flat, Refused) and "IM3 slope" in str(flat)


# --- the model's figures ---------------------------------------------------------------------------


def test_model_code_without_finite_figures_fails():
    rows = [{"bias": 0, "iip3_model_dbm": 1.0, "p1db_model_dbm": -9.0},
            {"bias": 1, "iip3_model_dbm": np.inf, "p1db_model_dbm": -8.0}]
    with pytest.raises(Refused, match="bias code 1"):
        check_finite(rows)
    rows[1]["iip3_model_dbm"] = 2.0
    rows[0]["p1db_model_dbm"] = None
    with pytest.raises(Refused, match="bias code 0"):
        check_finite(rows)
    rows[0]["p1db_model_dbm"] = -9.5
    assert check_finite(rows) is rows
