"""The model bench: fit the Verilog-A model at one corner point, then compare it with the circuit.

    python3 -m kolvar.model_bench   (the sign-off command bench `model`: SIGNOFF_* set, run from
                                     the project root; `make model CORNER=tt` runs it and prints
                                     the table of errors per code)

At the corner's point (SIGNOFF_TEMP, SIGNOFF_VDD), on the die of $SIGNOFF_HEADER, no trim for the
small-signal part (every code is measured):
  circuit_ac/     benches/model_ac.cir     the extracted core's S-parameters (1 to 3 GHz) and
                                           supply currents at all 128 codes, one ngspice session
  circuit_noise/  benches/model_noise.cir  its NF over the band at all 128 codes, one session
  fit             kolvar/model.py          the small-signal parameters (S11, S21, S22 from 1.5 to
                                           2.5 GHz), then gamma per code from the NF
  large/          kolvar/model_large.py    the trim of the die on the schematic core, then IIP3
                                           and P1dB at every bias code at the kept band code from
                                           two-tone and one-tone transients of the circuit, and the
                                           model's (imax, k3) per bias code fitted to them
  model/          benches/model_va.cir     model/kolvar.va compiled once (OpenVAF), one card a
                                           code; S21 and S11 at all codes in one AC run, NF per code
Writes in its run folder: s21_codes.csv, nf_codes.csv, large_signal.csv and cards.spice (the
model's card library of this corner point).
Prints: s21_err_db (the row model_s21: |S21 model - S21 circuit| at 2.0 GHz, worst over the 128
codes), iip3_err_db and p1db_err_db (worst over the bias codes), nf_err_db (worst over the band
and the codes), and where each worst lies. Exits non-zero on any failed run, and when any code's
model lacks a finite IIP3 or P1dB (kolvar/model_large.py refuses it).
"""
import csv
import os
import shutil
import sys
from pathlib import Path

# One thread for numpy's least squares (the tones' fits solve hundreds of terms; the machine's
# cores belong to the sign-off's parallel runs). Set before numpy loads.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

from kolvar import dut, model
from kolvar.measure import db20, nf_db
from kolvar.ngspice import (ROOT, NgspiceError, OutputError, read_wrdata, run, run_dir,
                            schematic_core, write_stack)
from kolvar.trim import run_trim

CODES = [(f, b) for f in range(model.N_BAND) for b in range(model.N_BIAS)]


def circuit_run(base, deck, kind, t_meas, v_meas):
    """One circuit session over all codes: a run folder with the stack, the fixture at F = 0,
    B = 0 and the deck. Returns (folder, log)."""
    folder = Path(base, Path(deck).stem)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    write_stack(folder)
    (folder / "dut.spice").write_text(dut.fixture(kind, 0, 0, t_meas=t_meas, v_meas=v_meas))
    shutil.copy(ROOT / "benches" / deck, folder / deck)
    return folder, run(deck, folder, max_rows=1000)


def read_circuit_sp(folder):
    """(freq, S as 8 x 16 x F x 2 x 2) from model_sp_F_B.txt."""
    freq, S = None, None
    for f, b in CODES:
        t = read_wrdata(folder / f"model_sp_{f}_{b}.txt",
                        ["frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2"])
        if S is None:
            freq = t["frequency"].real
            S = np.zeros((model.N_BAND, model.N_BIAS, len(freq), 2, 2), complex)
        elif len(t["frequency"]) != len(freq) or np.any(t["frequency"].real != freq):
            raise OutputError(f"model_sp_{f}_{b}.txt: another frequency grid")
        S[f, b, :, 0, 0], S[f, b, :, 0, 1] = t["s_1_1"], t["s_1_2"]
        S[f, b, :, 1, 0], S[f, b, :, 1, 1] = t["s_2_1"], t["s_2_2"]
    return freq, S


def read_noise(folder, stem):
    """(freq, NF in dB as 8 x 16 x F) from <stem>_F_B.txt."""
    freq, nf = None, np.zeros((model.N_BAND, model.N_BIAS, 0))
    rows = []
    for f, b in CODES:
        t = read_wrdata(folder / f"{stem}_{f}_{b}.txt", ["frequency", "inoise_spectrum"])
        if freq is None:
            freq = t["frequency"].real
        elif len(t["frequency"]) != len(freq) or np.any(t["frequency"].real != freq):
            raise OutputError(f"{stem}_{f}_{b}.txt: another frequency grid")
        rows.append(nf_db(t["inoise_spectrum"].real))
    nf = np.array(rows).reshape(model.N_BAND, model.N_BIAS, len(freq))
    return freq, nf


def codes_spice(t_meas, v_meas):
    """codes.spice of the model run: one instance a code with its source and load."""
    lines = ["* Kolvar model bench: one model instance a code (written by kolvar/model_bench.py).",
             f".param t_meas={t_meas:g}", f".csparam t_meas={t_meas:g}",
             f"Vdd vdd 0 dc {v_meas:g}"]
    for f, b in CODES:
        c = f"{f}_{b}"
        lines += [f"N_{c} in_{c} o_{c} vdd 0 {model.card_name(f, b)}",
                  f"Vs_{c} vs_{c} 0 dc 0 ac 1",
                  f"Rsrc_{c} vs_{c} in_{c} 50 dtemp={{16.85-t_meas}}",
                  f"Rload_{c} o_{c} 0 50 noisy=0"]
    return "\n".join(lines) + "\n"


def read_model_ac(folder, freq_expected):
    """(S21, S11) of the model, 8 x 16 x F, from model_ac_F_B.txt."""
    s21 = np.zeros((model.N_BAND, model.N_BIAS, len(freq_expected)), complex)
    s11 = np.zeros_like(s21)
    for f, b in CODES:
        c = f"{f}_{b}"
        t = read_wrdata(folder / f"model_ac_{c}.txt", ["frequency", f"v(o_{c})", f"v(in_{c})"])
        freq = t["frequency"].real
        if len(freq) != len(freq_expected) or np.any(np.abs(freq - freq_expected) > 1.0):
            raise OutputError(f"model_ac_{c}.txt: not the circuit's frequency grid")
        s21[f, b] = 2 * t[f"v(o_{c})"]
        s11[f, b] = 2 * t[f"v(in_{c})"] - 1
    return s21, s11


def write_csv(path, header, rows):
    with open(path, "w", newline="") as out:
        w = csv.writer(out)
        w.writerow(header)
        w.writerows(rows)


def measure():
    from kolvar import model_large

    t_meas, v_meas = dut.measure_point()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    base = run_dir("model_bench")

    # --- the circuit at every code (extracted core)
    folder, log = circuit_run(base, "model_ac.cir", "sp", t_meas, v_meas)
    freq, S = read_circuit_sp(folder)
    supply = model.read_op_codes(log)
    folder, _ = circuit_run(base, "model_noise.cir", "noise", t_meas, v_meas)
    nfreq, nf_circuit = read_noise(folder, "model_noise")
    i2 = int(np.argmin(np.abs(freq - model.F_ROW)))
    if abs(freq[i2] - model.F_ROW) > 1.0:
        raise OutputError("the circuit's AC sweep has no point at 2.0 GHz")

    # --- the small-signal fit, then gamma per code
    fit, result = model.fit_sparams(freq, S)
    sys.stderr.write(f"model: small-signal fit, {result.nfev} evaluations, cost {result.cost:.4g}\n")
    fit.gamma = model.fit_gamma(fit, nfreq, nf_circuit, t_meas)
    fit.supply = {code: (core, max(total - core, 0.0)) for code, (core, total) in supply.items()}

    # --- compile once; the large-signal part (the die trimmed on the schematic core, circuit
    # transients at every bias code at the kept band code, imax and k3 per bias code)
    osdi = model.compile_va(base)
    trim, _ = run_trim(base / "large" / "trim", netlist=schematic_core)
    refused = None
    try:
        rows_large, fit.large = model_large.large_signal(
            base / "large", trim, osdi, lambda bias: fit.card(trim.band_code, bias), t_meas, v_meas)
    except model_large.LargeSignalRefused as error:
        refused, rows_large, fit.large = error, error.rows, error.fits
    write_csv(base / "large_signal.csv",
              ["bias", "band", "iip3_circuit_dbm", "iip3_model_dbm", "p1db_circuit_dbm",
               "p1db_model_dbm"],
              [(r["bias"], r["band"], *(("" if r[k] is None else f"{r[k]:.3f}") for k in
                ("iip3_circuit_dbm", "iip3_model_dbm", "p1db_circuit_dbm", "p1db_model_dbm")))
               for r in rows_large])
    if refused is not None:
        raise refused

    # --- the model at every code
    mdir = base / "model"
    mdir.mkdir(exist_ok=True)
    for old in mdir.glob("*.txt"):
        old.unlink()
    shutil.copy(osdi, mdir / "kolvar.osdi")
    cards = model.cards_text(fit, corner, f"{t_meas:g} C, {v_meas:g} V")
    (mdir / "cards.spice").write_text(cards)
    (base / "cards.spice").write_text(cards)
    (mdir / "codes.spice").write_text(codes_spice(t_meas, v_meas))
    shutil.copy(ROOT / "benches" / "model_va.cir", mdir / "model_va.cir")
    run("model_va.cir", mdir, max_rows=1000)
    s21_model, _ = read_model_ac(mdir, freq)
    mfreq, nf_model = read_noise(mdir, "model_noise")
    if len(mfreq) != len(nfreq) or np.any(np.abs(mfreq - nfreq) > 1.0):
        raise OutputError("the model's noise grid is not the circuit's")

    s21_c = db20(S[:, :, i2, 1, 0])
    s21_m = db20(s21_model[:, :, i2])
    err = np.abs(s21_m - s21_c)
    nf_err = np.abs(nf_model - nf_circuit).max(axis=-1)
    write_csv(base / "s21_codes.csv", ["band", "bias", "s21_circuit_db", "s21_model_db", "err_db"],
              [(f, b, f"{s21_c[f, b]:.4f}", f"{s21_m[f, b]:.4f}", f"{s21_m[f, b] - s21_c[f, b]:.4f}")
               for f, b in CODES])
    write_csv(base / "nf_codes.csv", ["band", "bias", "nf_circuit_db", "nf_model_db"],
              [(f, b, f"{nf_circuit[f, b].max():.4f}", f"{nf_model[f, b].max():.4f}")
               for f, b in CODES])
    worst = np.unravel_index(int(np.argmax(err)), err.shape)
    worst_nf = np.unravel_index(int(np.argmax(nf_err)), nf_err.shape)
    iip3_err = [abs(r["iip3_model_dbm"] - r["iip3_circuit_dbm"]) for r in rows_large]
    p1db_err = [abs(r["p1db_model_dbm"] - r["p1db_circuit_dbm"]) for r in rows_large]
    for name, values in (("iip3", iip3_err), ("p1db", p1db_err)):
        if len(values) != model.N_BIAS or not np.all(np.isfinite(values)):
            raise OutputError(f"model bench: {name} is not finite at every bias code")
    return {
        "s21_err_db": float(err.max()),
        "s21_err_band": int(worst[0]),
        "s21_err_bias": int(worst[1]),
        "s21_circuit_min_db": float(s21_c.min()),
        "s21_circuit_max_db": float(s21_c.max()),
        "nf_err_db": float(nf_err.max()),
        "nf_err_band": int(worst_nf[0]),
        "nf_err_bias": int(worst_nf[1]),
        "iip3_err_db": float(max(iip3_err)),
        "iip3_err_bias": int(np.argmax(iip3_err)),
        "p1db_err_db": float(max(p1db_err)),
        "p1db_err_bias": int(np.argmax(p1db_err)),
        "large_band_code": int(trim.band_code),
        "large_bias_code": int(trim.bias_code),
    }


def main():
    dut.bench_main("model", measure)


if __name__ == "__main__":
    main()
