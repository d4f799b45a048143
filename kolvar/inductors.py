"""The inductor-tolerance bench (review R19): the sp bench's trim and measurement with each off-core
inductor (Lg, Ls, Ld) in turn at -5% and +5% of its design value, every case trimmed on its own.

    signoff sim signoff/kolvar.toml inductors --corner ss --at temp=-40 --at vdd=1.62 --samples 0

Prints, for each case (lg_m5 ... ld_p5): the kept codes, the least S21 over the band, the worst
S11 and the worst NF at the measure point, and, over the six cases, the least S21 and the worst
S11. A die that fails its trim fails the bench (a scrapped die is no measurement). No row reads it.
"""
import re

from kolvar import dut, sp
from kolvar.ngspice import ROOT, run_dir

TOLERANCE = 0.05
UNITS = {"n": 1e-9, "p": 1e-12, "u": 1e-6}


def design_values(text=None):
    """{name: henry} of the off-core inductors, the parameters lg, ls, ld of `.subckt kolvar` in
    spice/kolvar.spice (the top level's design values; `text` stands in for the file). Raises
    ValueError when the line or one of the three is missing or does not parse."""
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
    if set(values) != {"lg", "ls", "ld"}:
        raise ValueError(f"spice/kolvar.spice: parameters {sorted(values)}, not lg, ls, ld")
    return {name: values[name] for name in ("lg", "ls", "ld")}


def measure():
    figures, least_s21, worst_s11 = {}, [], []
    for name, value in design_values().items():
        for sign, tag in ((-1, "m5"), (+1, "p5")):
            case = f"{name}_{tag}"
            got = sp.measure(base=run_dir(f"inductors_{case}"),
                             inductors={name: value * (1 + sign * TOLERANCE)})
            for key in ("band_code", "bias_code", "s21_min_db", "s11_max_db", "nf_max_db"):
                figures[f"{case}_{key}"] = got[key]
            least_s21.append(got["s21_min_db"])
            worst_s11.append(got["s11_max_db"])
    figures["s21_min_db"] = min(least_s21)
    figures["s11_max_db"] = max(worst_s11)
    return figures


def main():
    dut.bench_main("inductors", measure)


if __name__ == "__main__":
    main()
