"""Measurements of a two-port from ngspice output: S-parameters, mu, noise figure, IM3, IIP3, P1dB.

Each function is the equation it names. Powers are in dBm; an input power is the available power of
the 50 ohm source (open-circuit tone amplitude A: P = A^2 / (8 Rs)). Reading ngspice's files is in
kolvar.ngspice, which raises on empty or garbled output.
"""
import numpy as np
import skrf

from kolvar.ngspice import OutputError, read_wrdata

K_BOLTZMANN = 1.380649e-23   # J/K
T0 = 290.0                   # K: the noise figure's standard temperature, fixed (R11)
Z0 = 50.0                    # ohm: both ports


def db20(x):
    """Voltage ratio in dB."""
    return 20 * np.log10(np.abs(x))


def db10(p):
    """Power ratio in dB."""
    return 10 * np.log10(p)


# --- S-parameters --------------------------------------------------------------------------


def network(freq, s11, s12, s21, s22, z0=Z0):
    """A scikit-rf two-port from the four complex S vectors of a `.sp` run."""
    s = np.stack([np.stack([s11, s12], -1), np.stack([s21, s22], -1)], -2)
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=z0)


def read_sp(path):
    """The two-port that a `.sp` deck wrote with `wrdata FILE s_1_1 s_1_2 s_2_1 s_2_2`.
    Its frequencies must rise strictly: a repeated or unordered frequency is two sweeps in one
    file, or no sweep at all, and fails (R24)."""
    t = read_wrdata(path, ["frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2"])
    steps = np.diff(t["frequency"].real)
    if steps.size and not np.all(steps > 0):
        bad = int(np.argmin(steps > 0))
        raise OutputError(f"{path}: frequencies do not rise strictly (row {bad + 2}: "
                          f"{t['frequency'][bad].real:g} then {t['frequency'][bad + 1].real:g} Hz)")
    for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2"):
        if not np.iscomplexobj(t[name]):
            raise OutputError(f"{path}: {name} is not complex")
    return network(t["frequency"].real, t["s_1_1"], t["s_1_2"], t["s_2_1"], t["s_2_2"])


def mu(ntwk):
    """Edwards-Sinsky stability factor, per frequency:
    mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|),  D = S11 S22 - S12 S21."""
    s11, s12, s21, s22 = ntwk.s[:, 0, 0], ntwk.s[:, 0, 1], ntwk.s[:, 1, 0], ntwk.s[:, 1, 1]
    d = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - d * np.conj(s11)) + np.abs(s12 * s21))


def least(freq, y):
    """(least value of y, the frequency where it lies)."""
    i = int(np.argmin(y))
    return float(y[i]), float(freq[i])


def band(ntwk, f_lo, f_hi):
    """The network's points from f_lo to f_hi (inclusive)."""
    f = ntwk.f
    keep = (f >= f_lo * (1 - 1e-9)) & (f <= f_hi * (1 + 1e-9))
    if not keep.any():
        raise OutputError(f"no frequency point in {f_lo:g}..{f_hi:g} Hz")
    return ntwk[keep]


# --- Noise -----------------------------------------------------------------------------------


def noise_factor(inoise, rs=Z0):
    """F = inoise^2 / (4 k T0 Rs): inoise is ngspice's input-referred noise (V/sqrt(Hz)) with the
    source resistor Rs at T0 in it, so F counts the source once (R11)."""
    return np.asarray(inoise) ** 2 / (4 * K_BOLTZMANN * T0 * rs)


def nf_db(inoise, rs=Z0):
    """Noise figure in dB."""
    return db10(noise_factor(inoise, rs))


# --- Power, tones, intercept, compression ---------------------------------------------------------


def available_dbm(amplitude, rs=Z0):
    """Available power of a source with open-circuit peak amplitude A: A^2 / (8 Rs), in dBm."""
    return db10(np.asarray(amplitude) ** 2 / (8 * rs) / 1e-3)


def load_dbm(amplitude, rl=Z0):
    """Power of a peak amplitude A across a load RL: A^2 / (2 RL), in dBm."""
    return db10(np.asarray(amplitude) ** 2 / (2 * rl) / 1e-3)


def tones(t, v, freqs, t_start, period, harmonics=4):
    """Peak amplitudes of `freqs` in v(t) over the window [t_start, t_start + period], by least
    squares on the simulator's own time points (R23): v is fitted with a constant and a cosine and
    a sine at every multiple of 1/period up to `harmonics` times the highest frequency asked, so
    each mixing product in that range has its own term and no resampling adds or moves any.
    Cut, uneven or off-grid time steps need no grid.

    Every frequency must be a whole multiple of 1/period (a beat period for two tones). Raises
    OutputError when the window is not covered by the data, or when a step inside it is too long
    to resolve the highest term (more than a quarter of its period); ValueError on a frequency
    that is not a multiple of 1/period."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    t_end = t_start + period
    if t[0] > t_start or t[-1] < t_end * (1 - 1e-12):
        raise OutputError(f"the window {t_start:g}..{t_end:g} s is not covered by the data")
    bins = []
    for f in np.atleast_1d(freqs):
        k = f * period
        if abs(k - round(k)) > 1e-6 or round(k) < 1:
            raise ValueError(f"{f:g} Hz is not a multiple of 1/{period:g} s")
        bins.append(int(round(k)))
    top = harmonics * max(bins)
    inside = (t >= t_start) & (t <= t_end)
    tw = t[inside] - t_start
    longest = np.diff(tw).max() if tw.size > 1 else period
    if longest > period / top / 4 or tw.size < 2 * (2 * top + 1):
        raise OutputError(f"the window {t_start:g}..{t_end:g} s has {tw.size} points, steps up to "
                          f"{longest:.3g} s: too few to resolve {top / period:.3g} Hz")
    phase = 2 * np.pi * np.outer(tw / period, np.arange(1, top + 1))
    basis = np.hstack([np.ones((tw.size, 1)), np.cos(phase), np.sin(phase)])
    coef, *_ = np.linalg.lstsq(basis, v[inside], rcond=None)
    return np.array([np.hypot(coef[k], coef[top + k]) for k in bins])


def two_tone(t, v, f1, f2, t_start, beat_periods=1):
    """Output amplitudes of the two tones f1 < f2 and of the IM3 products 2 f1 - f2 and
    2 f2 - f1, over whole beat periods 1 / (f2 - f1) from t_start.
    Returns (fundamental, im3): each the mean of its two amplitudes."""
    period = beat_periods / (f2 - f1)
    a = tones(t, v, [f1, f2, 2 * f1 - f2, 2 * f2 - f1], t_start, period)
    return (a[0] + a[1]) / 2, (a[2] + a[3]) / 2


def iip3_dbm(pin_dbm, fund_dbm, im3_dbm):
    """Input intercept from one level: IIP3 = Pin + (P_fund - P_IM3) / 2 (all per tone, dBm)."""
    return pin_dbm + (fund_dbm - im3_dbm) / 2


def p1db_dbm(pin_dbm, gain_db):
    """Input 1 dB compression point: the input power where the gain has fallen 1 dB below its
    small-signal value (the gain at the lowest level), interpolated between the two levels around
    it. Raises ValueError when the sweep does not reach 1 dB of compression."""
    pin, gain = np.asarray(pin_dbm, float), np.asarray(gain_db, float)
    drop = gain[0] - gain
    over = np.nonzero(drop >= 1.0)[0]
    if over.size == 0:
        raise ValueError(f"no 1 dB compression up to {pin[-1]:.1f} dBm (drop {drop.max():.2f} dB)")
    i = over[0]
    if i == 0:
        raise ValueError("compressed at the lowest level: no small-signal reference")
    return float(np.interp(1.0, drop[i - 1:i + 1], pin[i - 1:i + 1]))
