"""The off-core parts' tolerance benches: the sp bench's trim and measurement on a die whose
off-core inductors differ from the design's, every case trimmed on its own.

- `inductors` (review R19): each of Lg, Ls, Ld in turn at -5% and +5% of its design value.
      signoff sim signoff/kolvar.toml inductors --corner ss --at temp=-40 --at vdd=1.62 --samples 0
  No row reads it; `make datasheet` runs it at tt and ss.
- `returns` (review R31): the ground return at 0.1 nH (Q = 10, common to both ports' returns:
  the top level's lgnd), and Ls at -10% and at +10% of its design value with no ground return.
      signoff sim signoff/kolvar.toml returns --corner ss --at temp=-40 --at vdd=1.62 --samples 0
  Its rows (signoff/kolvar.toml: returns_s21, returns_s11, returns_mu and the kept codes) take
  every corner's nominal die at -40 C, 1.62 V, where S21 is least.

Prints, for each case (lg_m5 ... ld_p5; gnd_0p1, ls_m10, ls_p10): the kept codes, the least S21
over the band, the worst S11, the least mu and the worst NF at the measure point; then, over the
cases, the least S21, the worst S11, the least mu and the range of the kept codes. A die that
fails its trim fails the bench (a scrapped die is no measurement).
"""
import re

from kolvar import dut, sp
from kolvar.ngspice import ROOT, run_dir

TOLERANCE = 0.05             # each off-core inductor, R19
LS_TOLERANCE = 0.10          # Ls with the ground return's share of the loop, R31
GROUND_RETURN = 0.1e-9       # an on-chip ground path or a package downbond, R31
UNITS = {"n": 1e-9, "p": 1e-12, "u": 1e-6}
CASE_FIGURES = ("band_code", "bias_code", "s21_min_db", "s11_max_db", "mu_min", "nf_max_db",
                "final_peak_ghz")


def top_level_values(text=None):
    """{name: value} of the parameters of `.subckt kolvar` in spice/kolvar.spice (`text` stands
    in for the file): the off-core inductors lg, ls, ld and the ground return lgnd, in henry.
    Raises ValueError when the line is missing or a parameter does not parse."""
    if text is None:
        text = (ROOT / "spice" / "kolvar.spice").read_text()
    m = re.search(r"^\.subckt\s+kolvar\s+(.*)$", text, re.M | re.I)
    if not m:
        raise ValueError("spice/kolvar.spice: no .subckt kolvar line")
    values = {}
    for field in m.group(1).split():
        key, eq, value = field.partition("=")
        if not eq:
            continue
        num = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)([npu]?)", value.lower())
        if not num:
            raise ValueError(f"spice/kolvar.spice: {field} does not parse")
        values[key.lower()] = float(num.group(1)) * UNITS.get(num.group(2), 1.0)
    return values


def design_values(text=None):
    """{name: henry} of the three off-core inductors lg, ls, ld of the top level (the design's
    values). Raises ValueError when one is missing or another parameter than the ground return
    stands there."""
    values = top_level_values(text)
    if set(values) - {"lgnd"} != {"lg", "ls", "ld"}:
        raise ValueError(f"spice/kolvar.spice: parameters {sorted(values)}, not lg, ls, ld "
                         "(and lgnd)")
    return {name: values[name] for name in ("lg", "ls", "ld")}


def tolerance_cases(values=None):
    """The R19 cases: {case: {name: henry}}, each inductor at -5% and +5%."""
    values = values or design_values()
    return {f"{name}_{tag}": {name: value * (1 + sign * TOLERANCE)}
            for name, value in values.items() for sign, tag in ((-1, "m5"), (+1, "p5"))}


def return_cases(values=None):
    """The R31 cases: the ground return at 0.1 nH, and Ls at -10% and +10%."""
    ls = (values or design_values())["ls"]
    return {"gnd_0p1": {"lgnd": GROUND_RETURN},
            "ls_m10": {"ls": ls * (1 - LS_TOLERANCE)},
            "ls_p10": {"ls": ls * (1 + LS_TOLERANCE)}}


def measure_cases(cases, prefix):
    """Trim and measure each case on the die of the sign-off header; the figures of each case and
    the worst over them."""
    figures, runs = {}, []
    for case, parts in cases.items():
        got = sp.measure(base=run_dir(f"{prefix}_{case}"), inductors=parts)
        for key in CASE_FIGURES:
            figures[f"{case}_{key}"] = got[key]
        runs.append(got)
    figures["s21_min_db"] = min(r["s21_min_db"] for r in runs)
    figures["s11_max_db"] = max(r["s11_max_db"] for r in runs)
    figures["mu_min"] = min(r["mu_min"] for r in runs)
    figures["nf_max_db"] = max(r["nf_max_db"] for r in runs)
    for key in ("bias_code", "band_code"):
        figures[f"{key}_min"] = min(r[key] for r in runs)
        figures[f"{key}_max"] = max(r[key] for r in runs)
    return figures


def measure():
    return measure_cases(tolerance_cases(), "inductors")


def measure_returns():
    return measure_cases(return_cases(), "returns")


def main():
    dut.bench_main("inductors", measure)


def main_returns():
    dut.bench_main("returns", measure_returns)


if __name__ == "__main__":
    main()
