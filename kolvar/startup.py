"""The start-up bench: trim the die, then supply ramps, power-down and its release, codes frozen.

    python3 -m kolvar.startup   (a sign-off command bench: SIGNOFF_* set, run from the project root)

Runs, all on the die of $SIGNOFF_HEADER:
  trim/       benches/trim.cir         the tester's trim at 27 C, 1.8 V (kolvar/trim.py)
  events/     benches/startup.cir      the sign-off netlist with a 0 V monitor in the start-up
                                       branch's ground return; op, 1 us and 100 us supply ramps, a
                                       power-down cycle, op in power-down at the frozen codes, the
                                       band bank's end codes
  reference/  benches/startup_ref.cir  the sign-off netlist with the start-up branch removed and
                                       the loop kicked on by an ideal current pulse

The start-up branch is kolvar_bias's XSTART: its instance line in the schematic, or, in a flat
extraction of the drawn bias, every device with a terminal on one of its xstart_* nets (with the
capacitances on those nets).

start_ratio (R9) is IREF settled after each event (1 us ramp, 100 us ramp, PD release) over IREF
settled in the reference run, printed once per event. A kick that leaves the loop off leaves no
reference, and the bench exits non-zero. pd_ua is the supply current of the operating point with
PD = 1 at the frozen codes (R6): the settled value (in power-down the cascode node between M1 and
M2 is held by leakage alone, and a transient reaches that value only slowly). The RF ports' DC
in power-down is read 23 to 25 us after PD rose. The operating-point check (R10) is printed as
op_err_pct and judged by the project's row op_start rather than ending the run: a die that does
not start from a ramp disagrees with its operating point, and the start row must still see its
start_ratio (R9).
Prints only figure lines; exits non-zero on any other failure.
"""
import re

import numpy as np

from kolvar import dut
from kolvar.ngspice import NgspiceError, read_prints, read_wrdata, run, run_dir
from kolvar.trim import run_trim

PORT_BIAS_V = 0.9           # the fixture ties each RF port to 0.9 V through 10 kOhm
KICK = "IKICK VSS kick PULSE(0 10u 10u 10n 10n 2u 1)"   # +10 uA into kick, 2 us, from 10 us
KICK_MIN_A = 1e-6           # a loop that was kicked on carries IREF of several uA; off, pA to nA
PD_PORT_WINDOW = (43e-6, 45e-6)   # the ports' DC in power-down: PD rises at 20 us, falls at 45 us


def bias_body(text):
    """(lines, first, end) of the one .subckt kolvar_bias in the netlist: lines[first] is its
    .subckt line, lines[end] its .ends."""
    lines = text.split("\n")
    body = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt kolvar_bias ")]
    if len(body) != 1:
        raise NgspiceError("the netlist holds no single .subckt kolvar_bias")
    end = next((i for i in range(body[0], len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise NgspiceError("kolvar_bias has no .ends")
    return lines, body[0], end


def start_branch(text):
    """(lines, [(index, kind)]) of the start-up branch inside kolvar_bias: in the schematic, its one
    XSTART line (kind "sub"); in Magic's flat extraction, every device with a terminal on one of
    XSTART's inner nets, named xstart_* (kind "dev"), and every capacitor on those nets (kind "cap").
    Raises NgspiceError when there is neither, or both."""
    lines, first, end = bias_body(text)
    found = []
    for i in range(first + 1, end):
        fields = lines[i].split()
        if not fields or fields[0].startswith(("*", "+")):
            continue
        name = fields[0].lower()
        if name == "xstart":
            found.append((i, "sub"))
        elif name.startswith("x") and any(f.lower().startswith("xstart_") for f in fields[1:5]):
            found.append((i, "dev"))
        elif name.startswith("c") and any(f.lower().startswith("xstart_") for f in fields[1:3]):
            found.append((i, "cap"))
    kinds = {kind for _, kind in found}
    if not found or ("sub" in kinds and len(kinds) > 1) or [k for _, k in found].count("sub") > 1:
        raise NgspiceError("kolvar_bias holds no single start-up branch (one XSTART line, or "
                           f"devices on xstart_* nets): found {sorted(kinds) or 'none'}")
    if kinds == {"cap"}:
        raise NgspiceError("kolvar_bias has capacitors on xstart_* nets but no start-up device")
    return lines, found


def with_monitor(text):
    """The netlist with the start-up branch's ground return through VSUMON, a 0 V monitor: XSTART's
    VSS port (schematic), or the drain and source terminals on VSS of the branch's devices
    (extraction; their bodies stay on VSS)."""
    lines, found = start_branch(text)
    moved = 0
    for i, kind in found:
        fields = lines[i].split()
        if kind == "sub":
            if len(fields) != 7 or fields[4].upper() != "VSS":
                raise NgspiceError(f"XSTART's fourth port is not VSS: {lines[i]!r}")
            fields[4] = "vss_su"
            moved += 1
        elif kind == "dev":
            for k in (1, 3):
                if fields[k].upper() == "VSS":
                    fields[k] = "vss_su"
                    moved += 1
        lines[i] = " ".join(fields)
    if not moved:
        raise NgspiceError("the start-up branch has no terminal on VSS to monitor")
    last = max(i for i, _ in found)
    lines[last] += "\nVSUMON vss_su VSS 0   $ start-up branch's current (bench)"
    return "\n".join(lines)


def element_nets(fields):
    """The nets of one element line: a subcircuit instance's up to its model (the first field that
    starts with sky130_ or holds '='; else all but the last, the subcircuit's name), or an R, C, L,
    V or I line's first two."""
    if fields[0].lower().startswith("x"):
        for k, f in enumerate(fields[1:], 1):
            if "=" in f or f.lower().startswith("sky130_"):
                return fields[1:k]
        return fields[1:-1]
    return fields[1:3]


def without_start(text):
    """The netlist with the start-up branch removed (with the capacitors on its inner nets, in an
    extraction) and the kick pulse in its place. In an extraction, a net that the removal leaves
    with capacitors alone (no device, no port) would float at DC: its capacitors go too."""
    lines, found = start_branch(text)
    for i, _ in found:
        lines[i] = "* start-up branch removed (bench): " + lines[i]
    _, first, end = bias_body("\n".join(lines))
    live = {n.lower() for n in lines[first].split()[2:]}
    caps = []
    for i in range(first + 1, end):
        fields = lines[i].split()
        if not fields or fields[0].startswith(("*", "+")):
            continue
        if fields[0].lower().startswith("c"):
            caps.append(i)
        else:
            live.update(n.lower() for n in element_nets(fields))
    for i in caps:
        if any(n.lower() not in live for n in lines[i].split()[1:3]):
            lines[i] = "* start-up branch removed (bench; a net left with capacitors alone): " + lines[i]
    lines[found[0][0]] += "\n" + KICK + "   $ reference run: start-up branch removed (bench)"
    return "\n".join(lines)


def window(table, name, t0, t1):
    time = table["time"]
    inside = (time >= t0) & (time <= t1)
    if inside.sum() < 3:
        raise NgspiceError(f"fewer than 3 samples of {name} between {t0:g} and {t1:g} s")
    return float(np.mean(table[name][inside]))


def measure():
    t_meas, v_meas = dut.measure_point()
    base = run_dir("startup_bench")
    trim, err_trim_run = run_trim(base / "trim", strict_op=False)

    events = dut.prepare(base / "events", "startup.cir", "startup", trim, t_meas, v_meas,
                         netlist=with_monitor)
    log = run("startup.cir", events, max_rows=50_000)
    err_meas = dut.point_error(log, events, "meas")
    names = ("i(v.xdut.xmacro.viref)", "i(v.xdut.vcore)", "i(vdd)", "i(v.xdut.xmacro.xbias.vsumon)")
    # Each event is read at its fixed time (the last tenth of its run), settled or not.
    ramp1 = dut.settled(events / "ramp_meas.txt", names, strict=False)
    ramp100 = dut.settled(events / "ramp100.txt", names[:2], strict=False)
    pdcycle = dut.settled(events / "pdcycle.txt", names[:2], strict=False)
    ramp_table = read_wrdata(events / "ramp_meas.txt", ["time", "v(rfin)", "v(rfout)"])
    pd_table = read_wrdata(events / "pdcycle.txt", ["time", "v(rfin)", "v(rfout)"])

    reference = dut.prepare(base / "reference", "startup_ref.cir", "startup", trim, t_meas, v_meas,
                            netlist=without_start)
    run("startup_ref.cir", reference, max_rows=50_000)
    iref_ref = dut.settled(reference / "kick.txt", names[:2])["i(v.xdut.xmacro.viref)"]
    if iref_ref < KICK_MIN_A:
        raise NgspiceError(f"the kick left the loop off (IREF {iref_ref:.3g} A): no reference")

    shifts = [abs(ramp_table[n][-1] - PORT_BIAS_V) for n in ("v(rfin)", "v(rfout)")]
    shifts += [abs(window(pd_table, n, *PD_PORT_WINDOW) - PORT_BIAS_V) for n in ("v(rfin)", "v(rfout)")]

    ops = read_prints(log, ["pd_kept", "bank_f0_pd0", "bank_f7_pd0", "bank_f0_pd1", "bank_f7_pd1"])
    return [
        ("start_ratio", ramp1["i(v.xdut.xmacro.viref)"] / iref_ref),      # after a 1 us supply ramp
        ("start_ratio", ramp100["i(v.xdut.xmacro.viref)"] / iref_ref),    # after a 100 us supply ramp
        ("start_ratio", pdcycle["i(v.xdut.xmacro.viref)"] / iref_ref),    # after power-down is released
        ("iref_ua", 1e6 * ramp1["i(v.xdut.xmacro.viref)"]),
        ("iref_reference_ua", 1e6 * iref_ref),
        ("core_ma", 1e3 * ramp1["i(v.xdut.vcore)"]),
        ("power_mw", 1e3 * v_meas * ramp1["i(vdd)"]),
        ("pd_ua", 1e6 * ops["pd_kept"]),       # op, PD = 1, frozen codes: settled
        ("startup_branch_ua", 1e6 * ramp1["i(v.xdut.xmacro.xbias.vsumon)"]),
        ("port_dc_shift_mv", 1e3 * max(shifts)),
        ("bank_dc_delta_ua", 1e6 * abs(ops["bank_f0_pd0"] - ops["bank_f7_pd0"])),
        ("bank_pd_delta_ua", 1e6 * abs(ops["bank_f0_pd1"] - ops["bank_f7_pd1"])),
        ("band_code", trim.band_code),
        ("bias_code", trim.bias_code),
        ("op_err_pct", 100 * max(err_trim_run, err_meas)),
    ]


def main():
    dut.bench_main("startup", measure, fmt=".6g")


if __name__ == "__main__":
    main()
