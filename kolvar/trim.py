"""The production trim, as the tester runs it ("Kolvar: the production trim"), and the trim deck that runs it on a die.

Tester steps (the architecture, "The trim, as tester steps"):
1. 27 C, 1.8 V, PD = 0, B = 8. For F = 0..7: S21 from 1.5 to 2.5 GHz in 5 MHz steps. The peak is the
   largest sample refined by a parabola through it and its neighbours; a peak on the sweep's edge is
   no peak. Keep the F whose peak lies closest to 2.0 GHz (a tie keeps the lower F).
2. With that F, for B = 0..15: S21 at 2.0 GHz. Keep the first B with S21 >= 11.0 dB.
3. Freeze F and B.
4. Print the S21 peak at the final codes (R22): the peak moves with the bias code, so the one found
   at B = 8 in step 1 is not the die's. Step 2 is measured as a sweep (1.5 to 2.5 GHz, 5 MHz steps)
   at each B, whose 2.0 GHz sample is step 2's S21 and whose peak at the kept B is step 4's. A die
   whose final peak lies more than half a band step from 2.0 GHz is reported
   (final_peak_reported = 1), not failed: its codes are the tester's.
5. The die fails trim (R8), TrimFailed, when no F has a peak, when the kept F is an end code whose
   peak lies more than half a step (half its distance to its neighbour code's peak) from 2.0 GHz,
   when no B reaches 11 dB, or when the kept codes' sweep has no peak.

The decisions are pure functions of the measured arrays. `run_trim` runs benches/trim.cir (step 1)
and, at the kept F, benches/trim_bias.cir (steps 2 and 4) on the die of the sign-off header (same
seed for every run of a bench) and decides.

    python3 -m kolvar.trim      (as a sign-off command bench) prints the codes and trim figures.
"""
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kolvar import dut
from kolvar.measure import db20
from kolvar.ngspice import ROOT, NgspiceError, read_wrdata, run, run_dir, write_stack

SWEEP_START, SWEEP_STOP, SWEEP_STEP = 1.5e9, 2.5e9, 5e6
TARGET_HZ = 2.0e9
S21_TRIM_DB = 11.0
BAND_CODES = range(8)
BIAS_CODES = range(16)
START_BIAS = 8
TIE_HZ = 1e3            # peaks closer than this to the same distance from 2.0 GHz are a tie


class TrimFailed(RuntimeError):
    """The die fails trim (R8): it is scrapped, not measured."""


@dataclass
class Trim:
    band_code: int
    bias_code: int              # None until step 2
    peak_hz: float              # S21 peak of the kept band code at B = 8
    s21_2g_db: float            # S21(2.0 GHz) at the frozen codes, 27 C, 1.8 V
    peaks_hz: list              # the peak of each band code (None: no peak)
    final_peak_hz: float = None  # S21 peak at the frozen codes F, B (step 4)
    half_step_hz: float = None   # half the band step around the kept F (step 4's bound)
    inductors: dict = None       # off-core inductor values other than the design's (R19)

    @property
    def final_peak_reported(self):
        """Step 4: the final peak lies more than half a band step from 2.0 GHz."""
        return abs(self.final_peak_hz - TARGET_HZ) > self.half_step_hz


def sweep_frequencies():
    """1.5 to 2.5 GHz in 5 MHz steps: 201 points."""
    n = int(round((SWEEP_STOP - SWEEP_START) / SWEEP_STEP)) + 1
    return SWEEP_START + SWEEP_STEP * np.arange(n)


def peak(freq, s21_db):
    """The S21 peak: the largest sample refined by the parabola through it and its two neighbours
    (even steps h): f = f_i + (h / 2) (y_i-1 - y_i+1) / (y_i-1 - 2 y_i + y_i+1).
    None when the largest sample is the first or the last of the sweep."""
    y = np.asarray(s21_db, float)
    i = int(np.argmax(y))
    if i == 0 or i == len(y) - 1:
        return None
    h = freq[1] - freq[0]
    curvature = y[i - 1] - 2 * y[i] + y[i + 1]
    if curvature >= 0:          # flat top of three equal samples: the sample itself
        return float(freq[i])
    return float(freq[i] + h / 2 * (y[i - 1] - y[i + 1]) / curvature)


def choose_band(peaks_hz):
    """Step 1's choice from the peak of each band code (None for no peak): the code whose peak lies
    closest to 2.0 GHz, the lower code on a tie. Raises TrimFailed (R8) when no code has a peak,
    or when the kept code is an end code (0 or 7) whose peak lies more than half a step from
    2.0 GHz, the step being the distance from its peak to its neighbour code's peak."""
    found = [(round(abs(p - TARGET_HZ) / TIE_HZ), f) for f, p in enumerate(peaks_hz) if p is not None]
    if not found:
        raise TrimFailed("no band code has an S21 peak inside 1.5 to 2.5 GHz")
    _, code = min(found)
    last = len(peaks_hz) - 1
    if code in (0, last):
        neighbour = peaks_hz[1 if code == 0 else last - 1]
        if neighbour is None:
            raise TrimFailed(f"end band code {code} kept, and its neighbour has no peak to give the step")
        half_step = abs(peaks_hz[code] - neighbour) / 2
        if abs(peaks_hz[code] - TARGET_HZ) > half_step:
            raise TrimFailed(f"end band code {code} kept with its peak at {peaks_hz[code] / 1e9:.4f} GHz, "
                             f"more than half a step ({half_step / 1e6:.1f} MHz) from 2.0 GHz")
    return code


def choose_bias(s21_2g_db):
    """Step 2's choice: the first bias code (B = 0, 1, ...) with S21(2.0 GHz) >= 11.0 dB.
    Raises TrimFailed (R8) when none reaches it."""
    for code, s21 in enumerate(s21_2g_db):
        if s21 >= S21_TRIM_DB:
            return code
    raise TrimFailed(f"no bias code reaches {S21_TRIM_DB} dB at 2.0 GHz "
                     f"(best {max(s21_2g_db):.2f} dB)")


def half_band_step(peaks_hz, code):
    """Half the band step around `code`: half the smaller distance from its peak to a neighbour
    code's peak (step 4's bound)."""
    near = [abs(peaks_hz[code] - peaks_hz[n]) for n in (code - 1, code + 1)
            if 0 <= n < len(peaks_hz) and peaks_hz[n] is not None]
    if not near:
        raise TrimFailed(f"band code {code} has no neighbour with a peak: no band step")
    return min(near) / 2


def decide_band(freq, band_s21_db):
    """Step 1 from its measurements: band_s21_db[F] is the sweep of band code F at B = 8.
    Returns a Trim with the kept F, its peak, every code's peak and the half band step; the bias
    fields are set by decide_bias."""
    peaks = [peak(freq, s21) for s21 in band_s21_db]
    band = choose_band(peaks)
    return Trim(band, None, peaks[band], None, peaks, half_step_hz=half_band_step(peaks, band))


def decide_bias(trim, freq, bias_s21_db):
    """Steps 2 and 4 from their measurements at the kept F: bias_s21_db[B] is the sweep (1.5 to
    2.5 GHz) at bias code B. S21(2.0 GHz) of each code is its 2.0 GHz sample; the final peak is the
    peak of the kept code's sweep (TrimFailed when it has none: a die with no S21 peak at its own
    codes is no trimmed die)."""
    centre = int(np.argmin(np.abs(np.asarray(freq) - TARGET_HZ)))
    if abs(freq[centre] - TARGET_HZ) > 1.0:
        raise NgspiceError("the trim's sweep has no point at 2.0 GHz")
    s21_2g = [float(sweep[centre]) for sweep in bias_s21_db]
    trim.bias_code = choose_bias(s21_2g)
    trim.s21_2g_db = s21_2g[trim.bias_code]
    trim.final_peak_hz = peak(freq, bias_s21_db[trim.bias_code])
    if trim.final_peak_hz is None:
        raise TrimFailed(f"no S21 peak inside 1.5 to 2.5 GHz at the final codes F = {trim.band_code}, "
                         f"B = {trim.bias_code}")
    return trim


def decide(freq, band_s21_db, bias_s21_db):
    """The whole trim from its measurements (steps 1, 2 and 4): decide_band, then decide_bias on
    the sweeps bias_s21_db[B] measured at the kept F."""
    return decide_bias(decide_band(freq, band_s21_db), freq, bias_s21_db)


def read_sweep(path, freq):
    """S21 in dB of a trim sweep file (wrdata frequency s_2_1), which must be the 1.5 to 2.5 GHz
    sweep in 5 MHz steps."""
    t = read_wrdata(path, ["frequency", "s_2_1"])
    if len(t["frequency"]) != len(freq) or not np.allclose(t["frequency"], freq, rtol=1e-9):
        raise NgspiceError(f"{path}: not the 1.5 to 2.5 GHz sweep in 5 MHz steps")
    return db20(t["s_2_1"])


def run_trim(rundir=None, strict_op=True, inductors=None, netlist=None):
    """Run the trim on the die of the sign-off header (same seed for both runs) and decide.

    benches/trim.cir: the operating-point check at B = 8, F = 3 (27 C, 1.8 V), which raises
    OpCheckFailed (with strict_op False, for the start-up bench whose rows judge the transients
    themselves, it only reports the error), and step 1's sweep of every F at B = 8. Then, at the
    kept F, benches/trim_bias.cir sweeps every B (steps 2 and 4), as the tester measures step 2 for
    the kept F only. `inductors` ({"lg": henry, ...}) trims a die whose off-core inductors differ
    from the design's; the Trim carries them to the measurement runs. `netlist` is
    kolvar.ngspice.write_stack's: the bench's own copy of the netlist, so that it trims the die it
    measures. Returns (Trim, op-check worst error). Raises TrimFailed, NgspiceError."""
    rundir = Path(rundir or run_dir("trim"))
    rundir.mkdir(parents=True, exist_ok=True)
    # The trim's stack takes the sign-off header at the trim point, and its two runs are reused
    # within a sign-off run (kolvar.ngspice.reused_run): every measure point of a die trims it
    # from the same files, so the die is simulated once and its trim decided on those outputs.
    write_stack(rundir, netlist, header=trim_point_header)
    for old in rundir.glob("*.txt"):
        old.unlink()
    freq = sweep_frequencies()

    dut.write_fixture(rundir, "sp", band_code=3, bias_code=START_BIAS, inductors=inductors)
    shutil.copy(ROOT / "benches" / "trim.cir", rundir / "trim.cir")
    log = run("trim.cir", rundir, max_rows=20000, reuse=True)
    if strict_op:
        worst, _ = dut.check_point(log, rundir, "trim")
    else:
        worst = dut.point_error(log, rundir, "trim")
    trim = decide_band(freq, [read_sweep(rundir / f"trim_band_{f}.txt", freq) for f in BAND_CODES])
    trim.inductors = inductors

    dut.write_fixture(rundir, "sp", band_code=trim.band_code, bias_code=START_BIAS,
                      inductors=inductors)
    shutil.copy(ROOT / "benches" / "trim_bias.cir", rundir / "trim_bias.cir")
    run("trim_bias.cir", rundir, max_rows=1000, reuse=True)
    sweeps = [read_sweep(rundir / f"trim_bias_{b}.txt", freq) for b in BIAS_CODES]
    return decide_bias(trim, freq, sweeps), worst


def trim_point_header(text):
    """The sign-off header (SIGNOFF_HEADER's text) set to the trim point, for the trim's runs: its
    .temp line at 27 C and its supply parameter vdd at 1.8 V, with a comment saying so. These are
    the only lines that differ between the measure points of one die (process corner, corner
    resistors and capacitors, mismatch switch and seed stay; the title comment names the point, and
    comments do not count in kolvar.ngspice's digest of the inputs), and the trim decks set the
    temperature (option temp) and the supply (alter) themselves before any analysis: a trim at
    -40 C, 1.62 V and one at 105 C gave the same files, byte for byte, with the headers as they
    were. Raises NgspiceError when the header holds more than one .temp line or vdd parameter."""
    lines, temps, supplies = [], 0, 0
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".temp") and len(low.split()) == 2:
            line, temps = f".temp {dut.TEMP_TRIM:g}", temps + 1
        elif re.fullmatch(r"\.param\s+vdd\s*=\s*\S+", low):
            line, supplies = f".param vdd={dut.VDD_TRIM:g}", supplies + 1
        lines.append(line)
    if temps > 1 or supplies > 1:
        raise NgspiceError("the sign-off header holds more than one .temp line or vdd parameter")
    return "\n".join(lines + [f"* kolvar.trim: the sign-off header above, set to the trim point "
                               f"({dut.TEMP_TRIM:g} C, {dut.VDD_TRIM:g} V) for the trim's runs"]) + "\n"


def check_same_die(trim, s21_2g_db, where):
    """A measurement run re-measures S21(2.0 GHz) at 27 C, 1.8 V with the frozen codes: it must
    equal the trim run's value within 0.01 dB, or the run is not on the trimmed die."""
    if abs(s21_2g_db - trim.s21_2g_db) > 0.01:
        raise NgspiceError(f"{where}: S21(2.0 GHz) at the trim point is {s21_2g_db:.4f} dB, the trim "
                           f"run gave {trim.s21_2g_db:.4f} dB: not the same die")


def main():
    try:
        trim, worst = run_trim()
    except (TrimFailed, NgspiceError) as error:
        sys.exit(f"trim: {error}")
    print(f"band_code = {trim.band_code}")
    print(f"bias_code = {trim.bias_code}")
    print(f"trim_peak_ghz = {trim.peak_hz / 1e9:.4f}")
    print(f"s21_2g_trim_db = {trim.s21_2g_db:.4f}")
    print(f"final_peak_ghz = {trim.final_peak_hz / 1e9:.4f}")
    print(f"half_step_mhz = {trim.half_step_hz / 1e6:.1f}")
    print(f"final_peak_reported = {int(trim.final_peak_reported)}")
    if trim.final_peak_reported:
        sys.stderr.write(f"trim: reported: the final S21 peak {trim.final_peak_hz / 1e9:.4f} GHz lies "
                         f"more than half a band step ({trim.half_step_hz / 1e6:.1f} MHz) from 2.0 GHz\n")
    print(f"trim_op_err_pct = {100 * worst:.3f}")


if __name__ == "__main__":
    main()
