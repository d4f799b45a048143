"""Run an ngspice deck in batch mode in its run folder, and read what it wrote.

Every run is one ngspice process on one thread (`set num_threads=1`). The sign-off sets
SPICE_USERINIT_DIR to its own start-up file; without it, a .spiceinit is written into the run folder.
No run is bounded in seconds. ngspice has no total step limit (its ITL5 is not implemented), so the
benches bound each run by counts: the transient's largest step, the iteration limits (itl1, itl4)
and ngspice's own abort on a time step that gets too small; `run` checks the row count afterwards.

A run fails (raises NgspiceError or a subclass) on: a non-zero exit, an error line, a failed
`meas` (ngspice keeps the old value and says so only in the log), the transient operating-point
fallback (R10), an output file that is missing, empty or garbled, and more rows than allowed.

The deck stack of the macro is written by `write_stack`: $SIGNOFF_HEADER (models, corner, seed,
temperature), $SIGNOFF_NETLIST (kolvar_core with band and DAC, kolvar_bias), kolvar_macro's own lines
(spice/kolvar_macro.spice, with the bench's IREF monitor), spice/kolvar.spice.
Hand runs go through `signoff sim` too: without SIGNOFF_HEADER there is no stack.
"""
import fcntl
import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

# What ngspice 45 prints when the DC operating point fails and it falls back to a transient one
# (stderr, exit code 0; seen on a current source into a lone capacitor: "Kolvar benches: design and ngspice facts")
FALLBACK = "Transient op started"


class NgspiceError(RuntimeError):
    """ngspice failed, or said something that voids its results."""


class OpFallback(NgspiceError):
    """The operating point is ngspice's transient fallback, not a DC solution (R10)."""


class MeasureFailed(NgspiceError):
    """A `meas` found nothing; ngspice keeps the measure's old value silently."""


class OutputError(NgspiceError):
    """An output that is missing, empty, or has a line that does not parse as numbers."""


# (pattern, exception) in the order they are tried on each log line.
_VOIDING = [
    (re.compile(re.escape(FALLBACK)), OpFallback),
    (re.compile(r"^\s*meas\b.*\bfailed!", re.I), MeasureFailed),
    (re.compile(r"^\s*Error:\s*measure\b", re.I), MeasureFailed),
    (re.compile(r"\berror\b", re.I), NgspiceError),
    (re.compile(r"checkvalid|no such vector|not available", re.I), NgspiceError),
    (re.compile(r"timestep too small|aborted|interrupted|iteration limit reached", re.I),
     NgspiceError),
]


def check_log(text):
    """Raise on the first line of an ngspice log that voids the run; return the text."""
    if not text.strip():
        raise OutputError("ngspice log is empty")
    for line in text.splitlines():
        for pattern, error in _VOIDING:
            if pattern.search(line):
                raise error(f"ngspice: {line.strip()}")
    return text


def data_rows(text):
    """The 'No. of Data Rows' counts that ngspice printed, one per analysis."""
    return [int(n) for n in re.findall(r"No\. of Data Rows\s*:\s*(\d+)", text)]


def run(deck, rundir, max_rows=200_000, reuse=False):
    """Run `deck` (a file in `rundir`) with ngspice -b; return its log text (stdout + stderr).

    The log is also written to rundir/<deck stem>.log. Raises NgspiceError (or a subclass).
    With reuse=True, a run whose inputs equal, byte for byte, those of a run already made in this
    sign-off run is not simulated again: its outputs and log are copied (see reused_run)."""
    rundir = Path(rundir)
    env = dict(os.environ)
    if not env.get("SPICE_USERINIT_DIR"):
        (rundir / ".spiceinit").write_text(SPICEINIT)
        env["SPICE_USERINIT_DIR"] = str(rundir)
    if reuse:
        log = reused_run(deck, rundir, env, lambda: _simulate(deck, rundir, env))
    else:
        log = _simulate(deck, rundir, env)
    check_log(log)
    if not data_rows(log):
        raise OutputError(f"ngspice ran no analysis in {deck}")
    if max(data_rows(log)) > max_rows:
        raise NgspiceError(f"{deck}: {max(data_rows(log))} rows, more than the bound {max_rows}")
    return log


def _simulate(deck, rundir, env):
    done = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=rundir, env=env,
                          capture_output=True, text=True)
    log = done.stdout + "\n" + done.stderr
    (rundir / (Path(deck).stem + ".log")).write_text(log)
    if done.returncode != 0:
        raise NgspiceError(f"ngspice exit {done.returncode} on {deck}:\n{log[-2000:]}")
    check_log(log)
    return log


# --- reuse of a run whose inputs are those of a run already made (the trim of one die) ---------
#
# Within one sign-off run the same die is trimmed many times: every measure point of a corner (nine
# points, the same process corner and seed), the two mismatch rows' samples at tt (s21_mismatch and
# s21_mismatch_cold draw the same seeds), and the start-up bench's trim at each corner. The trim
# runs at 27 C, 1.8 V whatever the measure point, on a stack whose header is the sign-off's set to
# that point (kolvar.trim.trim_point_header): its runs' inputs are then the same files, byte for
# byte, and ngspice, run on the same inputs, gives the same outputs (it has no random draw that
# is not seeded in the header). Such a run is simulated once a sign-off run: the others copy its
# outputs and its log, and the bench decides on them as on its own (the same code, the same
# checks). The key is a digest of every input: the deck, every file that it includes, to the kit's
# model files (each include line stands for the digest of the file it names, so the run folder's
# own path does not count; comment lines do not count either), the start-up file, the ngspice
# program (path, size, time) and the environment variables that ngspice reads. Decks that load other files (source, pre_osdi, shell,
# codemodel) are never reused. The store lives in the sign-off run's own output folder
# ($SIGNOFF_DIR/../../reused_runs), which every sign-off run empties first; outside the sign-off
# (no SIGNOFF_DIR) nothing is reused.

REUSE_STORE = "reused_runs"
_INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)(?:\s+(\S+))?\s*$", re.I)
_LOADS = re.compile(r"^\s*(source|pre_osdi|shell|codemodel|osdi|load)\b", re.I)
_digests = {}


class _NotReusable(Exception):
    """A run whose inputs cannot all be named: it is simulated, never reused."""


def reuse_store():
    """The folder of reusable runs of this sign-off run, or None outside the sign-off."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        return None
    return Path(folder).resolve().parents[1] / REUSE_STORE


def _resolve(name, including, rundir):
    """The file that an include line names, as ngspice looks for it: as given when absolute, else
    beside the including file, in the run folder, in the project's root (the sign-off's
    sourcepath)."""
    name = name.strip("'\"")
    path = Path(name)
    for candidate in ([path] if path.is_absolute() else
                      [including.parent / path, rundir / path, ROOT / path]):
        if candidate.is_file():
            return candidate.resolve()
    raise _NotReusable(f"{including}: no file {name}")


def input_digest(path, rundir):
    """Digest of a deck or an included file: its lines but comments (a `*` in the first column:
    ngspice reads nothing there, and the sign-off's files name the bench and the point in them),
    each include line replaced by the digest of the file it names (and the library section it
    takes). Raises _NotReusable on a line that loads a file some other way, or an include that
    names no file."""
    path = Path(path).resolve()
    stat = path.stat()
    memo = (path, stat.st_size, stat.st_mtime_ns)
    if memo in _digests:
        return _digests[memo]
    lines, leaf = [], True
    for line in path.read_text(errors="surrogateescape").splitlines():
        if line.startswith("*"):
            continue
        if _LOADS.match(line):
            raise _NotReusable(f"{path}: {line.strip()}")
        m = _INCLUDE.match(line)
        if not m and re.match(r"\s*\.(include|inc|lib)\b", line, re.I):
            raise _NotReusable(f"{path}: an include line that names no plain file: {line.strip()}")
        if m and (m.group(1).lower() != "lib" or m.group(3)):   # `.lib NAME` alone opens a section
            target = _resolve(m.group(2), path, rundir)
            lines.append(f".include {input_digest(target, rundir)} {m.group(3) or ''}")
            leaf = False
        else:
            lines.append(line)
    digest = hashlib.sha256("\n".join(lines).encode("utf-8", "surrogateescape")).hexdigest()
    if leaf:            # a file that includes others is digested again each time: they may change
        _digests[memo] = digest
    return digest


def run_key(deck, rundir, env):
    """The digest of every input of a run of `deck` in `rundir` (see above)."""
    rundir = Path(rundir)
    program = shutil.which("ngspice", path=env.get("PATH"))
    if program is None:
        raise _NotReusable("no ngspice on PATH")
    stat = Path(program).stat()
    spiceinit = Path(env["SPICE_USERINIT_DIR"], ".spiceinit")
    parts = ["kolvar reuse 1", f"{program} {stat.st_size} {stat.st_mtime_ns}",
             spiceinit.read_text() if spiceinit.is_file() else "",
             *sorted(f"{k}={v}" for k, v in env.items()
                     if k.upper().startswith(("SPICE", "NGSPICE")) and k != "SPICE_USERINIT_DIR"),
             Path(deck).name, input_digest(rundir / Path(deck).name, rundir)]
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()


def _files(rundir):
    return {p.name: (p.stat().st_mtime_ns, p.stat().st_size) for p in Path(rundir).iterdir()
            if p.is_file()}


def reused_run(deck, rundir, env, simulate):
    """Run `simulate()` (the ngspice run of `deck` in `rundir`) once for its inputs in this
    sign-off run: the first run with these inputs simulates and stores the files it wrote (its
    outputs and log); a run with the same inputs waits for it (a lock on the key), then copies
    them into its own folder, writes `<deck stem>.reused` saying from where, and returns the log.
    A run that fails stores nothing, so the next one simulates again. Outside the sign-off, or
    for a deck whose inputs cannot all be named, it simulates."""
    store = reuse_store()
    try:
        key = run_key(deck, rundir, env) if store is not None else None
    except (_NotReusable, OSError):
        key = None
    if key is None:
        return simulate()
    store.mkdir(parents=True, exist_ok=True)
    stem = Path(deck).stem
    entry = store / key
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (entry / "origin").is_file():
            names = (entry / "outputs").read_text().split()
            for name in names:
                shutil.copyfile(entry / name, Path(rundir) / name)
            (Path(rundir) / f"{stem}.reused").write_text(
                f"{deck}: inputs (digest {key}) equal to those of the run in "
                f"{(entry / 'origin').read_text().strip()}: its outputs {' '.join(names)} are "
                "copied from there (kolvar.ngspice.reused_run)\n")
            return (Path(rundir) / f"{stem}.log").read_text()
        before = _files(rundir)
        log = simulate()
        after = _files(rundir)
        names = sorted(n for n, seen in after.items() if before.get(n) != seen)
        partial = store / f"{key}.{os.getpid()}"
        partial.mkdir()
        for name in names:
            shutil.copyfile(Path(rundir) / name, partial / name)
        (partial / "outputs").write_text("\n".join(names) + "\n")
        (partial / "origin").write_text(f"{Path(rundir).resolve()}\n")
        os.rename(partial, entry)
        return log


def read_wrdata(path, columns=None, appended=False):
    """Read a `wrdata` file written with wr_singlescale and wr_vecnames.

    Returns {name: column} with complex vectors joined (ngspice writes re and im under the same
    name). A repeated header line is accepted only with appended=True, for a file that a deck
    writes on purpose one analysis at a time with `set appendwrite` (the trim's S21 table);
    elsewhere it means two runs in one file and fails (R24). Raises OutputError on a missing or
    empty file, or on any line that is not all numbers."""
    path = Path(path)
    if not path.is_file():
        raise OutputError(f"{path}: no such output")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 2:
        raise OutputError(f"{path}: empty output")
    if not rows_ok(lines[0]):
        raise OutputError(f"{path}:1: not a header of vector names: {lines[0].strip()!r}")
    names = lines[0].split()
    rows = []
    for n, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if fields == names:
            if not appended:
                raise OutputError(f"{path}:{n}: the header again: two runs written to one file")
            continue
        if len(fields) != len(names):
            raise OutputError(f"{path}:{n}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(f) for f in fields])
        except ValueError:
            raise OutputError(f"{path}:{n}: not a number: {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise OutputError(f"{path}: nan or inf in the output")
    table, i = {}, 0
    while i < len(names):
        if i + 1 < len(names) and names[i + 1] == names[i]:
            table[names[i]] = data[:, i] + 1j * data[:, i + 1]
            i += 2
        else:
            table[names[i]] = data[:, i]
            i += 1
    for name in columns or []:
        if name not in table:
            raise OutputError(f"{path}: no column {name}")
    return table


def rows_ok(header):
    """A wrdata header names vectors; a line of numbers is no header."""
    return all(not re.fullmatch(_NUMBER, f) for f in header.split())


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_prints(text, names):
    """Values of `name = number` lines (ngspice `print` or `echo`) for each name in `names`.

    The last line of each name counts. Raises OutputError when a name is missing or its value is
    not a number."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M | re.I)
        if not found:
            raise OutputError(f"ngspice printed no {name}")
        if not re.fullmatch(_NUMBER, found[-1].rstrip(",")):
            raise OutputError(f"ngspice printed {name} = {found[-1]!r}, not a number")
        values[name] = float(found[-1].rstrip(","))
    return values


def write_stack(rundir, netlist=None, header=None):
    """Write rundir/stack.spice: the sign-off header and netlist, then the macro's top level.

    The run always simulates its own copy of the netlist (rundir/cells.spice), with M2's gate split
    from VC through RVC (split_vc: the estimate of VC's wiring, which a C-only extraction drops).
    `netlist`, a function of the sign-off netlist's text, changes that copy first: the start-up
    bench's monitor and reference run, the iip3 bench's schematic core. `header`, a function of the
    sign-off header's text, gives the run its own copy of the header (rundir/header.spice): the
    trim's, at the trim point (kolvar.trim.trim_point_header). Returns (header, netlist file used,
    top level).
    Raises NgspiceError when SIGNOFF_HEADER or SIGNOFF_NETLIST is unset or names no file."""
    files = []
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(var)
        if not value:
            raise NgspiceError(
                f"{var} is not set: run the benches through the sign-off, e.g. from the project "
                "root: signoff sim signoff/kolvar.toml sp --corner tt --at temp=27 --at vdd=1.8")
        if not Path(value).is_file():
            raise NgspiceError(f"{var} = {value}: no such file")
        files.append(Path(value).resolve())
    if header is not None:
        own_header = Path(rundir, "header.spice").resolve()
        own_header.write_text(header(files[0].read_text()))
        files[0] = own_header
    text = files[1].read_text()
    own = Path(rundir, "cells.spice").resolve()
    own.write_text(split_vc(netlist(text) if netlist is not None else text))
    files[1] = own
    macro = Path(rundir, "macro.spice").resolve()
    macro.write_text(macro_with_monitor((ROOT / "spice" / "kolvar_macro.spice").read_text()))
    files += [macro, ROOT / "spice" / "kolvar.spice"]
    lines = ["* The macro's deck stack: sign-off header, the run's own copy of the sign-off netlist,"
             " kolvar_macro with its IREF monitor, top level."]
    lines += [f".include {f}" for f in files]
    Path(rundir, "stack.spice").write_text("\n".join(lines) + "\n")
    return files


def macro_with_monitor(text):
    """kolvar_macro's own lines (the .subckt kolvar_macro block of spice/kolvar_macro.spice, without
    the file's .include lines: the sign-off netlist holds the core and the bias) with a 0 V monitor
    between the core's IREF and the bias's: the bias's IREF port moves to node irb, and
    `VIREF IREF irb 0` joins them, so i(v.xdut.xmacro.viref) is IREF, the current the bias sinks.
    Raises NgspiceError when the file holds no kolvar_macro block or no single Xbias line on IREF."""
    block, inside = [], False
    for line in text.splitlines():
        head = line.split()
        low = [h.lower() for h in head]
        if len(low) > 1 and low[0] == ".subckt" and low[1] == "kolvar_macro":
            inside = True
        if inside:
            block.append(line)
            if low and low[0] == ".ends":
                break
    if not block or not block[-1].lower().startswith(".ends"):
        raise NgspiceError("spice/kolvar_macro.spice holds no whole .subckt kolvar_macro")
    bias = [i for i, line in enumerate(block) if line.split() and line.split()[0].lower() == "xbias"]
    if len(bias) != 1 or block[bias[0]].split()[1].lower() != "iref":
        raise NgspiceError("kolvar_macro has no single Xbias line with IREF as its first port")
    head = block[bias[0]].split()
    head[1] = "irb"
    block[bias[0]] = " ".join(head)
    block.insert(bias[0] + 1, "VIREF IREF irb 0   $ the bench's IREF monitor "
                 "(kolvar.ngspice.macro_with_monitor)")
    return "* kolvar_macro (spice/kolvar_macro.spice) with the bench's IREF monitor\n" + \
        "\n".join(block) + "\n"


def split_vc(text):
    """The netlist with the cascode M2's gate moved from VC to a node of its own, vc_m2, joined to
    VC by `RVC vc vc_m2 {rvc}` inside .subckt kolvar_core: the top level's estimate (the parameter
    rvc in spice/kolvar.spice, with its calculation) of the wiring between VC's decoupling and M2's
    fingers, which the capacitance-only extraction drops (review R26), as RGATE and RSTRAP carry
    the gate's and the source's. M2 is every nfet of kolvar_core whose gate is vc and whose drain or
    source is D (132 fingers in the extraction, XM2 in the schematic); XMRC shares VC but not D.
    Raises NgspiceError when kolvar_core has no such device, or already has vc_m2."""
    out, inside, moved = [], False, 0
    for line in text.splitlines():
        head = line.split()
        low = [h.lower() for h in head]
        if len(low) > 1 and low[0] == ".subckt" and low[1] == "kolvar_core":
            inside = True
        elif inside and low and low[0] == ".ends":
            out.append("RVC vc vc_m2 {rvc}   $ split_vc: VC's wiring to M2's gates (spice/kolvar.spice)")
            inside = False
        elif inside and len(low) > 5 and low[0].startswith("x") and "nfet" in low[5]:
            if "vc_m2" in low[1:5]:
                raise NgspiceError("kolvar_core already has a node vc_m2: split_vc ran twice")
            if low[2] == "vc" and "d" in (low[1], low[3]):
                head[2] = "vc_m2"
                line = " ".join(head)
                moved += 1
        out.append(line)
    if moved == 0:
        raise NgspiceError("split_vc: kolvar_core has no nfet with its gate on vc and D on its drain "
                           "or source (M2): the netlist is not the core's")
    return "\n".join(out) + "\n"


def schematic_core(text):
    """The sign-off netlist with kolvar_core (and its band bank and DAC) as drawn in the schematic,
    spice/kolvar_core.spice with its included files, in place of whatever the netlist holds for
    them (the extracted core): for rows that the specification takes on the schematic (IIP3)."""
    cells = ("kolvar_core", "kolvar_band", "kolvar_dac")
    kept, skip = [], False
    for line in text.splitlines():
        head = line.split()
        if len(head) > 1 and head[0].lower() == ".subckt" and head[1].lower() in cells:
            skip = True
        if not skip:
            kept.append(line)
        elif head and head[0].lower() == ".ends":
            skip = False
    if len(kept) == len(text.splitlines()):
        raise NgspiceError("the sign-off netlist holds no .subckt kolvar_core")

    def inline(path):
        out = [f"* {path.name} (schematic), inlined by kolvar.ngspice.schematic_core"]
        for line in path.read_text().splitlines():
            m = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
            out += inline(path.parent / m.group(1)) if m else [line]
        return out
    return "\n".join(kept + inline(ROOT / "spice" / "kolvar_core.spice")) + "\n"


def run_dir(name):
    """A fresh folder for one bench's runs: $SIGNOFF_DIR/<name>, else build/<name>."""
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build")
    path = base / name
    path.mkdir(parents=True, exist_ok=True)
    return path
