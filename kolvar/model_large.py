"""The model's large-signal part: IIP3 and input P1dB at every bias code, of the circuit and of the
Verilog-A model, and the fit of the model's two large-signal parameters imax and k3 per code
("Kolvar behavioural model: design", How it is fitted, 3; second review, case 2).

Used by the model bench (kolvar/model_bench.py) at one corner point (SIGNOFF_* set):

    rows, fits = large_signal(base, trim, osdi, cards_for_bias, t_meas, v_meas)

- The circuit: the sign-off netlist with the schematic core (kolvar.ngspice.schematic_core, as the
  iip3 bench and the specification take IIP3), at the band code kept by the trim (run on that same
  netlist), every bias code B = 0..15 one after another in ONE ngspice session
  (benches/model_tones.cir: the kit loads once; the bias code is altered between transients). Each
  code: the op check (R10), then the plan's two transients.
- The model: model/kolvar.va compiled once (openvaf, generic CPU) into the run folder; every run
  holds one instance per candidate parameter set, each with its own source resistor and load
  (benches/model_tones_va.cir with the instances written beside it), and the same plan.
- The plan, two transients of 5 ps largest steps: two tones at 2.00 and 2.02 GHz, TWO_TONE_DBM per
  tone, each level TWO_TONE_SETTLE of settling and one whole 50 ns beat period (reltol 1e-5, as the
  iip3 bench); one tone at 2.00 GHz, ONE_TONE_DBM level by level, each ONE_TONE_SETTLE of settling
  and ONE_TONE_WINDOW, whole periods of 2.00 GHz (default tolerances). Input powers are the
  available power of the 50 ohm source per tone. Every window is measured by least squares on the
  simulator's own time points (kolvar.measure.tones, R23). IIP3 is taken at the lower level.
- The fit, per code, of imax (A) and k3 (> -1/3) so that the model's IIP3 and P1dB equal the
  circuit's. The model's only nonlinearity is i = imax F(gm v / imax) in a linear network, so
  scaling imax by s scales the whole large-signal solution by s at an input amplitude s times
  larger: IIP3 and P1dB both move by 20 log10(s) dB, and their gap IIP3 - P1dB depends on k3 alone.
  So imax follows from the level errors in one step, and k3 from a Newton step on the gap whose
  slope two instances per code give in each run (see fit); bounded by FIT_ITERATIONS runs. The
  sign of the small-signal cubic a3 = (k3 - 1/3) gm^3 / imax^2 follows the circuit's gain curve:
  expansion before compression (a3 > 0) keeps k3 > 1/3, else k3 < 1/3; k3 stays K3_MARGIN above
  -1/3. Where the circuit's gap lies outside what k3 can give, the errors of IIP3 and P1dB come out
  equal and opposite. The scaling holds while the IM3 at the two-tone levels is cubic; near
  a3 = 0 it is not, so a few measured Newton runs on both errors at once follow (refine).
- Refusals (second review, case 2), each a pure function that raises Refused: a gain curve that
  never compresses by 1 dB has no P1dB (p1db_of); a two-tone record whose IM3 does not rise at 2 to
  faster than the tones is no distortion product (im3_slope_of; one that rises outside 2 to 4 dB/dB is
  kept and marked not cubic); a model code whose IIP3 or P1dB is not finite
  (check_finite). Every one makes the bench exit non-zero.

    python3 -m kolvar.model_large   (a sign-off command bench while the model bench is built: trims,
                                     compiles the model, fits stand-in small-signal cards)
"""
import os

# One thread for numpy's least-squares fits (the machine's cores are shared: one thread a run).
# This holds only when this module is the first to load numpy (python3 -m kolvar.model_large).
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import json
import math
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kolvar import dut
from kolvar.measure import iip3_dbm, load_dbm, tones, two_tone
from kolvar.ngspice import (ROOT, NgspiceError, OutputError, read_prints, read_wrdata, run, run_dir,
                            schematic_core)
from kolvar.trim import BIAS_CODES, check_same_die, run_trim

F1, F2 = 2.00e9, 2.02e9
BEAT = 1 / (F2 - F1)                              # 50 ns
STEP = 5e-12                                      # largest transient step: 100 points a period
TWO_TONE_DBM = [-35.0, -25.0]
TWO_TONE_SETTLE = 3e-9
ONE_TONE_DBM = [-30.0] + [float(p) for p in range(-20, 11, 2)]
ONE_TONE_SETTLE, ONE_TONE_WINDOW = 2e-9, 2e-9     # 2 ns = 4 periods of 2.00 GHz
EDGE = 0.1e-9                                     # level change between segments
IM3_SLOPE = (2.0, 4.0)                            # dB/dB: the cubic term's IM3 rises at 3
IM3_RISE = 1.0                                    # dB/dB: an IM3 no faster than the tones is refused
EXPANSION_DB = 0.02                               # gain rise that counts as expansion (a3 > 0)

K3_MARGIN = 0.02                                  # k3 >= -1/3 + K3_MARGIN
K3_COMPRESSIVE = (-1 / 3 + K3_MARGIN, 0.325)      # a3 < 0: k3 below 1/3; at 0.325 the bare function
                                                  # (no network) has IIP3 - P1dB near 20 dB; ss B = 5 needs 18.5
K3_EXPANSIVE = (0.342, 3.0)                       # a3 > 0: as far above 1/3 as 0.325 is below
K3_START = {False: 0.0, True: 0.45}               # first k3 of each branch (expansive: True)
DK3 = 0.02                                        # the second instance's k3 step (the gap's slope)
FIT_ITERATIONS = 6                                # model runs of the fit, at most
FIT_TOLERANCE_DB = 0.05                           # stop once every code's gap is matched this well
REFINE_ITERATIONS = 3                             # measured Newton runs after the fit (refine)
DLEVEL_DB = 0.5                                   # refine's imax step for the level's slope, dB
MAX_LEVEL_STEP_DB = 3.0                           # refine's largest move of imax in one run, dB


class Refused(ValueError):
    """A record that cannot give its figure (second review, case 2): the bench exits non-zero."""


class LargeSignalRefused(Refused):
    """large_signal's refusal, carrying what it measured all the same: rows (a refused code's
    figures are None) and fits, so that the bench can write them before it fails."""

    def __init__(self, message, rows, fits):
        super().__init__(message)
        self.rows, self.fits = rows, fits


# --- the plan ------------------------------------------------------------------------------


def amplitude(dbm, rs=50.0):
    """Open-circuit peak amplitude of a source of available power `dbm`: sqrt(8 Rs P)."""
    return np.sqrt(8 * rs * 1e-3 * 10 ** (np.asarray(dbm) / 10))


def plan():
    """The plan's two transients: segments (kind "two" or "one", dBm, start of the measured window,
    its length), each timed from the start of its own transient, and the two transients' ends
    (t_two, t_one)."""
    segments, t_two, t_one = [], 0.0, 0.0
    for p in TWO_TONE_DBM:
        segments.append(("two", p, t_two + TWO_TONE_SETTLE, BEAT))
        t_two += TWO_TONE_SETTLE + BEAT
    for p in ONE_TONE_DBM:
        segments.append(("one", p, t_one + ONE_TONE_SETTLE, ONE_TONE_WINDOW))
        t_one += ONE_TONE_SETTLE + ONE_TONE_WINDOW
    return segments, t_two, t_one


def levels_spice(segments, t_two, t_one):
    """levels.spice: the tone amplitude v(lev) and the second tone's switch v(two) of the fixture,
    stepped in time: the two-tone plan while v(sel) = 0 (Vsel, altered by the deck), the one-tone
    plan while v(sel) = 1; and the two transients' ends."""
    def pwl(kind):
        pts, t = [], 0.0
        for k, p, start, window in segments:
            if k == kind:
                pts += [(t + (EDGE if t > 0 else 0.0), amplitude(p)), (start + window, amplitude(p))]
                t = start + window
        return " ".join(f"{a:.6g} {b:.6g}" for a, b in pts)
    return ("* Tone levels of the model bench's runs (written by kolvar/model_large.py); plan.json\n"
            "* lists the segments. Vsel = 0: the two-tone transient; Vsel = 1: the one-tone one.\n"
            f"Vlev2 lev2 0 dc 0 pwl({pwl('two')})\n"
            f"Vlev1 lev1 0 dc 0 pwl({pwl('one')})\n"
            "Vsel sel 0 dc 0\n"
            "Blev lev 0 v = v(sel) * v(lev1) + (1 - v(sel)) * v(lev2)\n"
            "Btwo two 0 v = 1 - v(sel)\n"
            f".csparam t_two={t_two:.6g}\n"
            f".csparam t_one={t_one:.6g}\n")


def write_plan(folder):
    """levels.spice and plan.json into `folder`; returns plan()."""
    segments, t_two, t_one = plan()
    (folder / "levels.spice").write_text(levels_spice(segments, t_two, t_one))
    (folder / "plan.json").write_text(json.dumps(segments, indent=1))
    return segments, t_two, t_one


def max_rows(t_two, t_one):
    """The row bound of a run: twice the rows of its longer transient at STEP."""
    return int(2 * max(t_two, t_one) / STEP)


# --- the checks (pure functions) ---------------------------------------------------------------


def im3_slope_of(pin_dbm, im3_dbm, who=""):
    """IM3 slope in dB/dB between the two two-tone levels. Refused unless the IM3 rises faster than
    the tones (more than IM3_RISE dB/dB): an IM3 that does not is a numerical floor or a spur, no
    distortion product, and gives no IIP3. A slope that rises but lies outside IM3_SLOPE (2..4) is
    kept and marked not cubic (is_cubic): near the bias where M1's gm3 changes sign the cubic term
    vanishes and higher orders set the IM3 (second review, case 2; seen at tt, B = 3: 1.47 dB/dB),
    while the IIP3 taken at the lower level stays the figure the circuit and the model share."""
    (p0, p1), (m0, m1) = pin_dbm, im3_dbm
    slope = (m1 - m0) / (p1 - p0)
    if not (np.isfinite(slope) and slope > IM3_RISE):
        raise Refused(f"{who}: IM3 slope {slope:.2f} dB/dB between {p0:g} and {p1:g} dBm (IM3 at "
                      f"{m0:.1f} and {m1:.1f} dBm): the IM3 does not rise faster than the tones")
    return float(slope)


def is_cubic(slope):
    """The IM3 rises as the cubic term's does (IM3_SLOPE, about 3 dB/dB)."""
    return bool(IM3_SLOPE[0] <= slope <= IM3_SLOPE[1])


def p1db_of(pin_dbm, gain_db, who=""):
    """Input 1 dB compression point of a gain curve (gain against input level, rising levels): the
    input power where the gain has fallen 1 dB below its small-signal value (the gain at the lowest
    level), interpolated between the two levels around it. Refused when the curve never falls 1 dB
    (it expands or stays flat: no P1dB), when it has fallen 1 dB at its second level already (the
    levels do not resolve the compression), or when the levels do not rise or a value is not
    finite."""
    pin, gain = np.asarray(pin_dbm, float), np.asarray(gain_db, float)
    if pin.size < 2 or not (np.all(np.isfinite(pin)) and np.all(np.isfinite(gain))):
        raise Refused(f"{who}: gain curve with {pin.size} levels, or not finite")
    if not np.all(np.diff(pin) > 0):
        raise Refused(f"{who}: the gain curve's input levels do not rise")
    drop = gain[0] - gain
    over = np.nonzero(drop >= 1.0)[0]
    if over.size == 0:
        raise Refused(f"{who}: the gain never compresses by 1 dB up to {pin[-1]:.1f} dBm (largest "
                      f"rise {-drop.min():.2f} dB, largest fall {drop.max():.2f} dB): no P1dB")
    i = int(over[0])
    if i <= 1:
        raise Refused(f"{who}: the gain has fallen 1 dB at its second level ({pin[i]:.1f} dBm): "
                      "the levels do not resolve the compression")
    return float(np.interp(1.0, drop[i - 1:i + 1], pin[i - 1:i + 1]))


def expands(pin_dbm, gain_db, p1db):
    """True when the gain rises EXPANSION_DB or more above its small-signal value before the P1dB:
    the small-signal cubic term then adds to the gain (a3 > 0)."""
    pin, gain = np.asarray(pin_dbm, float), np.asarray(gain_db, float)
    before = pin <= p1db
    return bool(np.max(gain[before] - gain[0]) >= EXPANSION_DB)


def check_finite(rows, keys=("iip3_model_dbm", "p1db_model_dbm")):
    """Every row's model IIP3 and P1dB must be finite numbers; Refused otherwise (the model bench
    fails on a code without them: "Kolvar behavioural model: design", How it is fitted, 3)."""
    for row in rows:
        for key in keys:
            value = row.get(key)
            if value is None or not np.isfinite(value):
                raise Refused(f"bias code {row.get('bias')}: model {key} = {value}: not finite")
    return rows


# --- one record ------------------------------------------------------------------------------


@dataclass
class Record:
    """What one transient of the plan gives: IIP3 at both two-tone levels, the IM3 slope, the
    one-tone gain curve and its P1dB."""
    iip3_dbm: float
    iip3_hi_dbm: float
    im3_slope: float
    p1db_dbm: float
    gain_db: list = field(default_factory=list)
    expands: bool = False
    cubic: bool = True          # the IM3 slope lies in IM3_SLOPE


def records(two, one, segments, whos):
    """The Record of each output waveform across its 50 ohm load, or the Refused error it gives.
    two, one: (time points, outputs) of the two-tone and the one-tone transient, one output column
    per waveform, all on the same time points (the instances of one model run share them, so each
    window's least-squares fit is solved once for all columns)."""
    (t2, outs2), (t1, outs1) = two, one
    outs2 = np.asarray(outs2, float).reshape(len(t2), -1)
    outs1 = np.asarray(outs1, float).reshape(len(t1), -1)
    two_pin, fund_dbm, im3_dbm, one_pin, gain = [], [], [], [], []
    for kind, p, start, window in segments:
        if kind == "two":
            fund, im3 = two_tone(t2, outs2, F1, F2, start)
            two_pin.append(p)
            fund_dbm.append(load_dbm(fund))
            im3_dbm.append(load_dbm(im3))
        else:
            one_pin.append(p)
            gain.append(load_dbm(tones(t1, outs1, [F1], start, window)[0]) - p)
    out = []
    for k, who in enumerate(whos):
        try:
            slope = im3_slope_of(two_pin, [m[k] for m in im3_dbm], who)
            curve = [float(g[k]) for g in gain]
            p1db = p1db_of(one_pin, curve, who)
        except Refused as refused:
            out.append(refused)
            continue
        intercepts = [float(iip3_dbm(p, f[k], m[k])) for p, f, m in zip(two_pin, fund_dbm, im3_dbm)]
        out.append(Record(intercepts[0], intercepts[1], slope, p1db, curve,
                          expands(one_pin, curve, p1db), is_cubic(slope)))
    return out


def record(two, one, segments, who):
    """The Record of one output waveform; raises Refused."""
    (r,) = records(two, one, segments, [who])
    if isinstance(r, Refused):
        raise r
    return r


# --- the circuit -----------------------------------------------------------------------------


def run_circuit(folder, trim, t_meas, v_meas):
    """Every bias code of the circuit (schematic core) at the trimmed band code, in one ngspice
    session (benches/model_tones.cir). Returns ({bias: Record, or the Refused error of a code whose
    record is refused}, worst op-check error). Raises OpCheckFailed, NgspiceError."""
    folder = dut.prepare(folder, "model_tones.cir", "tones", trim, t_meas, v_meas,
                         netlist=schematic_core)
    segments, t_two, t_one = write_plan(folder)
    log = run("model_tones.cir", folder, max_rows=max_rows(t_two, t_one))
    worst, _ = dut.check_point(log, folder, "trim")
    check_same_die(trim, read_prints(log, ["s21_trim_db"])["s21_trim_db"], "model_tones run")
    out = {}
    for b in BIAS_CODES:
        err, _ = dut.check_point(log, folder, f"b{b}")
        worst = max(worst, err)
        two = read_wrdata(folder / f"two_{b}.txt", ["time", "v(rfout)"])
        one = read_wrdata(folder / f"one_{b}.txt", ["time", "v(rfout)"])
        (out[b],) = records((two["time"], two["v(rfout)"]), (one["time"], one["v(rfout)"]),
                            segments, [f"circuit, B = {b}"])
    return out, worst


# --- the model -------------------------------------------------------------------------------


def compile_model(folder):
    """model/kolvar.va compiled once into folder/kolvar.osdi (kolvar.model.compile_va: a generic
    x86-64 CPU, never the host's own). Returns the path."""
    from kolvar.model import compile_va
    return compile_va(folder)


def card_line(name, params):
    """A model card of the Verilog-A model (kolvar.model.model_card: `.model NAME kolvar_lna` and
    one parameter a continuation line)."""
    from kolvar.model import model_card
    return model_card(name, params)


def instances_spice(cards):
    """instances.spice: one model instance per card, each with its own 50 ohm source resistor from
    the shared tone source vs and its own 50 ohm load: instance k drives node o<k>."""
    lines = ["* Model instances of one model run (written by kolvar/model_large.py): instance k",
             "* from vs through its own 50 ohm to i<k>, its output o<k> into its own 50 ohm.",
             f".csparam n_inst={len(cards)}"]
    for k, params in enumerate(cards):
        lines += [card_line(f"lna{k}", params),
                  f"N{k} i{k} o{k} vdd 0 lna{k}",
                  f"Rsrc{k} vs i{k} 50",
                  f"Rload{k} o{k} 0 50"]
    return "\n".join(lines) + "\n"


def run_model(folder, osdi, cards, name="model"):
    """One model run (benches/model_tones_va.cir) of every card at once. Returns, per card, its
    Record or the Refused error that its waveform gave."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    if Path(osdi).resolve() != (folder / "kolvar.osdi").resolve():
        shutil.copy(osdi, folder / "kolvar.osdi")
    shutil.copy(ROOT / "benches" / "model_tones_va.cir", folder / "model_tones_va.cir")
    (folder / "instances.spice").write_text(instances_spice(cards))
    segments, t_two, t_one = write_plan(folder)
    run("model_tones_va.cir", folder, max_rows=max_rows(t_two, t_one))
    waves = {}
    for kind in ("two", "one"):
        t, outs = None, []
        for k in range(len(cards)):
            table = read_wrdata(folder / f"model_{kind}_{k}.txt", ["time", f"v(o{k})"])
            if t is None:
                t = table["time"]
            elif len(table["time"]) != len(t) or not np.array_equal(table["time"], t):
                raise OutputError(f"{folder}: model_{kind}_{k}.txt has other time points than "
                                  "instance 0")
            outs.append(table[f"v(o{k})"])
        waves[kind] = (t, np.column_stack(outs))
    return records(waves["two"], waves["one"], segments,
                   [f"model instance {k} ({name})" for k in range(len(cards))])


# --- the fit ----------------------------------------------------------------------------------


def k3_bounds(expansive):
    return K3_EXPANSIVE if expansive else K3_COMPRESSIVE


def imax_for_iip3(imax, k3, k3_new):
    """imax that keeps the small-signal a3 = (k3 - 1/3) gm^3 / imax^2, so IIP3, when k3 moves to
    k3_new: imax sqrt(|k3_new - 1/3| / |k3 - 1/3|)."""
    return imax * math.sqrt(abs(k3_new - 1 / 3) / abs(k3 - 1 / 3))


@dataclass
class Candidate:
    """One measured model instance of the fit: its k3, the imax that puts its IIP3 and P1dB errors
    equal and opposite (by the scaling of imax), its gap error and the gap's slope in k3."""
    k3: float
    imax: float
    gap_err: float
    slope: float = None


def level_shift(circuit, model):
    """dB by which the model's IIP3 and P1dB must both move so that their errors are equal and
    opposite: the mean of the two errors."""
    return ((circuit.iip3_dbm - model.iip3_dbm) + (circuit.p1db_dbm - model.p1db_dbm)) / 2


def gap_error(circuit, model):
    """The model's gap IIP3 - P1dB less the circuit's, dB: set by k3 alone."""
    return (model.iip3_dbm - model.p1db_dbm) - (circuit.iip3_dbm - circuit.p1db_dbm)


def fit(folder, osdi, cards, circuit, log=sys.stderr):
    """Fit (imax, k3) per bias code so that the model's IIP3 and P1dB equal the circuit's.

    cards: {bias: small-signal parameters (dict)}; circuit: {bias: Record} of the codes to fit.
    Run 0 places the level: per code, k3 at its branch's start and imax at 0.25 to 4 times the
    code's current idd; the instance whose IIP3 lies nearest the circuit's sets imax (by the scaling).
    Every later run holds two instances per code, (imax, k3) and (imax', k3 +- DK3) with imax'
    keeping the small-signal a3: their gap errors give the gap's slope in k3; the next k3 is the
    Newton step from the best instance so far (least gap error; with the latest slope when the
    best has none of its own), bounded to the branch and to a
    largest step that halves whenever a run brings no better instance. imax follows exactly from
    the level errors. At most FIT_ITERATIONS runs after run 0; the best instance of each code is
    the fit. Returns {bias: (imax, k3)}; raises Refused for a code that no run could measure."""
    scan = (0.25, 0.5, 1.0, 2.0, 4.0)
    codes = sorted(circuit)
    batch, where = [], []
    for b in codes:
        for factor in scan:
            batch.append(dict(cards[b], imax=factor * float(cards[b].get("idd", 5e-3)),
                              k3=K3_START[circuit[b].expands]))
            where.append(b)
    results = run_model(folder, osdi, batch, "fit_0")
    state = {}
    for b in codes:
        measured = [(p, r) for p, r, w in zip(batch, results, where)
                    if w == b and isinstance(r, Record)]
        if not measured:
            raise Refused(f"bias code {b}: no instance of the fit's first run gave IIP3 and P1dB "
                          f"(imax {scan[0]:g} to {scan[-1]:g} times idd)")
        p, r = min(measured, key=lambda pr: abs(pr[1].iip3_dbm - circuit[b].iip3_dbm))
        lo, hi = k3_bounds(circuit[b].expands)
        best = Candidate(p["k3"], p["imax"] * 10 ** (level_shift(circuit[b], r) / 20),
                         gap_error(circuit[b], r))
        state[b] = {"now": (best.k3, best.imax), "best": best, "max_step": (hi - lo) / 4,
                    "slope": None}
    log.write(f"model_large: fit run 0: worst gap error "
              f"{max(abs(s['best'].gap_err) for s in state.values()):.3f} dB\n")

    for iteration in range(1, FIT_ITERATIONS + 1):
        if max(abs(s["best"].gap_err) for s in state.values()) <= FIT_TOLERANCE_DB:
            break
        batch, where = [], []
        for b in codes:
            lo, hi = k3_bounds(circuit[b].expands)
            k3, imax = state[b]["now"]
            k3b = k3 + DK3 if k3 + DK3 <= hi else k3 - DK3
            batch += [dict(cards[b], imax=imax, k3=k3),
                      dict(cards[b], imax=imax_for_iip3(imax, k3, k3b), k3=k3b)]
            where += [b, b]
        results = run_model(folder, osdi, batch, f"fit_{iteration}")
        for b in codes:
            s, c = state[b], circuit[b]
            (p0, r0), (p1, r1) = [(p, r) for p, r, w in zip(batch, results, where) if w == b]
            found = [Candidate(p["k3"], p["imax"] * 10 ** (level_shift(c, r) / 20), gap_error(c, r))
                     for p, r in ((p0, r0), (p1, r1)) if isinstance(r, Record)]
            if len(found) == 2:
                slope = (found[1].gap_err - found[0].gap_err) / (found[1].k3 - found[0].k3)
                for cand in found:
                    cand.slope = slope
                s["slope"] = slope
            better = [cand for cand in found if abs(cand.gap_err) < abs(s["best"].gap_err)]
            if better:
                s["best"] = min(better, key=lambda cand: abs(cand.gap_err))
            else:
                s["max_step"] /= 2
            best = s["best"]
            lo, hi = k3_bounds(c.expands)
            slope = best.slope or s["slope"]
            if slope:
                step = -best.gap_err / slope
            else:                       # no slope yet: a step of the largest size, gap-wise
                step = s["max_step"] * (-1 if best.gap_err > 0 else 1) * (-1 if c.expands else 1)
            step = float(np.clip(step, -s["max_step"], s["max_step"]))
            k3_new = float(np.clip(best.k3 + step, lo, hi))
            s["now"] = (k3_new, imax_for_iip3(best.imax, best.k3, k3_new))
        log.write(f"model_large: fit run {iteration}: worst gap error "
                  f"{max(abs(s['best'].gap_err) for s in state.values()):.3f} dB\n")
    return {b: (state[b]["best"].imax, state[b]["best"].k3) for b in codes}


def figure_error(circuit, model):
    """The larger of a model record's two errors against the circuit's, IIP3 and P1dB, dB."""
    return max(abs(model.iip3_dbm - circuit.iip3_dbm), abs(model.p1db_dbm - circuit.p1db_dbm))


def refine(folder, osdi, cards, circuit, fits, log=sys.stderr):
    """Newton steps on both errors at once, every instance measured: the fit's scaling of imax is
    exact only while the IM3 at the two-tone levels is cubic, and near a3 = 0 (the code where the
    circuit's IIP3 peaks) the fifth-order term takes over, so that moving imax moves the gap too.

    Per code still off by more than FIT_TOLERANCE_DB, each run holds the instance x = (imax, k3),
    x with imax DLEVEL_DB higher, and x with k3 moved by DK3 at the same small-signal a3; their
    IIP3 and P1dB errors give the 2 x 2 Jacobian in those two directions, and the next x is the
    Newton step (imax moved by at most MAX_LEVEL_STEP_DB, k3 within its branch). At most
    REFINE_ITERATIONS runs of three instances, then one run of the last steps alone. Returns, per
    code, the measured instance with the least larger error (the fit's own when none is better)."""
    now, best = dict(fits), {}
    codes = sorted(fits)
    for iteration in range(REFINE_ITERATIONS + 1):
        last = iteration == REFINE_ITERATIONS
        batch, where = [], []
        for b in codes:
            if b in best and best[b][1] <= FIT_TOLERANCE_DB:
                continue
            imax, k3 = now[b]
            lo, hi = k3_bounds(circuit[b].expands)
            k3b = k3 + DK3 if k3 + DK3 <= hi else k3 - DK3
            trio = [(imax, k3), (imax * 10 ** (DLEVEL_DB / 20), k3),
                    (imax_for_iip3(imax, k3, k3b), k3b)]
            for x in trio[:1] if last else trio:
                batch.append(dict(cards[b], imax=x[0], k3=x[1]))
                where.append((b, x))
        if not batch:
            break
        results = run_model(folder, osdi, batch, f"refine_{iteration}")
        for b in codes:
            got = [(x, r) for (w, x), r in zip(where, results) if w == b]
            if not got:
                continue
            c = circuit[b]
            (x0, r0) = got[0]
            if isinstance(r0, Record):
                err = figure_error(c, r0)
                if b not in best or err < best[b][1]:
                    best[b] = (x0, err)
            if last or len(got) < 3 or not all(isinstance(r, Record) for _, r in got):
                now[b] = best[b][0] if b in best else fits[b]
                continue
            e = [np.array([r.iip3_dbm - c.iip3_dbm, r.p1db_dbm - c.p1db_dbm]) for _, r in got]
            jac = np.column_stack([e[1] - e[0], e[2] - e[0]])
            if abs(np.linalg.det(jac)) < 1e-9:
                now[b] = best[b][0]
                continue
            a, d = np.linalg.solve(jac, -e[0])
            # a: steps of DLEVEL_DB in imax; d: steps of the k3 move (with its imax)
            (i0, k0), (_, _), (i2, k2) = [x for x, _ in got]
            level_db = a * DLEVEL_DB + d * 20 * math.log10(i2 / i0)
            level_db = float(np.clip(level_db, -MAX_LEVEL_STEP_DB, MAX_LEVEL_STEP_DB))
            lo, hi = k3_bounds(c.expands)
            k3_new = float(np.clip(k0 + d * (k2 - k0), lo, hi))
            now[b] = (i0 * 10 ** (level_db / 20), k3_new)
        if best:
            log.write(f"model_large: refine run {iteration}: worst error "
                      f"{max(e for _, e in best.values()):.3f} dB\n")
    return {b: best[b][0] if b in best else fits[b] for b in codes}


# --- the whole large-signal part ---------------------------------------------------------------


def compare(folder, osdi, cards, circuit, band, log=sys.stderr):
    """The model's part for circuit records already measured: fit every code that has a record,
    run the fitted cards, and set the rows beside the circuit's.

    cards: {bias: small-signal parameters}; circuit: {bias: Record or Refused} (run_circuit's).
    Returns (rows, fits, refusals): refusals lists, as text, each refused circuit record, each
    refused model record of a fitted card and each model figure that is not finite."""
    refusals = [f"circuit: {r}" for r in circuit.values() if isinstance(r, Refused)]
    kept = {b: r for b, r in circuit.items() if isinstance(r, Record)}
    fits, model = {}, {}
    if kept:
        fits = fit(folder, osdi, cards, kept, log)
        # The fitted cards, then once more with imax moved by the mean level error of that run:
        # the scaling of imax is exact, but the P1dB read between levels 2 dB apart moves with it.
        final = run_model(folder, osdi, [dict(cards[b], imax=fits[b][0], k3=fits[b][1])
                                         for b in fits], "final_0")
        for b, r in zip(list(fits), final):
            if isinstance(r, Record):
                fits[b] = (fits[b][0] * 10 ** (level_shift(kept[b], r) / 20), fits[b][1])
        fits = refine(folder, osdi, cards, kept, fits, log)
        final = run_model(folder, osdi, [dict(cards[b], imax=fits[b][0], k3=fits[b][1])
                                         for b in fits], "final")
        model = dict(zip(fits, final))
    rows = []
    for b in sorted(circuit):
        c, m = kept.get(b), model.get(b)
        if isinstance(m, Refused):
            refusals.append(f"fitted model: {m}")
        m = m if isinstance(m, Record) else None
        rows.append({"bias": b, "band": band,
                     "iip3_circuit_dbm": c.iip3_dbm if c else None,
                     "iip3_model_dbm": m.iip3_dbm if m else None,
                     "p1db_circuit_dbm": c.p1db_dbm if c else None,
                     "p1db_model_dbm": m.p1db_dbm if m else None})
    try:
        check_finite([row for row in rows if row["bias"] in fits])
    except Refused as refused:
        refusals.append(str(refused))
    return rows, fits, refusals


def large_signal(base, trim, osdi, cards_for_bias, t_meas, v_meas, log=sys.stderr):
    """The circuit's and the model's IIP3 and P1dB at every bias code (band code of the trim), and
    the fitted {bias: (imax, k3)}.

    base: the run folder; trim: kolvar.trim.Trim of run_trim(..., netlist=schematic_core);
    osdi: the compiled model; cards_for_bias(bias): the model's small-signal parameters at the kept
    band code. Returns (rows, fits): rows, one a code, dicts with bias, band, iip3_circuit_dbm,
    iip3_model_dbm, p1db_circuit_dbm, p1db_model_dbm; the model's figures come from the last run of
    the fitted cards (after one correction of imax by the level errors of the run before it), not
    from the fit's estimates. Every code is measured and fitted before any refusal is raised: a
    refused circuit record (its code has no fit and None figures), a refused model record of a
    fitted card, or a model figure that is not finite raise LargeSignalRefused, which carries the
    rows and fits. Raises NgspiceError (OpCheckFailed among them) on a failed run or check."""
    base = Path(base)
    t0 = time.monotonic()
    circuit, op_err = run_circuit(base / "circuit", trim, t_meas, v_meas)
    t1 = time.monotonic()
    log.write(f"model_large: circuit, 16 codes in one ngspice session: {t1 - t0:.0f} s; op check "
              f"worst {100 * op_err:.3f}%\n")
    cards = {b: dict(cards_for_bias(b)) for b in BIAS_CODES}
    rows, fits, refusals = compare(base / "model", osdi, cards, circuit, trim.band_code, log)
    log.write(f"model_large: model fit and final runs: {time.monotonic() - t1:.0f} s\n")
    if refusals:
        raise LargeSignalRefused("; ".join(refusals), rows, fits)
    return rows, fits


def worst_errors(rows):
    """(worst |IIP3 error|, worst |P1dB error|) over the rows, dB: the model bench's
    model.iip3_err_db and model.p1db_err_db."""
    return (max(abs(r["iip3_model_dbm"] - r["iip3_circuit_dbm"]) for r in rows),
            max(abs(r["p1db_model_dbm"] - r["p1db_circuit_dbm"]) for r in rows))


# --- a stand-in for the lead's small-signal cards (kolvar/model.py), for this module's own bench --


def stand_in_card(bias):
    """Small-signal parameters chosen by hand, NOT fitted: the model's defaults with gm, ct, cd and
    gd that give S21(2.0 GHz) near 11 dB at B = 7, gm and idd scaled with the DAC's current
    (2 + B) units. Only for running the fit loop until kolvar/model.py gives the fitted cards."""
    units = (2 + bias) / 9
    return {"gm": 0.042 * units ** 0.75, "ct": 0.81e-12, "cd": 1.0e-12, "gd": 1.0e-3,
            "idd": 4.0e-3 * units}


def table(rows, fits):
    """The per-code figures as text lines, for the log."""
    def f(x, spec="7.2f"):
        return f"{x:{spec}}" if x is not None else "      -"
    lines = ["  B  IIP3 circuit  model   P1dB circuit  model   imax mA     k3"]
    for row in rows:
        imax, k3 = fits.get(row["bias"], (None, None))
        lines.append(f"{row['bias']:3d}  {f(row['iip3_circuit_dbm'])}  {f(row['iip3_model_dbm'])}   "
                     f"{f(row['p1db_circuit_dbm'])}  {f(row['p1db_model_dbm'])}  "
                     f"{f(imax and 1e3 * imax, '8.3f')}  {f(k3, '6.3f')}")
    return "\n".join(lines) + "\n"


def measure():
    t_meas, v_meas = dut.measure_point()
    base = run_dir("model_large")
    t0 = time.monotonic()
    trim, err_trim = run_trim(base / "trim", netlist=schematic_core)
    osdi = compile_model(base)
    try:
        rows, fits = large_signal(base, trim, osdi, stand_in_card, t_meas, v_meas)
    except LargeSignalRefused as refused:
        sys.stderr.write(table(refused.rows, refused.fits))
        raise
    sys.stderr.write(table(rows, fits))
    iip3_err, p1db_err = worst_errors(rows)
    figures = {"iip3_err_db": iip3_err, "p1db_err_db": p1db_err}
    for row in rows:
        b = row["bias"]
        figures[f"iip3_circuit_b{b}_dbm"] = row["iip3_circuit_dbm"]
        figures[f"iip3_model_b{b}_dbm"] = row["iip3_model_dbm"]
        figures[f"p1db_circuit_b{b}_dbm"] = row["p1db_circuit_dbm"]
        figures[f"p1db_model_b{b}_dbm"] = row["p1db_model_dbm"]
        figures[f"imax_b{b}_ma"] = 1e3 * fits[b][0]
        figures[f"k3_b{b}"] = fits[b][1]
    figures["band_code"] = trim.band_code
    figures["bias_code"] = trim.bias_code
    figures["op_err_pct"] = 100 * err_trim
    figures["minutes"] = (time.monotonic() - t0) / 60
    return figures


def main():
    dut.bench_main("model_large", measure)


if __name__ == "__main__":
    main()
