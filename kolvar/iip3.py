"""The iip3 bench: trim the die, then two-tone IIP3, input P1dB and the largest device voltage at
P1dB (R14), at the measure point with the codes frozen.

    python3 -m kolvar.iip3   (a sign-off command bench: SIGNOFF_* set, run from the project root)

The specification takes IIP3 on the schematic: both runs replace the sign-off netlist's core (the
extracted one, once drawn) with spice/kolvar_core.spice (kolvar.ngspice.schematic_core), and the die
is trimmed on that netlist too.
Runs, on the die of $SIGNOFF_HEADER: trim/ (benches/trim.cir) and iip3/ (benches/iip3.cir). One
transient at 5 ps steps holds, in order:
  two tones at 2.00 and 2.02 GHz, TWO_TONE_DBM per tone, each level 10 ns of settling and one
  whole 50 ns beat period for the FFT;
  one tone at 2.00 GHz, ONE_TONE_DBM level by level, each 3 ns of settling and 5 ns for the FFT.
Input powers are the available power of the 50 ohm source per tone. Every window is measured by a
least-squares fit on the simulator's own time points (kolvar.measure.tones), so cut or uneven steps
need no resampling (R23). IIP3 is taken at the lower
two-tone level; the IM3 slope between the two levels must lie between 2 and 4 dB/dB, or the IM3
is not the cubic term (numerical floor, or higher orders) and the bench fails.
abs_max_dbm is the absolute maximum RF input: the one-tone level where the largest voltage between
two terminals of DEVICES first reaches 1.98 V (abs_max_level; abs_max_below_sweep = 1 when the
lowest level reaches it already, abs_max_above_sweep = 1 when the highest does not).
Prints only figure lines; exits non-zero on any failure.
"""
import json
import re
import sys

import numpy as np

from kolvar import dut
from kolvar.measure import iip3_dbm, load_dbm, p1db_dbm, tones, two_tone
from kolvar.ngspice import (ROOT, OutputError, read_prints, read_wrdata, run, run_dir,
                            schematic_core)
from kolvar.trim import check_same_die, run_trim

F1, F2 = 2.00e9, 2.02e9
BEAT = 1 / (F2 - F1)                              # 50 ns
TWO_TONE_DBM = [-35.0, -25.0]
TWO_TONE_SETTLE = 10e-9
ONE_TONE_DBM = list(np.arange(-30.0, 6.5, 1.0))
ONE_TONE_SETTLE, ONE_TONE_WINDOW = 3e-9, 5e-9     # 5 ns = 10 periods of 2.00 GHz
EDGE = 0.1e-9                                     # level change between segments
DEVICES = ["XM1", "XM2", "XCEX", "XCBLK", "XC1"]  # core devices whose terminal voltages count (R14)
ABS_MAX_V = 1.98                                  # the kit's 1.8 V devices: most between two terminals


def amplitude(dbm, rs=50.0):
    """Open-circuit peak amplitude of a source of available power `dbm`: sqrt(8 Rs P)."""
    return np.sqrt(8 * rs * 1e-3 * 10 ** (np.asarray(dbm) / 10))


def plan():
    """Segments of the stepped transient: (kind, dBm, start of the FFT window, window length)."""
    segments, t = [], 0.0
    for p in TWO_TONE_DBM:
        segments.append(("two", p, t + TWO_TONE_SETTLE, BEAT))
        t += TWO_TONE_SETTLE + BEAT
    for p in ONE_TONE_DBM:
        segments.append(("one", p, t + ONE_TONE_SETTLE, ONE_TONE_WINDOW))
        t += ONE_TONE_SETTLE + ONE_TONE_WINDOW
    return segments, t


def levels_spice(segments, t_stop):
    """levels.spice: Vlev (tone amplitude) and Vtwo (1: second tone on) stepped in time."""
    lev, two, t = [], [], 0.0
    for kind, p, start, window in segments:
        begin = t + (EDGE if t > 0 else 0.0)
        lev += [(begin, amplitude(p)), (start + window, amplitude(p))]
        two += [(begin, 1.0 if kind == "two" else 0.0), (start + window, 1.0 if kind == "two" else 0.0)]
        t = start + window
    pwl = lambda pts: " ".join(f"{a:.6g} {b:.6g}" for a, b in pts)
    return ("* Tone levels of the iip3 run (written by kolvar/iip3.py); plan.json lists the segments.\n"
            f"Vlev lev 0 dc 0 pwl({pwl(lev)})\n"
            f"Vtwo two 0 dc 0 pwl({pwl(two)})\n"
            f".csparam t_stop={t_stop:.6g}\n")


def device_nodes():
    """Flattened node names of the terminals of DEVICES, from spice/kolvar_core.spice, the macro
    (spice/kolvar_macro.spice) and the top level: a core port maps to the macro's net, a macro port
    to the top level's net, a top-level port to the fixture's net."""
    def subckt_ports(text, name):
        m = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
        if not m:
            raise OutputError(f"no .subckt {name}")
        return [p.lower() for p in m.group(1).split() if "=" not in p]

    def instance_nets(text, inst, where):
        m = re.search(rf"^{inst}\s+(.*)$", text, re.M | re.I)
        if not m:
            raise OutputError(f"{where} has no {inst} line")
        return [n.lower() for n in m.group(1).split()]

    core_text = (ROOT / "spice" / "kolvar_core.spice").read_text()
    macro_text = (ROOT / "spice" / "kolvar_macro.spice").read_text()
    top_text = (ROOT / "spice" / "kolvar.spice").read_text()
    core_to_macro = dict(zip(subckt_ports(core_text, "kolvar_core"),
                             instance_nets(macro_text, "Xcore", "kolvar_macro")))
    macro_to_top = dict(zip(subckt_ports(macro_text, "kolvar_macro"),
                            instance_nets(top_text, "Xmacro", "kolvar")))
    fixture_nets = "rfin rfout vdd 0 pd b3 b2 b1 b0 f2 f1 f0".split()
    top_to_fixture = dict(zip(subckt_ports(top_text, "kolvar"), fixture_nets))

    def flat(node):
        node = node.lower()
        if node not in core_to_macro:
            return f"xdut.xmacro.xcore.{node}"
        macro = core_to_macro[node]
        if macro not in macro_to_top:
            return f"xdut.xmacro.{macro}"
        top = macro_to_top[macro]
        return top_to_fixture.get(top, f"xdut.{top}")

    nodes = {}
    for device in DEVICES:
        m = re.search(rf"^{device}\s+(.*)$", core_text, re.M | re.I)
        if not m:
            raise OutputError(f"kolvar_core has no device {device}")
        fields = m.group(1).split()
        model = next(i for i, f in enumerate(fields) if f.lower().startswith("sky130_fd_pr__"))
        nodes[device] = [flat(n) for n in fields[:model]]
    return nodes


def vmax(table, nodes, start, stop):
    """Largest |v(a) - v(b)| over any two terminals of any device in [start, stop]:
    (volts, device, pair)."""
    t = table["time"]
    inside = (t >= start) & (t <= stop)
    best = (0.0, "", ("", ""))
    for device, terms in nodes.items():
        wave = [np.zeros(inside.sum()) if n == "0" else table[f"v({n})"][inside] for n in terms]
        for i in range(len(terms)):
            for j in range(i + 1, len(terms)):
                v = float(np.max(np.abs(wave[i] - wave[j])))
                if v > best[0]:
                    best = (v, device, (terms[i], terms[j]))
    return best


def abs_max_level(pin_dbm, volts, limit=ABS_MAX_V):
    """The absolute maximum RF input: the one-tone level where the largest device voltage (vmax
    over DEVICES, one value a level) first reaches `limit`, interpolated linearly between the level
    below and the level that reaches it. Returns (dBm, below_sweep, above_sweep):
    below_sweep, reached already at the lowest level (the level returned is the lowest, an upper
    bound: M2's drain sits near VDD at rest, R14, so at a 1.98 V supply a small swing reaches it);
    above_sweep, not reached at the highest level (the level returned is the highest, a lower
    bound)."""
    pin, v = np.asarray(pin_dbm, float), np.asarray(volts, float)
    if pin.size == 0 or pin.size != v.size or np.any(np.diff(pin) <= 0):
        raise ValueError("abs_max_level: levels must rise, one voltage a level")
    over = np.nonzero(v >= limit)[0]
    if over.size == 0:
        return float(pin[-1]), False, True
    i = int(over[0])
    if i == 0:
        return float(pin[0]), True, False
    return float(np.interp(limit, v[i - 1:i + 1], pin[i - 1:i + 1])), False, False


def measure():
    t_meas, v_meas = dut.measure_point()
    base = run_dir("iip3_bench")
    trim, err_trim_run = run_trim(base / "trim", netlist=schematic_core)
    nodes = device_nodes()
    segments, t_stop = plan()

    folder = dut.prepare(base / "iip3", "iip3.cir", "tones", trim, t_meas, v_meas,
                         netlist=schematic_core)
    (folder / "levels.spice").write_text(levels_spice(segments, t_stop))
    (folder / "plan.json").write_text(json.dumps(segments, indent=1))
    log = run("iip3.cir", folder, max_rows=int(2 * t_stop / 5e-12))
    err_trim, _ = dut.check_point(log, folder, "trim")
    err_meas, _ = dut.check_point(log, folder, "meas")
    check_same_die(trim, read_prints(log, ["s21_trim_db"])["s21_trim_db"], "iip3 run")

    columns = ["time", "v(rfout)"] + [f"v({n})" for terms in nodes.values() for n in terms if n != "0"]
    table = read_wrdata(folder / "tones.txt", columns)
    t, out = table["time"], table["v(rfout)"]

    intercepts, fund_dbm, im3_dbm = [], [], []
    one_pin, one_gain, one_vmax = [], [], []
    for kind, p, start, window in segments:
        if kind == "two":
            fund, im3 = two_tone(t, out, F1, F2, start)
            fund_dbm.append(load_dbm(fund))
            im3_dbm.append(load_dbm(im3))
            intercepts.append(iip3_dbm(p, fund_dbm[-1], im3_dbm[-1]))
        else:
            a = tones(t, out, [F1], start, window)[0]
            one_pin.append(p)
            one_gain.append(load_dbm(a) - p)
            one_vmax.append(vmax(table, nodes, start, start + window))
    slope = (im3_dbm[1] - im3_dbm[0]) / (TWO_TONE_DBM[1] - TWO_TONE_DBM[0])
    if not 2.0 <= slope <= 4.0:
        raise OutputError(f"IM3 slope {slope:.2f} dB/dB between {TWO_TONE_DBM} dBm: not the cubic "
                          f"term (IM3 at {im3_dbm[0]:.1f} and {im3_dbm[1]:.1f} dBm)")
    p1db = p1db_dbm(one_pin, one_gain)
    volts = np.interp(p1db, one_pin, [v[0] for v in one_vmax])
    worst = one_vmax[int(np.argmin(np.abs(np.array(one_pin) - p1db)))]
    sys.stderr.write(f"iip3: vmax near P1dB across {worst[1]} {worst[2][0]}-{worst[2][1]}\n")
    abs_max, below, above = abs_max_level(one_pin, [v[0] for v in one_vmax])
    return {
        "iip3_dbm": intercepts[0],
        "iip3_hi_dbm": intercepts[1],
        "im3_slope": slope,
        "p1db_dbm": p1db,
        "vmax_v": float(volts),
        "gain_db": one_gain[0],
        "abs_max_dbm": abs_max,
        "abs_max_below_sweep": int(below),
        "abs_max_above_sweep": int(above),
        "band_code": trim.band_code,
        "bias_code": trim.bias_code,
        "op_err_pct": 100 * max(err_trim_run, err_trim, err_meas),
    }


def main():
    dut.bench_main("iip3", measure)


if __name__ == "__main__":
    main()
