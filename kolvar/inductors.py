"""The inductor-tolerance bench (review R19): the sp bench's trim and measurement with each off-core
inductor (Lg, Ls, Ld) in turn at -5% and +5% of its design value, every case trimmed on its own.

    signoff sim signoff/kolvar.toml inductors --corner ss --at temp=-40 --at vdd=1.62 --samples 0

Prints, for each case (lg_m5 ... ld_p5): the kept codes, the least S21 over the band, the worst
S11 and the worst NF at the measure point, and, over the six cases, the least S21 and the worst
S11. A die that fails its trim fails the bench (a scrapped die is no measurement). No row reads it.
"""
from kolvar import dut, sp
from kolvar.ngspice import run_dir

DESIGN = {"lg": 6.6e-9, "ls": 1.0e-9, "ld": 3.25e-9}     # spice/kolvar.spice, the top level's values
TOLERANCE = 0.05


def measure():
    figures, least_s21, worst_s11 = {}, [], []
    for name, value in DESIGN.items():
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
