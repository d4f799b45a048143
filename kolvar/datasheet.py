"""The datasheet: doc/datasheet.md with its plots (doc/datasheet/*.png) and Touchstone files
(build/datasheet/*.s2p), from the records of the last sign-off run only.

    make datasheet            (python3 -m kolvar.datasheet, after the layout and the R19 runs)

Inputs, all read from their run folders, none typed in:
- the sign-off run `signoff run signoff/kolvar.toml` in build/signoff/kolvar: report.json (its date
  and verdict), spec/values.csv and spec/table.md (every row), and the benches' run folders
  spec/<bench>/<point>/: command.log (the printed figures), command.log.cmd (the command), and the
  files each bench wrote (sp_meas.txt, sp_wide.txt, noise_meas.txt, the start-up transients, the
  iip3 tone record tones.txt with plan.json);
- the model bench's outputs in the same run, spec/model/<corner>/model_bench/ (s21_codes.csv,
  large_signal.csv, nf_codes.csv);
- the inductor-tolerance runs (R19) in build/signoff/kolvar.sim.inductors, which `make datasheet`
  runs when its stamp is missing;
- `make layout`'s Magic logs build/layout/macro.log, magic.log and magic_bias.log (the drawn macro's,
  core's and bias's sizes), the macro's LEF build/layout/kolvar_macro.lef (its pins) and
  doc/kolvar_macro_layout.png.

Each figure is marked with the netlist that made it, read from the run folder's own deck stack:
"extracted" where the run included the sign-off netlist with both drawn leaves, the core and the
bias, as Magic extracted them ("extracted core (bias from schematic)" if a run had the bias's
schematic), "schematic core" where the run replaced the core with its schematic
(kolvar.ngspice.schematic_core, the iip3 bench; the bias stays as the sign-off netlist has it).

Any input that is missing or does not parse stops the datasheet (exit 1) with the file and the
command that makes it; nothing is written then. No figure is ever written as a zero or a blank.
"""
import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from kolvar import iip3
from kolvar.inductors import design_values
from kolvar.measure import band, db20, mu, nf_db, read_sp
from kolvar.ngspice import ROOT, NgspiceError, read_wrdata

CONFIG = ROOT / "signoff" / "kolvar.toml"
RUN = ROOT / "build" / "signoff" / "kolvar"
INDUCTORS = ROOT / "build" / "signoff" / "kolvar.sim.inductors"
LAYOUT_LOG = ROOT / "build" / "layout" / "macro.log"
LAYOUT_PNG = ROOT / "doc" / "kolvar_macro_layout.png"
MACRO_LEF = ROOT / "build" / "layout" / "kolvar_macro.lef"
CELL_LOGS = {"kolvar_core": ROOT / "build" / "layout" / "magic.log",
             "kolvar_bias": ROOT / "build" / "layout" / "magic_bias.log"}
DOC = ROOT / "doc" / "datasheet.md"
PLOTS = ROOT / "doc" / "datasheet"
TOUCHSTONE = ROOT / "build" / "datasheet"

BAND_LO, BAND_HI, F_CENTRE = 1.83e9, 2.17e9, 2.0e9
SETTLE = 0.01              # start-up time: the current within 1% of its settled value, for good
INDUCTOR_POINT = (-40.0, 1.62)
RETURNS_POINT = INDUCTOR_POINT      # the returns rows' point (signoff/kolvar.toml), where S21 is least
INDUCTOR_CORNERS = ("tt", "ss")
RETURNS_CASES = {"gnd_0p1": "ground return 0.1 nH", "ls_m10": "Ls -10%", "ls_p10": "Ls +10%"}

SIGNOFF_CMD = "signoff run signoff/kolvar.toml"
MAKES_SIGNOFF = f"`make signoff` makes it ({SIGNOFF_CMD}, after the core's run; 15+ minutes)"
MAKES_MODEL = ("the model bench makes it in the sign-off run: `make model`, then `make signoff` "
               "(the model and its bench stand on signoff/pending until built)")
INDUCTORS_CMD = ("signoff sim signoff/kolvar.toml inductors --corner tt,ss --at temp=-40 "
                 "--at vdd=1.62 --samples 0 -j 2 --out build/signoff/kolvar.sim.inductors")
MAKES_INDUCTORS = f"`make datasheet` runs it when its stamp is missing: {INDUCTORS_CMD}"
MAKES_LAYOUT = "`make layout` makes it"
MAKES_LAYOUT_PNG = "`make layout-png` makes it"

# The macro's pins (spice/kolvar.spice, .subckt kolvar): direction and meaning. The datasheet fails
# when the netlist's port list differs from these keys, so the table cannot drift from the netlist.
PINS = {
    "RF_IN": ("input, RF", "50 ohm input, 1.83 to 2.17 GHz; to the core's gate pin G through the "
                           "off-core Lg; DC-free (project row port_dc)"),
    "RF_OUT": ("output, RF", "50 ohm output: the capacitive tap C1 from the output tank; DC-free "
                             "(project row port_dc)"),
    "VDD": ("supply", "1.8 V, 1.62 to 1.98 V; feeds the cascode through the off-core Ld"),
    "VSS": ("ground", "ground: the return of the off-core Ls (the pad beside S), and of Ld's "
                      "decoupling and the RF_OUT load (the pad between RF_OUT and D, review R32); "
                      "the ports' ground should join it with little inductance (the macro holds "
                      "0.1 nH: Ground return)"),
    "PD": ("input, logic", "power-down: VDD turns the core, its bias and the DAC off; VSS in operation"),
    "B3": ("input, logic", "bias code B, most significant bit"),
    "B2": ("input, logic", "bias code B"),
    "B1": ("input, logic", "bias code B"),
    "B0": ("input, logic", "bias code B, least significant bit (B sets the core current in "
                           "proportion to 2 + B: one code adds 1 / (2 + B) of it)"),
    "F2": ("input, logic", "band code F, most significant bit"),
    "F1": ("input, logic", "band code F"),
    "F0": ("input, logic", "band code F, least significant bit (F adds output-tank capacitance: "
                           "F = 0 puts the gain peak highest)"),
}
INDUCTOR_PLACES = {
    "lg": ("Lg", "RF_IN to the macro's G pad (the top level puts RGATE, the gate-resistance "
                 "estimate, and G's route in series)"),
    "ls": ("Ls", "the macro's S pad (M1's source; RSTRAP and S's route in series) to VSS"),
    "ld": ("Ld", "VDD to the macro's D pad (the output tank; D's route in the macro, 0.120 nH, in "
                 "series)"),
}
# The model bench's outputs (its contract with this datasheet): file, columns, rows.
MODEL_FILES = {
    "s21_codes.csv": ["band", "bias", "s21_circuit_db", "s21_model_db", "err_db"],
    "large_signal.csv": ["bias", "band", "iip3_circuit_dbm", "iip3_model_dbm", "p1db_circuit_dbm",
                         "p1db_model_dbm"],
    "nf_codes.csv": ["band", "bias", "nf_circuit_db", "nf_model_db"],
}
# What the model bench's circuit is (the model bench's description: S21 and NF against the
# extracted core, the large-signal runs on the schematic core, as the specification takes IIP3).
MODEL_NETLIST = {
    "s21_err_db": "model against the extracted core",
    "iip3_err_db": "model against the schematic core",
    "p1db_err_db": "model against the schematic core",
}


class DatasheetError(RuntimeError):
    """An input of the datasheet is missing, does not parse, or contradicts another."""


# --- small helpers --------------------------------------------------------------------------------


def rel(path):
    """A path as the project names it (relative to the project's root when inside it)."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def need(path, makes):
    """The path, or DatasheetError naming it and the command that makes it."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{rel(path)}: missing; {makes}")
    return path


def num(x, fmt=".4g", zero_ok=False):
    """A figure as text. A value that is not finite fails, and so does an exact zero unless the
    caller says that zero is the figure: no placeholder ever reaches the datasheet."""
    x = float(x)
    if not math.isfinite(x):
        raise DatasheetError(f"a figure is not finite ({x})")
    if x == 0 and not zero_ok:
        raise DatasheetError("a figure is exactly zero where a measured value is expected")
    text = f"{x:{fmt}}"
    return "0" if text.strip("-+0.") == "" else text


def fnum(text, where):
    """A number read from a file; DatasheetError naming the file otherwise."""
    try:
        x = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(x):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return x


def temp_text(t):
    return f"{t:g} C"


def vdd_text(v):
    return f"{v:g} V"


# --- the sign-off configuration -------------------------------------------------------------------


def load_config(path=CONFIG):
    """(corners, specs) of the sign-off configuration with its included limits: corners as
    {name: {"temp": C, "vdd": V}}, specs as a list of the [[spec]] tables in order."""
    path = need(path, "it is the project's sign-off configuration")
    data = tomllib.loads(path.read_text())
    included = []
    for inc in [data.get("include")] if isinstance(data.get("include"), str) else data.get("include", []):
        included.append(tomllib.loads(need(ROOT / inc, "it is the locked limits' copy").read_text()))
    corners, specs = {}, []
    for part in included + [data]:
        for c in part.get("corner", []):
            corners[c["name"]] = {"temp": float(c["temp"]), "vdd": float(c["vdd"])}
        specs += part.get("spec", [])
    for name in ("tt", "ss", "ff"):
        if name not in corners:
            raise DatasheetError(f"{rel(path)}: no corner {name}")
    return corners, specs


# --- the sign-off run's tables --------------------------------------------------------------------

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


def read_values(path):
    """spec/values.csv: a list of {"row", "where", "value" (float), "unit"}. Fails on a missing or
    empty file, a wrong header, or a value that is not a finite number."""
    path = need(path, MAKES_SIGNOFF)
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames != VALUE_COLUMNS:
            raise DatasheetError(f"{rel(path)}: header {reader.fieldnames}, not {VALUE_COLUMNS}")
        rows = []
        for n, r in enumerate(reader, start=2):
            if None in r or any(r[c] is None for c in VALUE_COLUMNS):
                raise DatasheetError(f"{rel(path)}:{n}: not {len(VALUE_COLUMNS)} fields")
            rows.append({"row": r["row"], "where": r["where"], "unit": r["unit"],
                         "value": fnum(r["value"], f"{rel(path)}:{n}")})
    if not rows:
        raise DatasheetError(f"{rel(path)}: no rows")
    return rows


def read_table(path):
    """spec/table.md: a list of {column: text} in the table's order. Fails on a missing file, a
    wrong header or a row with a different number of cells."""
    path = need(path, MAKES_SIGNOFF)
    lines = [ln.strip() for ln in path.read_text().splitlines() if ln.strip()]

    def cells(line, n):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{rel(path)}:{n}: not a table line: {line!r}")
        return [c.strip() for c in line[1:-1].split("|")]
    if len(lines) < 3:
        raise DatasheetError(f"{rel(path)}: no rows")
    head = cells(lines[0], 1)
    if head != TABLE_COLUMNS:
        raise DatasheetError(f"{rel(path)}: header {head}, not {TABLE_COLUMNS}")
    rows = []
    for n, line in enumerate(lines[2:], start=3):
        c = cells(line, n)
        if len(c) != len(head):
            raise DatasheetError(f"{rel(path)}:{n}: {len(c)} cells, header has {len(head)}")
        rows.append(dict(zip(head, c)))
    return rows


def read_report(path):
    """report.json: (date of the run, verdict). The date is the file's own time (UTC)."""
    path = need(path, MAKES_SIGNOFF)
    try:
        report = json.loads(path.read_text())
        verdict = report["verdict"]
        report["checks"]["spec"]["items"]
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{rel(path)}: not a sign-off report ({error})") from None
    date = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d")
    return date, verdict


WHERE = re.compile(r"^(?P<corner>[a-z]+)(?: temp=(?P<temp>-?[\d.]+) vdd=(?P<vdd>[\d.]+))?"
                   r"(?: sample (?P<sample>\d+))?(?P<rest>,.*)?$")


def parse_where(where):
    """A values.csv `where`: {"corner", "temp", "vdd", "sample", "rest"} (temp and vdd as given)."""
    m = WHERE.match(where.strip())
    if not m:
        raise DatasheetError(f"values.csv: a where that does not parse: {where!r}")
    return m.groupdict()


def where_text(where, corners):
    """A `where` in words: 'ss, 105 C, 1.62 V', 'tt, sample 19', a bare corner with its point."""
    if not where:
        return ""
    w = parse_where(where)
    parts = [w["corner"]]
    if w["temp"] is not None:
        parts += [temp_text(float(w["temp"])), vdd_text(float(w["vdd"]))]
    elif w["sample"] is None and w["rest"] is None and w["corner"] in corners:
        c = corners[w["corner"]]
        parts[0] += f" ({temp_text(c['temp'])}, {vdd_text(c['vdd'])})"
    if w["sample"] is not None:
        parts.append(f"sample {w['sample']}")
    if w["rest"]:
        return ", ".join(parts) + w["rest"]
    return ", ".join(parts)


def where_folder(where):
    """The run folder's name of a `where` (a glob for a statistic over samples)."""
    w = parse_where(where)
    name = w["corner"]
    if w["temp"] is not None:
        name += f"_temp_{w['temp']}_vdd_{w['vdd']}"
    if w["sample"] is not None:
        name += f"_sample_{w['sample']}"
    elif w["rest"] and "sample" in w["rest"]:
        name += "_sample_*"
    return name


# --- a bench's run folder -------------------------------------------------------------------------


def read_figures(path):
    """The `name = number` lines of a bench's command.log: {name: [values in order]}. Other lines
    (a bench's remarks on stderr) are skipped; a log without a figure fails."""
    path = need(path, MAKES_SIGNOFF)
    figures = {}
    for n, line in enumerate(path.read_text().splitlines(), start=1):
        m = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if m:
            figures.setdefault(m.group(1), []).append(fnum(m.group(2), f"{rel(path)}:{n}"))
    if not figures:
        raise DatasheetError(f"{rel(path)}: no figure printed (the bench failed?)")
    return figures


def read_command(path):
    """The bench's command from command.log.cmd (`cd ... && bash ... -c 'COMMAND'`)."""
    text = need(path, MAKES_SIGNOFF).read_text().strip()
    m = re.search(r"-c '([^']+)'\s*$", text)
    if not m and not text:
        raise DatasheetError(f"{rel(path)}: empty")
    return m.group(1) if m else text


def netlist_label(text, where):
    """What a run simulated, from the text of the netlist it included: 'extracted core (bias from
    schematic)', 'extracted' (both extracted) or 'schematic core'."""
    if "inlined by kolvar.ngspice.schematic_core" in text:
        return "schematic core"
    if not re.search(r"^\.subckt\s+kolvar_core\b", text, re.M | re.I):
        raise DatasheetError(f"{where}: holds no kolvar_core")
    if not re.search(r"^\.subckt\s+kolvar_bias\b", text, re.M | re.I):
        raise DatasheetError(f"{where}: holds no kolvar_bias")
    core = bool(re.search(r"^\*\s*kolvar_core, extracted by Magic", text, re.M))
    bias = bool(re.search(r"^\*\s*kolvar_bias, extracted by Magic", text, re.M))
    if core:
        return "extracted" if bias else "extracted core (bias from schematic)"
    return "schematic core"


def stack_label(stack, base):
    """The netlist label of one ngspice run folder, from its stack.spice (kolvar.ngspice.
    write_stack: header, netlist, kolvar_macro's own lines, top level): the second include is the
    netlist (the sign-off's cells.spice or the run's own copy). Its absolute path is mapped into
    `base` (the sign-off folder that holds spec/), so a copied run reads its own files."""
    stack = need(stack, MAKES_SIGNOFF)
    includes = re.findall(r"^\.include\s+(\S+)", stack.read_text(), re.M | re.I)
    if len(includes) != 4:
        raise DatasheetError(f"{rel(stack)}: {len(includes)} includes, not header, netlist, "
                             "macro, top")
    parts = Path(includes[1]).parts
    if "spec" not in parts:
        raise DatasheetError(f"{rel(stack)}: the netlist {includes[1]} is outside a sign-off run")
    local = Path(base, *parts[len(parts) - 1 - parts[::-1].index("spec"):])
    return netlist_label(need(local, MAKES_SIGNOFF).read_text(), rel(local))


POINT = re.compile(r"^(?P<corner>[a-z]+)_temp_(?P<temp>-?[\d.]+)_vdd_(?P<vdd>[\d.]+)$")


def point_folder(bench_dir, corner, temp, vdd, makes=MAKES_SIGNOFF):
    """The run folder of `corner` at temp and vdd under a bench's folder: <corner>_temp_T_vdd_V
    (T and V as the sign-off wrote them, 27 or 27.0), else <corner> for a bench that runs at the
    corner's own point only."""
    bench_dir = need(bench_dir, makes)
    found = []
    for child in bench_dir.iterdir():
        m = POINT.match(child.name)
        if m and m["corner"] == corner and math.isclose(float(m["temp"]), temp) \
                and math.isclose(float(m["vdd"]), vdd):
            found.append(child)
    if not found and (bench_dir / corner).is_dir():
        found = [bench_dir / corner]
    if len(found) != 1:
        raise DatasheetError(f"{rel(bench_dir)}: {len(found)} run folders of {corner} at "
                             f"{temp:g} C, {vdd:g} V; {makes}")
    return found[0]


@dataclass
class Run:
    """One bench run (one corner and point) of a sign-off or `signoff sim` folder."""
    bench: str
    corner: str
    temp: float
    vdd: float
    folder: Path
    command: str
    figures: dict
    netlist: str
    sim_command: str = ""        # the `signoff sim` command of a run outside the sign-off run

    def figure(self, name):
        values = self.figures.get(name)
        if not values:
            raise DatasheetError(f"{rel(self.folder)}/command.log: no {name}")
        return values[-1]

    def code(self):
        return int(self.figure("band_code")), int(self.figure("bias_code"))

    def named(self):
        """The run in words: bench, command, corner and point, folder, netlist."""
        return (f"bench {self.bench} (`{self.command}`), {self.corner} at {temp_text(self.temp)}, "
                f"{vdd_text(self.vdd)}, {rel(self.folder)}, {self.netlist}")


def bench_run(base, bench, corner, temp, vdd, stack_dir, makes=MAKES_SIGNOFF):
    """The Run of `bench` at `corner` (temp, vdd) under base/spec/<bench>; stack_dir is the
    ngspice run folder (under the point folder) whose stack.spice names the netlist."""
    folder = point_folder(Path(base, "spec", bench), corner, temp, vdd, makes)
    return Run(bench=bench, corner=corner, temp=temp, vdd=vdd, folder=folder,
               command=read_command(folder / "command.log.cmd"),
               figures=read_figures(folder / "command.log"),
               netlist=stack_label(folder / stack_dir / "stack.spice", base))


# --- the electrical table -------------------------------------------------------------------------

BENCH_STACK = {"sp": "sp_bench/sp", "iip3": "iip3_bench/iip3", "startup": "startup_bench/events",
               "returns": "returns_gnd_0p1/sp"}


def electrical_rows(table, values, specs, corners, base):
    """Every row of the sign-off table with its limit, typical (tt, 27 C, 1.8 V), worst and where,
    status, netlist and run folder; checked against values.csv (the same run)."""
    by_about = {}
    for s in specs:
        by_about.setdefault(s["about"], []).append(s)
    tt = corners["tt"]
    out = []
    labels = {}
    for t in table:
        found = by_about.get(t["Row"], [])
        if len(found) != 1:
            raise DatasheetError(f"spec/table.md: the row {t['Row']!r} matches {len(found)} "
                                 f"[[spec]] rows of the configuration")
        spec = found[0]
        bench, fig = spec["figure"].split(".", 1)
        vals = [v for v in values if v["row"] == spec["name"]]
        unit = t["Unit"]
        row = {"name": spec["name"], "about": t["Row"], "limit": limit_text(t["Limit"], unit),
               "status": status_text(t["Status"]), "stretch": bool(spec.get("stretch"))}
        if not vals:
            if t["Worst"]:
                raise DatasheetError(f"spec/table.md: {spec['name']} has a worst value "
                                     f"({t['Worst']}) but values.csv has none")
            row.update(typical="not measured in this run", worst="not measured in this run",
                       where="", netlist=MODEL_NETLIST.get(fig, ""), run="")
            out.append(row)
            continue
        worst = fnum(t["Worst"], f"spec/table.md, row {spec['name']}")
        match = [v for v in vals if math.isclose(v["value"], worst, rel_tol=1e-4, abs_tol=1e-12)
                 and (not t["Where"] or v["where"] == t["Where"])]
        if not match:
            raise DatasheetError(f"spec/table.md: {spec['name']} worst {t['Worst']} at "
                                 f"{t['Where']!r} is not in values.csv: the two are not one run")
        typical = []
        for v in vals:
            w = parse_where(v["where"])
            if w["corner"] != "tt" or w["sample"] is not None or w["rest"]:
                continue
            if w["temp"] is None or (math.isclose(float(w["temp"]), tt["temp"])
                                     and math.isclose(float(w["vdd"]), tt["vdd"])):
                typical.append(v["value"])
        if typical:
            row["typical"] = " / ".join(sorted({typical_text(spec["name"], x, unit, fig)
                                                for x in typical}))
        else:
            row["typical"] = "not taken at tt, 27 C, 1.8 V"
        row["worst"] = f"{t['Worst']} {unit}".strip()
        row["where"] = where_text(t["Where"], corners)
        if bench == "model":
            row["netlist"] = MODEL_NETLIST.get(fig, "model")
            row["run"] = f"spec/model/{parse_where(t['Where'])['corner']}" if t["Where"] else ""
        else:
            if bench not in labels:
                labels[bench] = bench_labels(base, bench, values, specs)
            row["netlist"] = labels[bench]
            row["run"] = f"spec/{bench}/{where_folder(t['Where'])}" if t["Where"] else ""
            if row["run"] and "*" not in row["run"] and not (Path(base) / row["run"]).is_dir():
                raise DatasheetError(f"{rel(Path(base) / row['run'])}: the worst run's folder is "
                                     f"missing; {MAKES_SIGNOFF}")
        out.append(row)
    return out


def typical_text(name, x, unit, figure=""):
    """The typical value; the drift row is zero at its own trim point by its definition, and a
    code or a 0/1 flag (final_peak_reported) may be zero as measured."""
    if name == "s21_drift" and x == 0:
        return f"0 {unit} (the trim point itself)"
    flag = figure.endswith("_reported") or "code" in figure
    return f"{num(x, '.5g', zero_ok=flag)} {unit}".strip()


def bench_labels(base, bench, values, specs):
    """The one netlist label of all of a bench's runs in values.csv (it fails on a mix)."""
    names = {s["name"] for s in specs if s["figure"].split(".")[0] == bench}
    folders = {where_folder(v["where"]) for v in values if v["row"] in names}
    found = set()
    for name in sorted(folders):
        for folder in sorted(Path(base, "spec", bench).glob(name)):
            found.add(stack_label(folder / BENCH_STACK[bench] / "stack.spice", base))
    if len(found) != 1:
        raise DatasheetError(f"spec/{bench}: the runs simulated {sorted(found) or 'nothing'}, "
                             f"not one netlist")
    return found.pop()


def limit_text(limit, unit):
    if limit == "no limit":
        return "reported"
    return re.sub(r"(-?[\d.]+)", rf"\1 {unit}", limit).replace("  ", " ").strip() if unit else limit


def status_text(status):
    """The sign-off's status without its netlist wording: the datasheet's netlist column says
    what each row's runs simulated."""
    return re.sub(r" on the (schematic|extracted netlist|layout)", "", status)


# --- curves at the corners ------------------------------------------------------------------------


@dataclass
class Corner:
    name: str
    temp: float
    vdd: float
    sp: Run = None
    net: object = None           # skrf Network, 0.1 to 10 GHz
    wide: object = None          # skrf Network, 0.01 to 20 GHz
    nf_f: np.ndarray = None
    nf: np.ndarray = None
    startup: Run = None
    iip3: Run = None
    model: dict = field(default_factory=dict)
    model_folder: Path = None
    model_command: str = ""

    def label(self):
        return f"{self.name}, {temp_text(self.temp)}, {vdd_text(self.vdd)}"


def check_printed(run, name, value, tol):
    """A figure recomputed from a run's files must equal the one its bench printed."""
    printed = run.figure(name)
    if abs(printed - value) > tol:
        raise DatasheetError(f"{rel(run.folder)}: {name} from its files is {value:.6g}, the bench "
                             f"printed {printed:.6g}: the files are not this run's")


def read_corner_sp(c, base):
    run = bench_run(base, "sp", c.name, c.temp, c.vdd, BENCH_STACK["sp"])
    sp_dir = run.folder / "sp_bench"
    try:
        c.net = read_sp(need(sp_dir / "sp" / "sp_meas.txt", MAKES_SIGNOFF))
        c.wide = read_sp(need(sp_dir / "sp" / "sp_wide.txt", MAKES_SIGNOFF))
        noise = read_wrdata(need(sp_dir / "noise" / "noise_meas.txt", MAKES_SIGNOFF),
                            ["frequency", "inoise_spectrum"])
    except NgspiceError as error:
        raise DatasheetError(str(error)) from None
    c.nf_f, c.nf = noise["frequency"].real, nf_db(noise["inoise_spectrum"].real)
    inband = band(c.net, BAND_LO, BAND_HI)
    check_printed(run, "s21_min_db", float(db20(inband.s[:, 1, 0]).min()), 6e-4)
    check_printed(run, "s11_max_db", float(db20(inband.s[:, 0, 0]).max()), 6e-4)
    check_printed(run, "nf_max_db", float(np.max(c.nf)), 6e-4)
    check_printed(run, "mu_wide_min", float(mu(c.wide).min()), 6e-4)
    c.sp = run


def read_model(c, base):
    """The model bench's three tables of one corner, checked for shape."""
    folder = point_folder(Path(base, "spec", "model"), c.name, c.temp, c.vdd, MAKES_MODEL)
    c.model_folder = folder
    c.model_command = read_command(folder / "command.log.cmd")
    for name, columns in MODEL_FILES.items():
        path = need(folder / "model_bench" / name, MAKES_MODEL)
        with open(path, newline="") as f:
            reader = csv.DictReader(f)
            if reader.fieldnames != columns:
                raise DatasheetError(f"{rel(path)}: header {reader.fieldnames}, not {columns}")
            rows = []
            for n, r in enumerate(reader, start=2):
                if None in r or any(r[k] is None for k in columns):
                    raise DatasheetError(f"{rel(path)}:{n}: not {len(columns)} fields")
                rows.append({k: fnum(r[k], f"{rel(path)}:{n}") for k in columns})
        if not rows:
            raise DatasheetError(f"{rel(path)}: no rows; {MAKES_MODEL}")
        table = {k: np.array([r[k] for r in rows]) for k in columns}
        for k in ("band", "bias"):
            if not np.all(table[k] == np.round(table[k])):
                raise DatasheetError(f"{rel(path)}: {k} is not a whole code")
        c.model[name] = table
    s21 = c.model["s21_codes.csv"]
    codes = {(int(b), int(a)) for b, a in zip(s21["band"], s21["bias"])}
    if codes != {(f, b) for f in range(8) for b in range(16)}:
        raise DatasheetError(f"{rel(folder)}/model_bench/s21_codes.csv: not the 128 codes once each")
    large = c.model["large_signal.csv"]
    if sorted(large["bias"].astype(int)) != list(range(16)) or len(set(large["band"])) != 1:
        raise DatasheetError(f"{rel(folder)}/model_bench/large_signal.csv: not B = 0 to 15 once "
                             f"each at one band code")


def read_corners(base, corners):
    out = []
    for name in ("tt", "ss", "ff"):
        c = Corner(name, corners[name]["temp"], corners[name]["vdd"])
        read_corner_sp(c, base)
        c.startup = bench_run(base, "startup", name, c.temp, c.vdd, BENCH_STACK["startup"])
        c.iip3 = bench_run(base, "iip3", name, c.temp, c.vdd, BENCH_STACK["iip3"])
        read_model(c, base)
        out.append(c)
    return out


# --- start-up times, absolute maximum input -------------------------------------------------------


TRIM_DOC = ROOT / "doc" / "trim.md"


def tester_steps(path=TRIM_DOC):
    """The section "Tester steps" of "Kolvar: the production trim", as it stands: the datasheet
    quotes the one description of the trim rather than writing it again. DatasheetError when the
    page or the section is missing or empty."""
    lines = need(path, "it is the project's page on the trim").read_text().splitlines()
    try:
        start = lines.index("## Tester steps") + 1
    except ValueError:
        raise DatasheetError(f"{rel(path)}: no section '## Tester steps'") from None
    end = next((k for k in range(start, len(lines)) if lines[k].startswith("## ")), len(lines))
    body = "\n".join(lines[start:end]).strip()
    if not body:
        raise DatasheetError(f"{rel(path)}: the section 'Tester steps' is empty")
    return body


def settle_time(time, current, t0=0.0, tol=SETTLE):
    """Time from t0 after which |current| stays within tol of its settled value (the mean of the
    run's last tenth, as the bench settles it); None when it never does after t0."""
    time, y = np.asarray(time, float), np.abs(np.asarray(current, float))
    last = time >= time[-1] - 0.1 * (time[-1] - time[0])
    final = y[last].mean()
    if final <= 0:
        return None
    out = np.nonzero(np.abs(y - final) > tol * final)[0]
    first = time[out[-1] + 1] if out.size else time[0]
    return None if first < t0 else float(first - t0)


def startup_times(run):
    """Start-up times of the core current from the start-up bench's transients: after the 1 us
    supply ramp (events/ramp_meas.txt, ramp from t = 0) and after power-down is released
    (events/pdcycle.txt, PD falls at 45.01 us: benches/startup.cir)."""
    events = run.folder / "startup_bench" / "events"
    out = {}
    for key, name, t0 in (("ramp", "ramp_meas.txt", 0.0), ("pd_release", "pdcycle.txt", 45.01e-6)):
        try:
            t = read_wrdata(need(events / name, MAKES_SIGNOFF), ["time", "i(v.xdut.vcore)"])
        except NgspiceError as error:
            raise DatasheetError(str(error)) from None
        out[key] = settle_time(t["time"], t["i(v.xdut.vcore)"], t0)
        if out[key] is None:
            raise DatasheetError(f"{rel(events / name)}: the core current does not settle")
    return out


TERMINALS = {"XM": ("drain", "gate", "source", "body"), "XC": ("top plate", "bottom plate")}


def terminal_text(device, node):
    """A device terminal in words: 'XM2 drain (D)', from kolvar.iip3.device_nodes' order."""
    nodes = iip3.device_nodes()[device]
    role = TERMINALS.get(device[:2].upper(), ())
    name = "VSS" if node == "0" else node.split(".")[-1]
    if node in nodes and nodes.index(node) < len(role):
        return f"{role[nodes.index(node)]} ({name})"
    return name


def abs_max(run):
    """The absolute maximum RF input of one iip3 run, from its voltage record: the largest
    voltage between two terminals of kolvar.iip3.DEVICES in each one-tone window (plan.json,
    tones.txt), and the level where it first reaches 1.98 V (kolvar.iip3.abs_max_level).
    Cross-checked against the bench's printed abs_max_dbm when it printed one."""
    folder = run.folder / "iip3_bench" / "iip3"
    try:
        plan = json.loads(need(folder / "plan.json", MAKES_SIGNOFF).read_text())
        nodes = iip3.device_nodes()
        columns = ["time"] + [f"v({n})" for terms in nodes.values() for n in terms if n != "0"]
        table = read_wrdata(need(folder / "tones.txt", MAKES_SIGNOFF), columns)
    except (NgspiceError, ValueError) as error:
        raise DatasheetError(f"{rel(folder)}: {error}") from None
    pin, volts, where = [], [], []
    for kind, p, start, window in plan:
        if kind == "one":
            v, device, pair = iip3.vmax(table, nodes, start, start + window)
            pin.append(float(p))
            volts.append(v)
            where.append((device, pair))
    if len(pin) < 2:
        raise DatasheetError(f"{rel(folder)}/plan.json: fewer than two one-tone levels")
    level, below, above = iip3.abs_max_level(pin, volts)
    rest, device, pair = iip3.vmax(table, nodes, 0.0, 0.0)      # t = 0: the operating point
    if "abs_max_dbm" in run.figures:
        check_printed(run, "abs_max_dbm", level, 0.011)
        for name, flag in (("abs_max_below_sweep", below), ("abs_max_above_sweep", above)):
            if int(run.figure(name)) != int(flag):
                raise DatasheetError(f"{rel(run.folder)}: {name} disagrees with tones.txt")
        source = "printed by the bench (abs_max_dbm), equal to the record"
    else:
        source = "read from the bench's record (tones.txt, plan.json): the run predates the printed figure"
    i = min(range(len(pin)), key=lambda k: abs(pin[k] - level))
    return {"dbm": level, "below": below, "above": above, "rest_v": rest,
            "rest_where": (device, pair), "where": where[i], "v_lowest": volts[0],
            "lowest": pin[0], "highest": pin[-1], "source": source}


# --- the inductor-tolerance runs, the layout ------------------------------------------------------


def read_inductors(base=INDUCTORS):
    """The R19 runs at tt and ss, -40 C, 1.62 V: {corner: Run}. They must be on the extracted core."""
    need(Path(base, "spec", "inductors"), MAKES_INDUCTORS)
    stamp = need(Path(base, "datasheet.stamp"), MAKES_INDUCTORS).read_text().strip()
    if not stamp.startswith("signoff sim "):
        raise DatasheetError(f"{rel(Path(base, 'datasheet.stamp'))}: no command; {MAKES_INDUCTORS}")
    out = {}
    for corner in INDUCTOR_CORNERS:
        run = bench_run(base, "inductors", corner, *INDUCTOR_POINT, "inductors_lg_m5/sp",
                        makes=MAKES_INDUCTORS)
        for case in ("lg_m5", "lg_p5", "ls_m5", "ls_p5", "ld_m5", "ld_p5"):
            label = stack_label(run.folder / f"inductors_{case}" / "sp" / "stack.spice", base)
            if label != run.netlist:
                raise DatasheetError(f"{rel(run.folder)}: case {case} ran on {label}")
            for key in ("band_code", "bias_code", "s21_min_db", "s11_max_db", "nf_max_db"):
                run.figure(f"{case}_{key}")
        if not run.netlist.startswith("extracted"):
            raise DatasheetError(f"{rel(run.folder)}: the inductor-tolerance run simulated the "
                                 f"{run.netlist}, not the extracted core; {MAKES_INDUCTORS}")
        run.sim_command = stamp
        out[corner] = run
    return out


def read_returns(base, corners):
    """The ground-return bench's runs (review R31) of the sign-off run at -40 C, 1.62 V: {corner:
    Run}, every case's figures present, each case on the run's netlist."""
    out = {}
    for c in corners:
        run = bench_run(base, "returns", c.name, *RETURNS_POINT, "returns_gnd_0p1/sp")
        for case in RETURNS_CASES:
            label = stack_label(run.folder / f"returns_{case}" / "sp" / "stack.spice", base)
            if label != run.netlist:
                raise DatasheetError(f"{rel(run.folder)}: case {case} ran on {label}")
            for key in ("band_code", "bias_code", "s21_min_db", "s11_max_db", "mu_min", "nf_max_db"):
                run.figure(f"{case}_{key}")
        out[c.name] = run
    return out


def read_layout(log=LAYOUT_LOG, png=LAYOUT_PNG, lef=MACRO_LEF, cell_logs=None):
    """{cell: (width, height)} in um of the drawn macro and its two cells, from `make layout`'s
    Magic logs, and the macro's pins from its LEF: {"sizes": ..., "pins": [(name, direction, use,
    layer, (x0, y0, x1, y1)), ...]} in the LEF's frame (lower-left corner at the origin)."""
    sizes = {}
    for cell, path in [("kolvar_macro", Path(log))] + list((cell_logs or CELL_LOGS).items()):
        text = need(path, MAKES_LAYOUT).read_text()
        m = re.findall(rf"^{cell} built: ([\d.]+) x ([\d.]+) um", text, re.M)
        if not m:
            raise DatasheetError(f"{rel(path)}: no '{cell} built' line; {MAKES_LAYOUT}")
        sizes[cell] = (fnum(m[-1][0], rel(path)), fnum(m[-1][1], rel(path)))
    need(png, MAKES_LAYOUT_PNG)
    return {"sizes": sizes, "pins": read_lef_pins(need(lef, MAKES_LAYOUT))}


def read_lef_pins(path):
    """[(name, direction, use, layer, (x0, y0, x1, y1))] of a LEF MACRO's pins, one entry a port
    rectangle, moved by the MACRO's ORIGIN into its own frame."""
    text = Path(path).read_text()
    origin = re.search(r"^\s*ORIGIN\s+(\S+)\s+(\S+)\s*;", text, re.M)
    if not origin:
        raise DatasheetError(f"{rel(path)}: no ORIGIN; {MAKES_LAYOUT}")
    ox, oy = (fnum(v, rel(path)) for v in origin.groups())
    pins = []
    for m in re.finditer(r"^\s*PIN\s+(\S+)\s*\n(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        name, body = m.group(1), m.group(2)
        direction = re.search(r"DIRECTION\s+(\S+)\s*;", body)
        use = re.search(r"USE\s+(\S+)\s*;", body)
        if not direction or not use:
            raise DatasheetError(f"{rel(path)}: pin {name} has no DIRECTION or USE")
        layer = None
        for line in body.splitlines():
            t = line.split()
            if t[:1] == ["LAYER"]:
                layer = t[1]
            elif t[:1] == ["RECT"]:
                x0, y0, x1, y1 = (fnum(v, rel(path)) + o for v, o in zip(t[1:5], (ox, oy, ox, oy)))
                pins.append((name, direction.group(1), use.group(1), layer, (x0, y0, x1, y1)))
    if not pins:
        raise DatasheetError(f"{rel(path)}: no PIN with a RECT; {MAKES_LAYOUT}")
    return pins


def read_pins():
    """(ports, {lg: henry}, Q) of the top level spice/kolvar.spice and kolvar_ind.spice."""
    text = (ROOT / "spice" / "kolvar.spice").read_text()
    m = re.search(r"^\.subckt\s+kolvar\s+(.*)$", text, re.M | re.I)
    if not m:
        raise DatasheetError("spice/kolvar.spice: no .subckt kolvar")
    fields = m.group(1).split()
    ports = [f for f in fields if "=" not in f]
    if ports != list(PINS):
        raise DatasheetError(f"spice/kolvar.spice: ports {ports}, the datasheet's pin table has "
                             f"{list(PINS)}: update PINS in kolvar/datasheet.py")
    try:
        values = design_values(text)
    except ValueError as error:
        raise DatasheetError(str(error)) from None
    ind = (ROOT / "spice" / "kolvar_ind.spice").read_text()
    q = re.search(r"\*L/([\d.]+)\}", ind)
    if set(values) != set(INDUCTOR_PLACES) or not q:
        raise DatasheetError("spice/kolvar.spice or kolvar_ind.spice: not the three inductors lg, "
                             "ls, ld with their Q")
    return ports, values, fnum(q.group(1), "spice/kolvar_ind.spice")


# --- Touchstone ---------------------------------------------------------------------------------


def touchstone_name(c):
    f, b = c.sp.code()
    return f"kolvar_{c.name}_{c.temp:g}C_{c.vdd:g}V_F{f}_B{b}.s2p"


def write_touchstone(corners, folder, date):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for c in corners:
        f, b = c.sp.code()
        net = c.net.copy()
        net.name = touchstone_name(c)[:-4]
        net.comments = "\n".join([
            f"Kolvar LNA, S-parameters at {c.label()}, trimmed codes F = {f}, B = {b}",
            f"From the sign-off run of {date} ({SIGNOFF_CMD}), {c.sp.named()}",
            "Generated by make datasheet (kolvar/datasheet.py) from sp_bench/sp/sp_meas.txt",
        ])
        net.write_touchstone(filename=touchstone_name(c), dir=str(folder), skrf_comment=False)
        written.append(folder / touchstone_name(c))
    return written


# --- the document ---------------------------------------------------------------------------------


def md_table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r in rows:
        if any(cell is None for cell in r):
            raise DatasheetError(f"a table cell is blank: {r}")
        lines.append("| " + " | ".join(str(x) for x in r) + " |")
    return lines


def labels(runs):
    """The netlist mark of a set of runs, from their own deck stacks: one, or each of them."""
    return " and ".join(sorted({run.netlist for run in runs}))


def render(ctx):
    """The datasheet's Markdown, from the figures read (ctx: a dict of everything read)."""
    date, verdict, corners, rows = ctx["date"], ctx["verdict"], ctx["corners"], ctx["rows"]
    plots = ctx["plot_links"]
    base = rel(ctx["base"])
    L = [f"*Generated by `make datasheet` (kolvar/datasheet.py) from the sign-off run of {date} "
         f"in {base}; do not edit: change the generator or the design and run it again.*", ""]
    L += ["# Kolvar: datasheet", "",
          "Kolvar is a 1.83 to 2.17 GHz low-noise amplifier hard macro on SKY130: an inductively "
          "degenerated cascode with a 4-bit bias trim B, a 3-bit band trim F and power-down, 50 ohm "
          "in and out, 1.8 V (1.62 to 1.98 V), -40 to 105 C. Every figure below is read from the "
          "record of a run and names it: the command, the corner and point, and the netlist.", ""]

    L += ["## The runs and their netlists", "",
          f"- **Sign-off run**: `{SIGNOFF_CMD}` (`make signoff`), folder {base}, report of {date}, "
          f"verdict SIGNOFF {verdict}. Its benches run per corner and point in "
          f"{base}/spec/<bench>/<corner or point>/.",
          "- **Netlists.** Both leaves of the macro are drawn, the core (kolvar_core) and the "
          "bias (kolvar_bias), and every bench of the run simulates them as Magic extracted them "
          "(capacitance only; the resistance of the straps and the inductance and resistance of "
          "the macro's routes stay the top level's estimates: RGATE, RSTRAP, RVC and the routes, "
          "spice/kolvar.spice), so no row of the sign-off table is on the schematic (its "
          "values.csv marks each row `configured`: the netlists as the configuration gives them, "
          "the two extractions). A figure marked "
          "**extracted** comes from such a run; one marked **schematic core** from a run that "
          "replaced the core with its schematic (kolvar.ngspice.schematic_core), as the "
          "specification takes IIP3, with the bias still extracted. The datasheet reads "
          "each mark from the run folder's own deck stack (stack.spice and the netlist it "
          "includes). In this run: " + "; ".join(
              f"{', '.join(sorted(benches))}: {label}"
              for label, benches in sorted(ctx["bench_netlists"].items())) + ". The model "
          "bench's circuit is as that bench describes it: S21 and NF on the extracted core, IIP3 "
          "and P1dB on the schematic core.",
          ]
    for c in corners:
        L.append(f"- **{c.label()}** (the corner's own point): {c.sp.named()}; "
                 f"{c.startup.named()}; {c.iip3.named()}; model bench `{c.model_command}`, "
                 f"{rel(c.model_folder)}.")
    for name, run in ctx["inductors"].items():
        L.append(f"- **Inductor tolerance, {name}** (review R19, not part of the sign-off run): "
                 f"`{run.sim_command}` (`make datasheet` runs it when missing); {run.named()}.")
    L.append(f"- **Layout**: `make layout` (layout/kolvar_macro.tcl with kolvar_core.tcl and "
             f"kolvar_bias.tcl, Magic), {rel(LAYOUT_LOG)}, {rel(MACRO_LEF)}.")
    L.append("")

    # 1. pins
    ports, ind, q = ctx["pins"]
    L += ["## Pins", "", "The application circuit's ports (the top level `kolvar`, spice/kolvar.spice: "
          "the macro with its three off-macro inductors). Logic inputs swing from VSS to VDD.", ""]
    L += md_table(["pin", "direction", "meaning"], [(p, *PINS[p]) for p in ports])
    L += ["", f"Off-core inductors, the integrator's parts (design values of the top level, "
          f"modelled with Q = {q:g} at 2 GHz, a series resistor):", ""]
    L += md_table(["part", "value", "between"],
                  [(INDUCTOR_PLACES[k][0], f"{v * 1e9:g} nH", INDUCTOR_PLACES[k][1])
                   for k, v in ind.items()])
    L += ["", "Their tolerance held after trim is under Off-core inductor tolerance.", ""]
    pins = ctx["layout"]["pins"]
    mw, mh = ctx["layout"]["sizes"]["kolvar_macro"]
    L += ["The hard macro as handed over, kolvar_macro (spice/kolvar_macro.spice; GDS and LEF "
          f"from `make layout`, {rel(MACRO_LEF)}): {mw:g} x {mh:g} um, its pins as its LEF gives "
          "them, in the LEF's frame (lower-left corner at the origin), um. Lg, Ls and Ld are wired "
          "at G, S and D on the south edge; RF_IN reaches G through Lg. The LEF obstructs li1 and "
          "metal1 to metal5 over the whole macro, leaving only the pins (review R33): no routing "
          "runs over the macro.", ""]
    L += md_table(["pin", "direction", "use", "layer", "x0, y0 .. x1, y1", "width", "edge"],
                  [(n, d.lower(), u.lower(), layer, f"{x0:.3f}, {y0:.3f} .. {x1:.3f}, {y1:.3f}",
                    f"{x1 - x0:.2f}",
                    "south" if y0 <= 0.01 else "north" if y1 >= mh - 0.01 else
                    "west" if x0 <= 0.01 else "east" if x1 >= mw - 0.01 else "inside")
                   for n, d, u, layer, (x0, y0, x1, y1) in pins])
    L.append("")

    # 2. electrical table
    L += ["## Electrical characteristics", "",
          f"Every row of the sign-off table ({base}/spec/table.md, values from spec/values.csv), "
          "after the trim at 27 C, 1.8 V with the codes frozen. Typical is tt at 27 C, 1.8 V; worst "
          "is over the corners tt, ss and ff and, where the row asks it, every combination of -40, "
          "27 and 105 C with 1.62, 1.8 and 1.98 V. Stretch and reported rows gate nothing. The run "
          f"folder is the worst value's, under {base}.", ""]
    L += md_table(["row", "limit", "typical", "worst", "where", "status", "netlist", "run folder"],
                  [(r["about"] + (" (stretch or reported)" if r["stretch"] else ""), r["limit"],
                    r["typical"], r["worst"], r["where"] or "-", r["status"], r["netlist"] or "-",
                    r["run"] or "-") for r in rows])
    L.append("")

    # 3. S-parameters and NF
    L += ["## S-parameters and noise figure against frequency", "",
          f"![S21, S11, S22 and NF at the three corners]({plots['s_nf']})", "",
          "At each corner's own point with its trimmed codes; S from sp_bench/sp/sp_meas.txt "
          "(0.1 to 10 GHz, 10 MHz steps), NF from sp_bench/noise/noise_meas.txt (the band, source "
          f"at 290 K); {labels(c.sp for c in corners)}. Figures over 1.83 to 2.17 GHz, "
          "recomputed from those files and equal to what the bench printed:", ""]
    head = ["corner and point", "F, B", "S21 least", "S21 at 2.0 GHz", "S11 most", "S22 most",
            "NF most", "run folder"]
    body = []
    for c in corners:
        inband = band(c.net, BAND_LO, BAND_HI)
        centre = int(np.argmin(np.abs(c.net.f - F_CENTRE)))
        f, b = c.sp.code()
        body.append((c.label(), f"{f}, {b}", f"{num(db20(inband.s[:, 1, 0]).min(), '.2f')} dB",
                     f"{num(db20(c.net.s[centre, 1, 0]), '.2f')} dB",
                     f"{num(db20(inband.s[:, 0, 0]).max(), '.2f')} dB",
                     f"{num(db20(inband.s[:, 1, 1]).max(), '.2f')} dB",
                     f"{num(np.max(c.nf), '.2f')} dB", rel(c.sp.folder)))
    L += md_table(head, body)
    L += ["", "Touchstone files of these three runs (0.1 to 10 GHz, 50 ohm, written by `make "
          f"datasheet` into {rel(ctx['touchstone_dir'])}, never committed): "
          + ", ".join(f"`{touchstone_name(c)}`" for c in corners) + ".", ""]

    # 4. against the codes: the model bench
    L += ["## Against the trim codes: circuit and model", "",
          f"![S21 at 2.0 GHz against B]({plots['s21_codes']})", "",
          "S21 at 2.0 GHz against the bias code B at each corner's own point, at the band code F "
          "that the corner's die keeps (the sp bench's trim); circuit: "
          f"{labels(c.sp for c in corners)}, model: the Verilog-A model. From the model bench's "
          "model_bench/s21_codes.csv, which holds all 128 codes:", ""]
    body = []
    for c in corners:
        s = c.model["s21_codes.csv"]
        f, _ = c.sp.code()
        at_f = s["band"] == f
        body.append((c.label(), f"{num(np.abs(s['err_db']).max(), '.3f')} dB",
                     f"{num(np.abs(s['err_db'][at_f]).max(), '.3f')} dB (F = {f})",
                     f"{num(s['s21_circuit_db'][at_f].min(), '.2f')} to "
                     f"{num(s['s21_circuit_db'][at_f].max(), '.2f')} dB",
                     f"{num(np.abs(c.model['nf_codes.csv']['nf_model_db'] - c.model['nf_codes.csv']['nf_circuit_db']).max(), '.3f', zero_ok=True)} dB",
                     rel(c.model_folder)))
    L += md_table(["corner and point", "model S21 error, worst of 128 codes",
                   "at the kept F", "circuit S21 over B at the kept F",
                   "model NF error, worst (nf_codes.csv)", "run folder"], body)
    L += ["", f"![IIP3 and P1dB against B]({plots['large_signal']})", "",
          "Input IP3 (tones at 2.00 and 2.02 GHz) and input P1dB against B at each corner's kept "
          "band code, circuit (schematic core, as the specification takes IIP3) and model, from "
          "model_bench/large_signal.csv:", ""]
    body = []
    for c in corners:
        g = c.model["large_signal.csv"]
        body.append((c.label(), str(int(g["band"][0])),
                     f"{num(g['iip3_circuit_dbm'].min(), '+.1f')} to {num(g['iip3_circuit_dbm'].max(), '+.1f')} dBm",
                     f"{num(np.abs(g['iip3_model_dbm'] - g['iip3_circuit_dbm']).max(), '.2f', zero_ok=True)} dB",
                     f"{num(g['p1db_circuit_dbm'].min(), '+.1f')} to {num(g['p1db_circuit_dbm'].max(), '+.1f')} dBm",
                     f"{num(np.abs(g['p1db_model_dbm'] - g['p1db_circuit_dbm']).max(), '.2f', zero_ok=True)} dB"))
    L += md_table(["corner and point", "F", "circuit IIP3 over B", "model IIP3 error, worst",
                   "circuit P1dB over B", "model P1dB error, worst"], body)
    L.append("")

    # 5. stability
    L += ["## Stability from 0.01 to 20 GHz", "",
          f"![mu from 0.01 to 20 GHz]({plots['mu']})", "",
          "The Edwards-Sinsky factor mu over 0.01 to 20 GHz (sp_bench/sp/sp_wide.txt, 100 points a "
          "decade) at each corner's own point and trimmed codes, "
          f"{labels(c.sp for c in corners)}; the specification's row takes 0.1 to 10 GHz "
          "(electrical table).", ""]
    body = []
    for c in corners:
        m = mu(c.wide)
        i = int(np.argmin(m))
        body.append((c.label(), num(m[i], ".3f"), f"{num(c.wide.f[i] / 1e9, '.3g')} GHz",
                     rel(c.sp.folder)))
    L += md_table(["corner and point", "mu least", "at", "run folder"], body)
    L.append("")

    # 6. supply, power-down, start-up
    L += ["## Supply, power-down and start-up", "",
          "The start-up bench at each corner's own point with its trimmed codes (printed figures "
          f"of startup/<corner>/command.log), {labels(c.startup for c in corners)}. Power is the "
          "supply's current after a 1 us supply ramp times VDD; power-down current is the supply's "
          "current at the operating point with PD = 1 at the trimmed codes, the value it settles "
          "to. The start ratio is IREF after each event over IREF with the "
          "start-up branch removed and the loop kicked on (three events: 1 us ramp, 100 us ramp, "
          "power-down release). Start-up times are taken by the datasheet from the bench's "
          "transients (events/ramp_meas.txt, events/pdcycle.txt): the time after which the core "
          "current stays within 1% of its settled value (the mean of the run's last tenth), from "
          "the start of the 1 us supply ramp and from PD's fall.", ""]
    body = []
    for c in corners:
        s, t = c.startup, ctx["startup_times"][c.name]
        ratios = s.figures.get("start_ratio", [])
        if len(ratios) != 3:
            raise DatasheetError(f"{rel(s.folder)}/command.log: {len(ratios)} start_ratio, not 3")
        body.append((c.label(), f"{num(s.figure('power_mw'), '.2f')} mW",
                     f"{num(s.figure('core_ma'), '.3f')} mA", f"{num(s.figure('iref_ua'), '.2f')} uA",
                     f"{num(s.figure('pd_ua') * 1e3, '.3g')} nA",
                     ", ".join(num(r, ".4f") for r in ratios),
                     f"{num(t['ramp'] * 1e6, '.2f')} us", f"{num(t['pd_release'] * 1e6, '.2f')} us",
                     rel(s.folder)))
    L += md_table(["corner and point", "power", "core current", "IREF", "power-down current",
                   "start ratio (3 events)", "start-up after the ramp", "after PD release",
                   "run folder"], body)
    L.append("")

    # 7. trim
    L += ["## Trim", "",
          "One tester insertion at 27 C, 1.8 V sets F, then B, and freezes both. The tester steps, "
          "quoted from \"Kolvar: the production trim\" (Tester steps), which kolvar/trim.py "
          "carries out:", "", tester_steps(), "",
          "Each bench trims its own die before it measures; the codes each kept (band_code, "
          "bias_code in its command.log):", ""]
    body = []
    for c in corners:
        sp_codes = ctx["sp_codes"][c.name]
        body.append((c.name, "{}, {}".format(*c.sp.code()),
                     "; ".join(f"{f}, {b} at {n} point{'s' if n > 1 else ''}"
                               for (f, b), n in sorted(sp_codes.items())),
                     "{}, {}".format(*c.startup.code()), "{}, {}".format(*c.iip3.code()),
                     ctx["mismatch_codes"].get(c.name, "-")))
    L += md_table(["corner", "F, B: sp at the corner's point", "sp at its 9 points",
                   "startup", "iip3 (schematic core)", "30 mismatch dies (-40 C, 1.62 V)"], body)
    L += ["", "The iip3 bench trims the schematic core, whose codes may differ from the extracted "
          "core's by a code. The mismatch dies' codes are from the rows band_code_mismatch and "
          "bias_code_mismatch of values.csv.", ""]

    # 8. inductors
    L += ["## Off-core inductor tolerance", "",
          "Each of Lg, Ls and Ld in turn at -5% and +5% of its design value, every case trimmed on "
          "its own at 27 C, 1.8 V, measured at -40 C, 1.62 V (where the dies read their least S21), "
          "at tt and ss (review R19; " + ", ".join(sorted({f"`{r.sim_command}`" for r in ctx["inductors"].values()}))
          + "; " + ", ".join(sorted({r.netlist for r in ctx["inductors"].values()})) + "):", ""]
    body = []
    for name, run in ctx["inductors"].items():
        for case in ("lg_m5", "lg_p5", "ls_m5", "ls_p5", "ld_m5", "ld_p5"):
            part = INDUCTOR_PLACES[case[:2]][0]
            body.append((name, f"{part} {'-' if case.endswith('m5') else '+'}5%",
                         f"{int(run.figure(case + '_band_code'))}, {int(run.figure(case + '_bias_code'))}",
                         f"{num(run.figure(case + '_s21_min_db'), '.2f')} dB",
                         f"{num(run.figure(case + '_s11_max_db'), '.2f')} dB",
                         f"{num(run.figure(case + '_nf_max_db'), '.2f')} dB"))
    L += md_table(["corner", "case", "F, B", "S21 least", "S11 most", "NF most"], body)
    s21 = min(r.figure("s21_min_db") for r in ctx["inductors"].values())
    s11 = max(r.figure("s11_max_db") for r in ctx["inductors"].values())
    verdict_ind = "holds" if s21 >= 10 and s11 <= -8 else "does not hold"
    L += ["", f"Over the twelve cases: S21 least {num(s21, '.2f')} dB, S11 most {num(s11, '.2f')} "
          f"dB against the rows' 10 dB and -8 dB: the macro {verdict_ind} +-5% on each off-core "
          f"inductor after trim at this point. Run folders: "
          + ", ".join(rel(r.folder) for r in ctx["inductors"].values()) + ".", ""]

    # 8b. ground return
    L += ["## Ground return", "",
          "The inductance between the macro's VSS and the ground of the 50 ohm ports (an on-chip "
          "ground path, a package downbond) is common to the input's return (Ls) and the output's "
          "(the band bank, the tap, the stability network): it adds to Ls in the input loop and "
          "couples the two ports. The top level carries it as lgnd (Q = 10, 0 by default). The "
          "macro holds 0.1 nH of it, and Ls at -10% and +10% of its design value, each case "
          "trimmed on its own at 27 C, 1.8 V and measured at -40 C, 1.62 V, where S21 is least "
          "(the returns bench of the sign-off run, rows returns_s21, returns_s11, returns_mu and "
          "the kept codes' rows; review R31):", ""]
    body = []
    for name, run in ctx["returns"].items():
        for case, words in RETURNS_CASES.items():
            body.append((name, words,
                         f"{int(run.figure(case + '_band_code'))}, {int(run.figure(case + '_bias_code'))}",
                         f"{num(run.figure(case + '_s21_min_db'), '.2f')} dB",
                         f"{num(run.figure(case + '_s11_max_db'), '.2f')} dB",
                         f"{num(run.figure(case + '_mu_min'), '.3f')}",
                         f"{num(run.figure(case + '_nf_max_db'), '.2f')} dB"))
    L += md_table(["corner", "case", "F, B", "S21 least", "S11 most", "mu least", "NF most"], body)
    runs = list(ctx["returns"].values())
    s21 = min(r.figure(c + "_s21_min_db") for r in runs for c in RETURNS_CASES)
    s11 = max(r.figure(c + "_s11_max_db") for r in runs for c in RETURNS_CASES)
    mu_least = min(r.figure(c + "_mu_min") for r in runs for c in RETURNS_CASES)
    b = [int(r.figure(c + "_bias_code")) for r in runs for c in RETURNS_CASES]
    f = [int(r.figure(c + "_band_code")) for r in runs for c in RETURNS_CASES]
    holds = s21 >= 10 and s11 <= -8 and mu_least >= 1.05 and min(b) >= 1 and max(b) <= 14 \
        and min(f) >= 1 and max(f) <= 6
    L += ["", f"Over the nine cases: S21 least {num(s21, '.2f')} dB, S11 most {num(s11, '.2f')} dB, "
          f"mu least {num(mu_least, '.3f')}, bias codes {min(b)} to {max(b)}, band codes {min(f)} to "
          f"{max(f)}, against 10 dB, -8 dB, 1.05 and a code to spare each way: the macro "
          f"{'holds' if holds else 'does not hold'} them. Run folders: "
          + ", ".join(rel(r.folder) for r in runs) + ".", ""]

    # 9. absolute maximum
    L += ["## Absolute maximum RF input", "",
          "The one-tone input level (available power of the 50 ohm source at 2.00 GHz) at which a "
          "core device (M1, M2, Cex, Cblk, C1) first sees 1.98 V between two of its terminals, the "
          "limit of the kit's 1.8 V devices: from the iip3 bench's voltage record at each corner's "
          "own point and trimmed codes, schematic core, interpolated between its 1 dB steps "
          "(kolvar.iip3.abs_max_level).", ""]
    body, rest_notes = [], []
    for c in corners:
        a = ctx["abs_max"][c.name]
        dev, pair = a["where"]
        if a["below"]:
            level = f"below {num(a['lowest'], '+.0f')} dBm (the sweep's lowest level)"
            rdev, rpair = a["rest_where"]
            at_rest = ("already over 1.98 V at rest" if a["rest_v"] >= iip3.ABS_MAX_V else
                       f"{num((iip3.ABS_MAX_V - a['rest_v']) * 1e3, '.0f')} mV under 1.98 V at rest")
            rest_notes.append(
                f"At {c.name} ({temp_text(c.temp)}, {vdd_text(c.vdd)}) the limit is reached below "
                f"the sweep: {dev} sees {num(a['v_lowest'], '.3f')} V from its "
                f"{terminal_text(dev, pair[0])} to its {terminal_text(dev, pair[1])} at the lowest "
                f"level, {num(a['lowest'], '+.0f')} dBm, and {rdev} {num(a['rest_v'], '.3f')} V "
                f"from its {terminal_text(rdev, rpair[0])} to its {terminal_text(rdev, rpair[1])} "
                f"at the operating point (t = 0 of the record), {at_rest}. M2's drain sits at VDD "
                f"less Ld's DC drop (review R14), so at a 1.98 V supply a swing of a few tens of "
                f"millivolts at the drain reaches the limit; the record does not resolve the level "
                f"further.")
        elif a["above"]:
            level = f"above {num(a['highest'], '+.0f')} dBm (not reached in the sweep)"
        else:
            level = f"{num(a['dbm'], '+.1f')} dBm"
        body.append((c.label(), level,
                     f"{dev}, {terminal_text(dev, pair[0])} to {terminal_text(dev, pair[1])}",
                     f"{num(a['rest_v'], '.3f')} V", a["source"], rel(c.iip3.folder)))
    L += md_table(["corner and point", "absolute maximum input", "device and terminals",
                   "largest device voltage at rest", "figure", "run folder"], body)
    L.append("")
    L += rest_notes + ([""] if rest_notes else [])

    # 10. layout
    sizes = ctx["layout"]["sizes"]
    (w, h), (cw, ch), (bw, bh) = (sizes[k] for k in ("kolvar_macro", "kolvar_core", "kolvar_bias"))
    L += ["## Layout", "", f"![the drawn macro]({plots['layout']})", "",
          f"The drawn macro, kolvar_macro: {w:g} x {h:g} um ({num(w * h, ',.0f')} um2), the core "
          f"(kolvar_core, {cw:g} x {ch:g} um) at its south-west with the bias (kolvar_bias, "
          f"{bw:g} x {bh:g} um) north of it, from `make layout` ({rel(LAYOUT_LOG)}, "
          f"{rel(CELL_LOGS['kolvar_core'])}, {rel(CELL_LOGS['kolvar_bias'])}); picture from `make "
          "layout-png`. Lg, Ls and Ld are off the macro. The views handed over: the GDS and the "
          f"LEF ({rel(MACRO_LEF)}, pins under Pins); `make layout` also runs Magic's antenna check "
          "on the whole macro and fails on any violation. No routing runs over the macro: its "
          "LEF obstructs li1 and metal1 to metal5 over the whole cell but the pins (review R33). "
          "Ld's decoupling and the RF_OUT load are grounded at the VSS pad between the RF_OUT and "
          "D pads, whose lane is the return of both routes (review R32).", ""]

    # regeneration
    L += ["## Regenerating", "",
          "`make datasheet` writes this page and its plots (" + ", ".join(
              f"{v}" for k, v in plots.items() if k != "layout")
          + f", committed) and the Touchstone files ({rel(ctx['touchstone_dir'])}, not committed) "
          "from the last sign-off run (`make signoff`, with the model bench) and the inductor-"
          "tolerance runs, which it runs when they are missing, and quotes the trim page's tester "
          "steps. It stops, naming the missing input "
          "and the command that makes it, when any input is missing or does not parse.", ""]
    return "\n".join(L)


# --- main ---------------------------------------------------------------------------------------


def preflight(base, inductors, layout_log, layout_png):
    """Every top-level input at once: DatasheetError listing each missing one with the command
    that makes it."""
    checks = [(Path(base, "report.json"), MAKES_SIGNOFF),
              (Path(base, "spec", "values.csv"), MAKES_SIGNOFF),
              (Path(base, "spec", "table.md"), MAKES_SIGNOFF),
              (Path(base, "spec", "model"), MAKES_MODEL),
              (Path(inductors, "spec", "inductors"), MAKES_INDUCTORS),
              (Path(layout_log), MAKES_LAYOUT), (Path(layout_png), MAKES_LAYOUT_PNG)]
    missing = [f"{rel(p)}: missing; {makes}" for p, makes in checks if not p.exists()]
    if missing:
        raise DatasheetError("inputs missing:\n  " + "\n  ".join(missing))


def build(base=RUN, inductors=INDUCTORS, doc=DOC, plots=PLOTS, touchstone=TOUCHSTONE,
          layout_log=LAYOUT_LOG, layout_png=LAYOUT_PNG):
    """Read every input, then write the document, the plots and the Touchstone files.
    Nothing is written unless every input was read."""
    base, doc, plots = Path(base), Path(doc), Path(plots)
    preflight(base, inductors, layout_log, layout_png)
    corner_defs, specs = load_config()
    date, verdict = read_report(base / "report.json")
    values = read_values(base / "spec" / "values.csv")
    table = read_table(base / "spec" / "table.md")
    rows = electrical_rows(table, values, specs, corner_defs, base)
    corners = read_corners(base, corner_defs)
    ctx = {"date": date, "verdict": verdict, "corners": corners, "rows": rows, "base": base,
           "pins": read_pins(), "layout": read_layout(layout_log, layout_png),
           "inductors": read_inductors(inductors), "touchstone_dir": Path(touchstone),
           "returns": read_returns(base, corners)}
    ctx["bench_netlists"] = {}
    for run in ([r for c in corners for r in (c.sp, c.startup, c.iip3)] + list(ctx["inductors"].values())
                + list(ctx["returns"].values())):
        ctx["bench_netlists"].setdefault(run.netlist, set()).add(run.bench)
    for r in rows:
        bench = r["run"].split("/")[1] if r["run"] else ""
        if bench and bench != "model":
            ctx["bench_netlists"].setdefault(r["netlist"], set()).add(bench)
    ctx["startup_times"] = {c.name: startup_times(c.startup) for c in corners}
    ctx["abs_max"] = {c.name: abs_max(c.iip3) for c in corners}
    ctx["sp_codes"] = sp_codes(base, corner_defs)
    ctx["mismatch_codes"] = mismatch_codes(values)

    from kolvar import datasheet_plots
    names = {"s_nf": "s_nf.png", "s21_codes": "s21_codes.png",
             "large_signal": "large_signal.png", "mu": "mu_wide.png"}
    links = {k: os.path.relpath(plots / v, doc.parent) for k, v in names.items()}
    links["layout"] = os.path.relpath(layout_png, doc.parent)
    ctx["plot_links"] = links
    text = render(ctx)                       # every figure formatted before anything is written

    plots.mkdir(parents=True, exist_ok=True)
    datasheet_plots.s_nf(corners, plots / names["s_nf"])
    datasheet_plots.s21_codes(corners, plots / names["s21_codes"])
    datasheet_plots.large_signal(corners, plots / names["large_signal"])
    datasheet_plots.mu_wide(corners, plots / names["mu"])
    written = write_touchstone(corners, touchstone, date)
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text(text + "\n")
    return [doc] + [plots / v for v in names.values()] + written


def sp_codes(base, corner_defs):
    """{corner: {(F, B): number of points}} over the sp bench's nine points of each corner (not
    the mismatch samples): each point trims the same die, so one code pair is expected."""
    out = {}
    for name in corner_defs:
        if name not in ("tt", "ss", "ff"):
            continue
        counts = {}
        for folder in sorted(Path(base, "spec", "sp").glob(f"{name}_temp_*_vdd_*")):
            if "_sample_" in folder.name:
                continue
            code = tuple(int(read_figures(folder / "command.log")[k][-1])
                         for k in ("band_code", "bias_code"))
            counts[code] = counts.get(code, 0) + 1
        if not counts:
            raise DatasheetError(f"spec/sp: no run folder of {name}; {MAKES_SIGNOFF}")
        out[name] = counts
    return out


def mismatch_codes(values):
    """{corner: 'F = a to b, B = c to d'} from the rows band_code_mismatch and bias_code_mismatch."""
    out = {}
    for corner in ("tt", "ss", "ff"):
        parts = []
        for row, letter in (("band_code_mismatch", "F"), ("bias_code_mismatch", "B")):
            got = [int(v["value"]) for v in values
                   if v["row"] == row and parse_where(v["where"])["corner"] == corner]
            if got:
                parts.append(f"{letter} = {min(got)}" if min(got) == max(got)
                             else f"{letter} = {min(got)} to {max(got)}")
        if parts:
            out[corner] = ", ".join(parts)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--run", default=RUN, help="the sign-off run's folder")
    parser.add_argument("--inductors", default=INDUCTORS, help="the R19 runs' folder")
    parser.add_argument("--doc", default=DOC)
    parser.add_argument("--plots", default=PLOTS)
    parser.add_argument("--touchstone", default=TOUCHSTONE)
    args = parser.parse_args(argv)
    try:
        written = build(args.run, args.inductors, args.doc, args.plots, args.touchstone)
    except DatasheetError as error:
        sys.exit(f"make datasheet: {error}")
    for path in written:
        print(f"wrote {rel(path)}")


if __name__ == "__main__":
    main()
