"""The benches' shared fixture (dut.spice) and the operating-point check (R10).

The fixture is the macro `Xdut`, its supply and its logic pins, plus the RF terminations of one kind:
- "sp":    ports VP1 and VP2 for `.sp` (50 ohm, noiseless in ngspice).
- "noise": source Vs with Rsrc = 50 ohm held at T0 = 290 K, and a noiseless 50 ohm load. ngspice
           45 gives a resistor with an instance `temp=X` (deg C) a noise temperature of X + 300.15 K
           whatever the circuit temperature ("Kolvar benches: design and ngspice facts"), so Rsrc is held at 290 K by
           dtemp = 16.85 - t_meas, with t_meas the temperature of the noise run.
- "tones": a behavioural source of two tones whose amplitude follows v(lev), a piecewise-linear
           level in time (stepped levels in one transient), in series with an AC source Vac,
           Rsrc = 50 ohm and a 50 ohm load.
- "startup": no RF drive; each RF port tied to 0.9 V through 10 kOhm, and PD stepped in time by
           the deck (v(pdctl) times the supply).
Every termination is an ideal element, so every run of a bench sees the same die: the kit's
mismatch draws come from the macro alone, in the same order.

Logic pins are VCVS from VDD with gain 0 or 1, so a logic 1 follows the supply wherever the supply
goes (ramp, alter); the trim alters the gains. The supply is `Vdd vdd 0 dc V pwl(0 0 1u V)`: its dc
value for `op`, a 1 us ramp from 0 for the transient of the operating-point check.

The operating-point check: i(v.xdut.vcore) and i(v.xdut.xmacro.viref) from `op` must agree within 2% with
their settled values at the end of a supply-ramp transient, at the trim point and at the measure
point; a log with ngspice's transient-op fallback fails (kolvar.ngspice.check_log).
"""
from pathlib import Path

import numpy as np

from kolvar.ngspice import NgspiceError, read_prints, read_wrdata

VDD_TRIM, TEMP_TRIM = 1.8, 27.0
OP_TOLERANCE = 0.02          # op against settled transient, relative (R10)
SETTLED_SPREAD = 0.002       # the transient's last two tenths may differ by 0.2% at most,
SETTLED_FLOOR_A = 1e-9       # or by 1 nA (a circuit that stays off drifts in pA to nA)


class OpCheckFailed(NgspiceError):
    """The operating point is not the one the circuit reaches from a supply ramp, or the ramp
    transient has not settled."""


def bits(code, n):
    """The n bits of code, most significant first."""
    if not 0 <= code < 2 ** n:
        raise ValueError(f"code {code} does not fit {n} bits")
    return [(code >> k) & 1 for k in reversed(range(n))]


def fixture(kind, band_code, bias_code, vdd=VDD_TRIM, t_meas=TEMP_TRIM, v_meas=VDD_TRIM,
            inductors=None):
    """Text of dut.spice: the macro with supply, pins and terminations of `kind`. `inductors`
    ({"lg": henry, ...}) overrides the top level's off-core inductor values (R19).

    t_meas and v_meas (the run's measure point) are also given to the .control section as vectors
    (.csparam), so the decks read them as $&t_meas and $&v_meas."""
    f2, f1, f0 = bits(band_code, 3)
    b3, b2, b1, b0 = bits(bias_code, 4)
    lines = [
        "* Kolvar bench fixture (written by kolvar/dut.py): the macro, its supply and pins.",
        f".param t_meas={t_meas:g} v_meas={v_meas:g}",
        f".csparam t_meas={t_meas:g}",
        f".csparam v_meas={v_meas:g}",
        "Xdut rfin rfout vdd 0 pd b3 b2 b1 b0 f2 f1 f0 kolvar"
        + "".join(f" {name}={value:.6g}" for name, value in sorted((inductors or {}).items())),
        f"Vdd vdd 0 dc {vdd:g} pwl(0 0 1u {vdd:g})   $ op: dc value; transient: 1 us ramp",
        "* Logic pins: VDD times the bit, so a 1 follows the supply.",
        *(["* PD follows v(pdctl) (0 or 1) times the supply: the start-up bench steps it in time.",
           "Bpd pd 0 v = v(vdd) * v(pdctl)",
           "Vpdctl pdctl 0 dc 0 pwl(0 0 1 0)   $ dc: op; pwl: set by the deck"]
          if kind == "startup" else ["Epd pd 0 vdd 0 0   $ PD = 0: powered"]),
        f"Eb3 b3 0 vdd 0 {b3}",
        f"Eb2 b2 0 vdd 0 {b2}",
        f"Eb1 b1 0 vdd 0 {b1}",
        f"Eb0 b0 0 vdd 0 {b0}",
        f"Ef2 f2 0 vdd 0 {f2}",
        f"Ef1 f1 0 vdd 0 {f1}",
        f"Ef0 f0 0 vdd 0 {f0}",
    ]
    if kind == "sp":
        lines += [
            "VP1 rfin 0 dc 0 ac 1 portnum 1 z0 50",
            "VP2 rfout 0 dc 0 ac 0 portnum 2 z0 50",
        ]
    elif kind == "noise":
        lines += [
            "Vs vs 0 dc 0 ac 1",
            "Rsrc vs rfin 50 dtemp={16.85-t_meas}   $ source at 290 K at the run's temperature",
            "Rload rfout 0 50 noisy=0                $ noiseless load",
        ]
    elif kind == "tones":
        lines += [
            "* Two tones of open-circuit amplitude v(lev) each (the second one times v(two));",
            "* lev and two are stepped in time by the deck's levels.spice. The tones are off until",
            "* the deck sets Vton to 1 (the ramp transients run without them). Vac: AC stimulus.",
            "Vton ton 0 dc 0",
            "Btone vsb 0 v = v(ton) * v(lev) * (sin(6.283185307179586*2.00e9*time)"
            " + v(two)*sin(6.283185307179586*2.02e9*time))",
            "Vac vs vsb dc 0 ac 1",
            "Rsrc vs rfin 50",
            "Rload rfout 0 50",
        ]
    elif kind == "startup":
        lines += [
            "* Each RF port tied to 0.9 V through 10 kOhm, as a mixer input biased there would tie",
            "* it: a DC path from a port to any rail moves it from 0.9 V (second review, case 1).",
            "Vpbias pbias 0 dc 0.9",
            "Rpin rfin pbias 10k",
            "Rpout rfout pbias 10k",
        ]
    else:
        raise ValueError(f"no fixture kind {kind!r}")
    return "\n".join(lines) + "\n"


def write_fixture(rundir, kind, band_code, bias_code, t_meas=TEMP_TRIM, v_meas=VDD_TRIM,
                  inductors=None):
    Path(rundir, "dut.spice").write_text(fixture(kind, band_code, bias_code, t_meas=t_meas,
                                                 v_meas=v_meas, inductors=inductors))


def settled(path, names=("i(v.xdut.vcore)", "i(v.xdut.xmacro.viref)"), strict=True):
    """Settled values at the end of a supply-ramp transient written by wrdata: the mean of the last
    tenth of the run. Raises OpCheckFailed when the last two tenths differ by more than 0.2% (or
    1 nA); with strict False, it returns the last tenth's mean all the same (the start-up bench reads
    its events at a fixed time, and a loop still starting there is what its row judges)."""
    t = read_wrdata(path, ["time", *names])
    time = t["time"]
    out = {}
    for name in names:
        y = np.abs(t[name])
        last = time >= time[-1] - 0.1 * (time[-1] - time[0])
        before = (time >= time[-1] - 0.2 * (time[-1] - time[0])) & ~last
        a, b = y[last].mean(), y[before].mean()
        if strict and abs(a - b) > max(SETTLED_SPREAD * a, SETTLED_FLOOR_A):
            raise OpCheckFailed(f"{path}: {name} still moves at the end of the ramp transient "
                                f"({b:.6g} then {a:.6g})")
        out[name] = a
    return out


def op_check(op_values, settled_values, tol=OP_TOLERANCE, where=""):
    """Worst relative error between op and settled currents; raises OpCheckFailed above tol."""
    worst = 0.0
    for name, ref in settled_values.items():
        if name not in op_values:
            raise OpCheckFailed(f"{where}: no operating-point value of {name}")
        if ref <= 0:
            raise OpCheckFailed(f"{where}: {name} settles at zero: the circuit did not start")
        err = abs(abs(op_values[name]) - ref) / ref
        if err > tol:
            raise OpCheckFailed(f"{where}: {name} op {abs(op_values[name]):.6g} against settled "
                                f"{ref:.6g} ({100 * err:.2f}% > {100 * tol:.0f}%)")
        worst = max(worst, err)
    return worst


def point_values(log, rundir, point, strict=True):
    """(op currents, settled ramp currents) of one point of a deck. The deck prints
    `op_core_<point>` and `op_iref_<point>` after `op`, and writes ramp_<point>.txt (time, the two
    currents) from the ramp transient."""
    op = read_prints(log, [f"op_core_{point}", f"op_iref_{point}"])
    op = {"i(v.xdut.vcore)": op[f"op_core_{point}"], "i(v.xdut.xmacro.viref)": op[f"op_iref_{point}"]}
    return op, settled(Path(rundir, f"ramp_{point}.txt"), strict=strict)


def check_point(log, rundir, point):
    """The op check of one point of a deck (see point_values); raises OpCheckFailed.
    Returns (worst relative error, settled values)."""
    op, ramp = point_values(log, rundir, point)
    return op_check(op, ramp, where=f"{rundir}: {point} point"), ramp


def is_trim_point(t_meas, v_meas):
    """The measure point is the trim point (27 C, 1.8 V), as the decks compare it
    (`if t_meas = 27 and v_meas = 1.8`, exact) on the values the fixture gives them (.csparam,
    written with format g)."""
    return float(f"{t_meas:g}") == TEMP_TRIM and float(f"{v_meas:g}") == VDD_TRIM


def measure_is_trim(log, t_meas, v_meas, where=""):
    """Whether a deck ran its measure point's op and ramp (meas_is_trim = 0) or, the measure point
    being the trim point, left them to its trim point's (meas_is_trim = 1: the same circuit, codes
    and point, which would repeat to the last digit). The deck's own comparison must agree with
    the run's point, else it raises NgspiceError: a deck that skipped the check at another point
    would leave that point unchecked."""
    said = read_prints(log, ["meas_is_trim"])["meas_is_trim"]
    if said not in (0.0, 1.0):
        raise NgspiceError(f"{where}: meas_is_trim = {said:g}, neither 0 nor 1")
    if bool(said) != is_trim_point(t_meas, v_meas):
        raise NgspiceError(f"{where}: the deck says meas_is_trim = {said:g} at {t_meas:g} C, "
                           f"{v_meas:g} V (the trim point is {TEMP_TRIM:g} C, {VDD_TRIM:g} V)")
    return bool(said)


def point_error(log, rundir, point):
    """The op check of one point as a figure, without raising on a large error: the worst
    relative error between op and settled currents (1.0 or more when the ramp leaves the circuit
    off). For the start-up bench, whose rows judge the transients themselves."""
    op, ramp = point_values(log, rundir, point, strict=False)
    return max(abs(abs(op[name]) - ref) / max(ref, SETTLED_FLOOR_A) for name, ref in ramp.items())


def measure_point():
    """(temperature in C, supply in V) of this bench run: SIGNOFF_TEMP and SIGNOFF_VDD."""
    import os
    try:
        return float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise NgspiceError("SIGNOFF_TEMP and SIGNOFF_VDD must be set: run the bench through the "
                           "sign-off, e.g. signoff sim signoff/kolvar.toml sp --corner tt "
                           "--at temp=27 --at vdd=1.8") from None


def prepare(rundir, deck, kind, trim, t_meas, v_meas, netlist=None):
    """A run folder for benches/<deck> on the trimmed die: stack.spice, dut.spice at the frozen
    codes (with the trim's inductor values), and a copy of the deck. Output files of an earlier run
    there are removed. `netlist`, a function of the sign-off netlist's text, gives the bench its
    own copy (kolvar.ngspice.write_stack)."""
    import shutil
    from kolvar.ngspice import ROOT, write_stack
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    for old in rundir.glob("*.txt"):
        old.unlink()
    write_stack(rundir, netlist)
    write_fixture(rundir, kind, trim.band_code, trim.bias_code, t_meas=t_meas, v_meas=v_meas,
                  inductors=trim.inductors)
    shutil.copy(ROOT / "benches" / deck, rundir / deck)
    return rundir


def bench_main(name, measure, fmt=".4f"):
    """A command bench's entry: run measure() and print its figures, `name = number` lines only
    (an int as it is); any failure (TrimFailed, NgspiceError and its kinds, ValueError) exits
    non-zero with the reason on stderr and no figure."""
    import sys
    try:
        figures = measure()
    except (RuntimeError, ValueError) as error:
        sys.exit(f"{name} bench: {type(error).__name__}: {error}")
    for key, value in (figures.items() if isinstance(figures, dict) else figures):
        print(f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:{fmt}}")

