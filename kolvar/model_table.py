"""`make model`: run the model bench at one corner through the sign-off, then print its table of
errors per code.

    python3 -m kolvar.model_table signoff/kolvar.toml tt

The bench (kolvar/model_bench.py) runs as `signoff sim CONFIG model --corner CORNER --samples 0` at
the corner's own point; this script reads what it wrote in its run folder (s21_codes.csv,
nf_codes.csv, large_signal.csv) and what it printed, and prints: S21 at 2.0 GHz, circuit and model,
with the error, at every band and bias code; NF, worst over the band; IIP3 and P1dB at every bias
code at the kept band code. Fails when the bench fails or leaves no single run folder.
"""
import csv
import re
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


def read_csv(path):
    if not path.is_file():
        sys.exit(f"make model: {path} is missing: the model bench wrote no table")
    with open(path, newline="") as f:
        return list(csv.DictReader(f))


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m kolvar.model_table CONFIG CORNER")
    config, corner = argv
    out = Path("build/signoff", f"{Path(config).stem}.sim.model")
    command = ["signoff", "sim", config, "model", "--corner", corner, "--samples", "0",
               "--out", str(out)]
    done = subprocess.run(command, capture_output=True, text=True)
    runs = sorted(out.glob(f"spec/model/{corner}*"))
    if done.returncode != 0 or len(runs) != 1:
        sys.stderr.write(done.stdout + done.stderr)
        sys.exit(f"make model: `{' '.join(command)}` failed or left no single run folder "
                 f"({len(runs)} found)")
    run = runs[0]
    figures = dict(FIGURE.findall((run / "command.log").read_text()))
    if "s21_err_db" not in figures:
        sys.exit(f"make model: the bench printed no s21_err_db; see {run}/command.log")
    bench = run / "model_bench"
    s21 = read_csv(bench / "s21_codes.csv")
    nf = {(r["band"], r["bias"]): r for r in read_csv(bench / "nf_codes.csv")}
    large = read_csv(bench / "large_signal.csv")

    print(f"Kolvar model against the circuit at {corner} ({run.name}); run folder {bench}")
    print("S21 at 2.0 GHz (circuit: extracted core) and NF, most over 1.83 to 2.17 GHz, per code:")
    print(f"{'F':>2} {'B':>3} {'S21 circ':>9} {'S21 model':>9} {'err dB':>7} {'NF circ':>8} {'NF model':>8}")
    for r in s21:
        n = nf[(r["band"], r["bias"])]
        print(f"{r['band']:>2} {r['bias']:>3} {float(r['s21_circuit_db']):9.3f} "
              f"{float(r['s21_model_db']):9.3f} {float(r['err_db']):7.3f} "
              f"{float(n['nf_circuit_db']):8.3f} {float(n['nf_model_db']):8.3f}")
    print("IIP3 and input P1dB (circuit: schematic core) per bias code at the kept band code:")
    print(f"{'B':>3} {'F':>2} {'IIP3 circ':>9} {'IIP3 model':>10} {'P1dB circ':>9} {'P1dB model':>10}")
    for r in large:
        print(f"{r['bias']:>3} {r['band']:>2} {float(r['iip3_circuit_dbm']):9.2f} "
              f"{float(r['iip3_model_dbm']):10.2f} {float(r['p1db_circuit_dbm']):9.2f} "
              f"{float(r['p1db_model_dbm']):10.2f}")
    print("Worst: " + ", ".join(f"{k} = {figures[k]}" for k in
                                ("s21_err_db", "nf_err_db", "iip3_err_db", "p1db_err_db")
                                if k in figures))
    print(f"model_s21 row (<= 0.5 dB): {'met' if float(figures['s21_err_db']) <= 0.5 else 'MISSED'}")


if __name__ == "__main__":
    main(sys.argv[1:])
