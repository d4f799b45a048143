"""The trim's decisions (R8), on synthetic responses: a band of tanks whose peak moves 2.7% a code."""
import numpy as np
import pytest

from kolvar.trim import (TrimFailed, choose_band, choose_bias, decide, decide_band, decide_bias,
                         peak, sweep_frequencies)

FREQ = sweep_frequencies()


def tank(f0, gain_db=13.0, q=1.5):
    return gain_db - 10 * np.log10(1 + q ** 2 * (FREQ / f0 - f0 / FREQ) ** 2)


def band(centre_code=3.4):
    """Peaks of F = 0..7, F = 0 highest; 2.0 GHz lies at code `centre_code`."""
    return [tank(2.0e9 * 1.027 ** (centre_code - f)) for f in range(8)]


def bias_sweeps(first_b=5, peak_hz=2.0e9, step_db=0.3):
    """Step 2's sweeps at the kept F, one a bias code: a parabola in frequency peaking at peak_hz
    whose 2.0 GHz value is 11.05 dB at B = first_b and step_db more a code."""
    shape = -((FREQ - peak_hz) / 0.3e9) ** 2
    centre = np.argmin(np.abs(FREQ - 2.0e9))
    return [shape - shape[centre] + 11.05 + step_db * (b - first_b) for b in range(16)]


def test_sweep_is_201_points_of_5_mhz():
    assert len(FREQ) == 201 and FREQ[0] == 1.5e9 and FREQ[-1] == 2.5e9
    assert np.allclose(np.diff(FREQ), 5e6)


def test_parabola_refines_the_peak():
    f0 = 2.0123e9
    y = 10 - ((FREQ - f0) / 1e8) ** 2          # a parabola: the refinement is exact
    assert abs(peak(FREQ, y) - f0) < 1.0
    assert peak(FREQ, -FREQ) is None             # largest sample on the low edge: no peak
    assert peak(FREQ, FREQ) is None              # on the high edge: no peak


def test_normal_die_keeps_the_closest_code_and_the_first_b():
    trim = decide(FREQ, band(3.4), bias_sweeps(first_b=5))
    assert trim.band_code == 3
    assert trim.bias_code == 5
    assert abs(trim.peak_hz - 2.0e9) < 0.5 * 0.027 * 2.0e9
    assert trim.s21_2g_db >= 11.0


def test_tie_keeps_the_lower_code():
    peaks = [None, 2.05e9, 1.95e9, None, None, None, None, None]
    assert choose_band(peaks) == 1


def test_no_peak_fails():
    """R8: a response with no peak (S21 rising over the whole sweep, for every code)."""
    with pytest.raises(TrimFailed, match="no band code"):
        decide(FREQ, [FREQ / 1e9 + f for f in range(8)], bias_sweeps())


def test_never_reaching_11_db_fails():
    """R8: no bias code reaches 11 dB (a B = 15 die at 10.6 dB)."""
    with pytest.raises(TrimFailed, match="11.0 dB"):
        decide(FREQ, band(3.4), bias_sweeps(first_b=25, step_db=0.1))   # 10.6 dB at B = 15
    with pytest.raises(TrimFailed):
        choose_bias([10.99] * 16)


def test_end_code_far_from_2ghz_fails():
    """R8: the kept code is an end code whose peak lies more than half a step from 2.0 GHz."""
    with pytest.raises(TrimFailed, match="end band code 7"):
        decide(FREQ, band(9.0), bias_sweeps())      # all peaks well above 2.0 GHz: F = 7 kept
    with pytest.raises(TrimFailed, match="end band code 0"):
        decide(FREQ, band(-2.0), bias_sweeps())     # all peaks well below: F = 0 kept
    # an end code within half a step of 2.0 GHz is a good trim
    assert decide(FREQ, band(7.2), bias_sweeps()).band_code == 7


def test_bench_exits_nonzero_and_prints_nothing_on_a_failed_trim(monkeypatch, capsys, tmp_path):
    """R8: a scrapped die is no measurement: the sp bench exits non-zero with no figure line."""
    from kolvar import sp

    def scrapped(*args, **kwargs):
        raise TrimFailed("no bias code reaches 11.0 dB at 2.0 GHz")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sp, "run_trim", scrapped)
    with pytest.raises(SystemExit) as done:
        sp.main()
    assert done.value.code not in (0, None)
    assert capsys.readouterr().out == ""


def test_final_peak_is_reported_beyond_half_a_band_step():
    """Step 4 (R22): the peak of the kept codes' sweep is the final peak; one that lies more than
    half a band step from 2.0 GHz is reported, one inside is not, and no peak at all fails the
    trim."""
    step = decide_band(FREQ, band(3.4)).half_step_hz
    assert step > 0
    near = decide(FREQ, band(3.4), bias_sweeps(peak_hz=2.0e9 + 0.5 * step))
    assert abs(near.final_peak_hz - (2.0e9 + 0.5 * step)) < 1e3 and not near.final_peak_reported
    assert decide(FREQ, band(3.4), bias_sweeps(peak_hz=2.0e9 + 1.5 * step)).final_peak_reported
    rising = [FREQ / 1e9 * 5 + 1.05 + 0.3 * b for b in range(16)]   # 11.05 dB at 2 GHz at B = 0
    with pytest.raises(TrimFailed, match="no S21 peak"):
        decide_bias(decide_band(FREQ, band(3.4)), FREQ, rising)
