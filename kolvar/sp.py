"""The sp bench: trim the die, then S-parameters and noise at the measure point, codes frozen.

    python3 -m kolvar.sp     (a sign-off command bench: SIGNOFF_* set, run from the project root)

Runs, all on the die of $SIGNOFF_HEADER (same seed, same circuit):
  trim/   benches/trim.cir   the tester's trim at 27 C, 1.8 V (kolvar/trim.py)
  sp/     benches/sp.cir     op check at the trim and measure points, S21(2.0 GHz) at the trim point
                             (same die), idle core current from the ramp transient, .sp 0.1-10 GHz,
                             .sp 0.01-20 GHz for the wide mu (R20). When the measure point is the
                             trim point, the deck runs that point's op and ramp once and says so
                             (meas_is_trim = 1): the trim point's check and ramp stand for both.
  noise/  benches/noise.cir  S21(2.0 GHz) at the trim point (same die), op currents, .noise over
                             the band with RGATE and with RGATE at 1 mohm (R15)
Prints only figure lines `name = number`; exits non-zero on any failure (a failed trim too, R8).
"""

import numpy as np

from kolvar import dut
from kolvar.measure import band, db20, least, mu, nf_db, read_sp
from kolvar.ngspice import NgspiceError, read_prints, read_wrdata, run, run_dir
from kolvar.trim import check_same_die, run_trim

BAND_LO, BAND_HI, F_CENTRE = 1.83e9, 2.17e9, 2.0e9
DAC_BASE_LEGS = 2    # kolvar_dac: IOUT = (2 + B) x IREF


def measure(base=None, inductors=None):
    """The sp bench's figures in run folders under `base` (default: $SIGNOFF_DIR/sp_bench);
    `inductors` trims and measures a die with other off-core inductor values (R19)."""
    t_meas, v_meas = dut.measure_point()
    base = base or run_dir("sp_bench")
    trim, err_trim_run = run_trim(base / "trim", inductors=inductors)

    folder = dut.prepare(base / "sp", "sp.cir", "sp", trim, t_meas, v_meas)
    log = run("sp.cir", folder, max_rows=20000)
    err_trim, ramp_trim = dut.check_point(log, folder, "trim")
    if dut.measure_is_trim(log, t_meas, v_meas, "sp run"):
        # the deck ran the trim point's op and ramp once (meas_is_trim = 1): they stand for both
        meas = "trim"
        err_meas, ramp = err_trim, ramp_trim
    else:
        meas = "meas"
        err_meas, ramp = dut.check_point(log, folder, "meas")
    check_same_die(trim, read_prints(log, ["s21_trim_db"])["s21_trim_db"], "sp run")
    ntwk = read_sp(folder / "sp_meas.txt")
    wide = read_sp(folder / "sp_wide.txt")

    folder = dut.prepare(base / "noise", "noise.cir", "noise", trim, t_meas, v_meas)
    log = run("noise.cir", folder, max_rows=1000)
    check_same_die(trim, read_prints(log, ["s21_trim_db"])["s21_trim_db"], "noise run")
    op = read_prints(log, ["op_core_meas", "op_iref_meas"])
    sp_op = read_prints((base / "sp" / "sp.log").read_text(), [f"op_core_{meas}", f"op_iref_{meas}"])
    sp_op = {"op_core_meas": sp_op[f"op_core_{meas}"], "op_iref_meas": sp_op[f"op_iref_{meas}"]}
    for name in op:
        if abs(op[name] - sp_op[name]) > 1e-3 * abs(sp_op[name]):
            raise NgspiceError(f"noise run: {name} {op[name]:.6g} differs from the sp run's "
                               f"{sp_op[name]:.6g}: not the same circuit")
    nf = nf_db(read_wrdata(folder / "noise_meas.txt", ["inoise_spectrum"])["inoise_spectrum"])
    nf_norg = nf_db(read_wrdata(folder / "noise_norg.txt", ["inoise_spectrum"])["inoise_spectrum"])

    inband = band(ntwk, BAND_LO, BAND_HI)
    s21_band = db20(inband.s[:, 1, 0])
    centre = np.argmin(np.abs(ntwk.f - F_CENTRE))
    if abs(ntwk.f[centre] - F_CENTRE) > 1.0:
        raise NgspiceError("the .sp sweep has no point at 2.0 GHz")
    s21_2g = float(db20(ntwk.s[centre, 1, 0]))
    mu_min, mu_f = least(ntwk.f, mu(ntwk))
    mu_wide, mu_wide_f = least(wide.f, mu(wide))
    return {
        "s21_min_db": float(s21_band.min()),
        "s21_2g_db": s21_2g,
        "s21_drift_db": abs(s21_2g - trim.s21_2g_db),
        "s21_droop_db": s21_2g - float(s21_band.min()),
        "nf_max_db": float(np.max(nf)),
        "nf_max_norg_db": float(np.max(nf_norg)),
        "s11_max_db": float(db20(inband.s[:, 0, 0]).max()),
        "mu_min": mu_min,
        "mu_min_ghz": mu_f / 1e9,
        "mu_wide_min": mu_wide,
        "mu_wide_ghz": mu_wide_f / 1e9,
        "s22_max_db": float(db20(inband.s[:, 1, 1]).max()),
        "core_ma": 1e3 * ramp["i(v.xdut.vcore)"],
        # the reference mirror with its DAC alone (R28): core current over IREF x (2 + B), the
        # mirror ratio at the kept code, free of IREF's own mismatch and of the trim's steps
        "mirror_gain": ramp["i(v.xdut.vcore)"]
        / (ramp["i(v.xdut.xmacro.viref)"] * (DAC_BASE_LEGS + trim.bias_code)),
        "band_code": trim.band_code,
        "bias_code": trim.bias_code,
        "final_peak_ghz": trim.final_peak_hz / 1e9,
        "final_peak_reported": int(trim.final_peak_reported),
        "op_err_pct": 100 * max(err_trim_run, err_trim, err_meas),
    }


def main():
    dut.bench_main("sp", measure)


if __name__ == "__main__":
    main()
