"""`make trim DIE=...`: trim one simulated die at 27 C and 1.8 V and print its codes.

DIE is a process corner of the sign-off configuration (tt, ss, ff), optionally with a mismatch
sample: ff_seed3 is the fast corner's third mismatch sample. The trim runs as the bench `trim`
through `signoff sim`, so it sees the sign-off's own corner header (models, corner resistors and
capacitors, seed); this script only chooses the run and reads the codes that the bench printed.

    python3 -m kolvar.trim_die signoff/kolvar.toml ff_seed3
"""
import re
import subprocess
import sys
from pathlib import Path

DIE = re.compile(r"(?P<corner>[a-z]+)(?:_seed(?P<seed>[1-9]\d*))?")
FIGURE = re.compile(r"^\s*(band_code|bias_code|s21_2g_trim_db|trim_peak_ghz|final_peak_ghz|final_peak_reported)\s*=\s*(\S+)\s*$", re.M)


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m kolvar.trim_die CONFIG DIE   (DIE: tt, ss, ff, or e.g. ff_seed3)")
    config, die = argv
    match = DIE.fullmatch(die)
    if not match:
        sys.exit(f"DIE={die}: expected a corner name, optionally with _seedN (e.g. ff_seed3)")
    corner, seed = match["corner"], int(match["seed"] or 0)
    # signoff sim draws samples 1..N and takes N = 0 or N >= 2: sample 1 comes from a run of two.
    samples = 0 if seed == 0 else max(seed, 2)
    command = ["signoff", "sim", config, "trim", "--corner", corner,
               "--at", "temp=27", "--at", "vdd=1.8", "--samples", str(samples)]
    done = subprocess.run(command, capture_output=True, text=True)
    name = Path(config).stem
    suffix = f"_sample_{seed}" if seed else ""
    runs = sorted(Path("build/signoff", f"{name}.sim.trim", "spec", "trim").glob(
        f"{corner}_temp_27*_vdd_1.8{suffix}"))
    if done.returncode != 0 or len(runs) != 1:
        sys.stderr.write(done.stdout + done.stderr)
        sys.exit(f"trim of {die}: signoff sim failed or left no single run folder ({len(runs)} found)")
    log = (runs[0] / "command.log").read_text()
    codes = dict(FIGURE.findall(log))
    if "band_code" not in codes or "bias_code" not in codes:
        sys.stderr.write(log[-3000:])
        sys.exit(f"trim of {die}: the die failed trim or the bench printed no codes; see {runs[0]}/command.log")
    print(f"die {die}: corner {corner}, mismatch sample {seed or 'none'}, trimmed at 27 C and 1.8 V")
    for key in ("band_code", "bias_code", "trim_peak_ghz", "s21_2g_trim_db", "final_peak_ghz",
                "final_peak_reported"):
        if key in codes:
            print(f"  {key} = {codes[key]}")


if __name__ == "__main__":
    main(sys.argv[1:])
