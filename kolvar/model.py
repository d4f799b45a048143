"""The behavioural model's small-signal fit: model/kolvar.va's equations in numpy, fitted to the
circuit's S-parameters and noise at every trim code of one corner point ("Kolvar behavioural
model: design").

The two-port (model/kolvar.va, node by node; the supply pins are AC ground):
  in  -- zg = j w lg + rlg + rgate + rin + 1 / (j w cblk) --  g
  g   -- j w cgp -- ground;  g -- j w ct + 1 / rbig -- s;  g -- j w cf -- d
  s   -- 1 / (j w ls + rls + rstrap) + j w css -- ground
  d   -- 1 / (j w ld + rld) + j w cd + gd -- ground;  d -- j w c1 -- out
  out -- 1 / (r2 + 1 / (j w c2)) + 1 / (rmu + 1 / (j w cmu)) + j w cout -- ground
  the cascode's current gm v(g, s) / (1 + j w tau) from d to s (tau: its cascode node's pole).
The internal nodes are eliminated (Kron reduction) onto the ports, then S = (1 - Z0 Y)(1 + Z0 Y)^-1.

What is fitted, and how it is indexed:
  per corner point  rin, cgp, css, cf, c1, c2, r2, rmu, cout (the layout and the kit's corner)
  per bias code B   gm, ct (Cgs moves with the current), gdb (the cascode's output loss), tau (the
                    cascode node's time constant: without it S21 at low codes missed by 0.4 dB at ss)
  per band code F   cd (the bank's capacitance), gdf (the bank's switch loss; gdf = 0 at F = 0)
  per code (F, B)   gd = gdb + gdf, and gamma (the drain noise factor that gives the circuit's NF)
The inductors, the straps, Cblk, Rbig and Cmu keep the top level's and the core's values.
The large-signal pair (imax, k3) per bias code comes from kolvar/model_large.py.
"""
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares
from scipy.sparse import lil_matrix

from kolvar.ngspice import ROOT, NgspiceError

Z0 = 50.0
K_B = 1.380649e-23
T0 = 290.0
MODULE = "kolvar_lna"
VA = ROOT / "model" / "kolvar.va"

# The top level's and the core's values (spice/kolvar.spice, spice/kolvar_core.spice).
FIXED = {"lg": 6.6e-9, "ls": 1.0e-9, "ld": 3.25e-9, "qind": 10.0, "fq": 2.0e9,
         "rgate": 0.39, "rstrap": 0.30, "cblk": 5.0e-12, "rbig": 1.0e5, "cmu": 10e-12}
SHARED = ["rin", "cgp", "css", "cf", "c1", "c2", "r2", "rmu", "cout"]
PER_BIAS = ["gm", "ct", "gdb", "tau"]
PER_BAND = ["cd", "gdf"]
# Units of the fit's variables (so that every variable is of order one).
UNIT = {"rin": 1.0, "cgp": 1e-12, "css": 1e-12, "cf": 1e-15, "c1": 1e-12, "c2": 1e-12,
        "r2": 100.0, "rmu": 1000.0, "cout": 1e-12, "gm": 0.01, "ct": 1e-12, "gdb": 1e-3,
        "cd": 1e-12, "gdf": 1e-3, "tau": 1e-12}
START = {"rin": 2.0, "cgp": 0.05e-12, "css": 0.05e-12, "cf": 5e-15, "c1": 1.8e-12,
         "c2": 0.2e-12, "r2": 100.0, "rmu": 1090.0, "cout": 0.05e-12}
N_BAND, N_BIAS = 8, 16
FIT_LO, FIT_HI = 1.5e9, 2.5e9      # S-parameters fitted over this range
F_ROW = 2.0e9                      # the row's frequency


def losses(p):
    """Series losses of the off-core inductors at Q = qind at fq, as spice/kolvar_ind.spice."""
    wq = 2 * np.pi * p["fq"]
    return wq * p["lg"] / p["qind"], wq * p["ls"] / p["qind"], wq * p["ld"] / p["qind"]


def admittance(p, freq):
    """Nodal admittance matrix [in, g, s, d, out] of the model at `freq` (shape ... x F x 5 x 5).
    The values in `p` may be arrays of the codes' shape (broadcast against freq on the last axis)."""
    jw = 2j * np.pi * np.asarray(freq)
    v = {k: np.asarray(val, float)[..., None] for k, val in p.items()}
    rlg, rls, rld = losses(v)
    shape = np.broadcast_shapes(*(a.shape for a in v.values()), jw.shape)
    Y = np.zeros(shape + (5, 5), complex)
    IN, G, S, D, OUT = range(5)

    def branch(a, b, y):
        y = np.broadcast_to(y, shape)
        Y[..., a, a] += y
        if b is not None:
            Y[..., b, b] += y
            Y[..., a, b] -= y
            Y[..., b, a] -= y

    branch(IN, G, 1 / (jw * v["lg"] + rlg + v["rgate"] + v["rin"] + 1 / (jw * v["cblk"])))
    branch(G, None, jw * v["cgp"])
    branch(G, S, jw * v["ct"] + 1 / v["rbig"])
    branch(G, D, jw * v["cf"])
    branch(S, None, 1 / (jw * v["ls"] + rls + v["rstrap"]) + jw * v["css"])
    branch(D, None, 1 / (jw * v["ld"] + rld) + jw * v["cd"] + v["gd"])
    branch(D, OUT, jw * v["c1"])
    branch(OUT, None, 1 / (v["r2"] + 1 / (jw * v["c2"])) + 1 / (v["rmu"] + 1 / (jw * v["cmu"]))
           + jw * v["cout"])
    gm = np.broadcast_to(v["gm"] / (1 + jw * v["tau"]), shape)
    Y[..., D, G] += gm
    Y[..., D, S] -= gm
    Y[..., S, G] -= gm
    Y[..., S, S] += gm
    return Y


def sparams(p, freq):
    """S-parameters (... x F x 2 x 2) of the model: ports in and out, Z0 = 50 ohm."""
    Y = admittance(p, freq)
    P, I = [0, 4], [1, 2, 3]
    Ypp, Ypi = Y[..., P, :][..., :, P], Y[..., P, :][..., :, I]
    Yip, Yii = Y[..., I, :][..., :, P], Y[..., I, :][..., :, I]
    Yr = Ypp - Ypi @ np.linalg.solve(Yii, Yip)
    E = np.eye(2)
    return (E - Z0 * Yr) @ np.linalg.inv(E + Z0 * Yr)


def noise_parts(p, freq, temp_c):
    """(A, B) of the model's noise factor F = 1 + A + gamma B at each code and frequency: A from
    the losses, B from the drain noise at gamma = 1, each over the 50 ohm source's output noise
    at T0 = 290 K (the source and a noiseless 50 ohm load as in the noise fixture)."""
    kt = 4 * K_B * (temp_c + 273.15)
    Y = admittance(p, freq)
    Y[..., 0, 0] += 1 / Z0
    Y[..., 4, 4] += 1 / Z0
    Z = np.linalg.inv(Y)
    jw = 2j * np.pi * np.asarray(freq)
    v = {k: np.asarray(val, float)[..., None] for k, val in p.items()}
    rlg, rls, rld = losses(v)

    def out(a, b, psd):
        """Output noise power of a current source of `psd` (A^2/Hz) from node a to node b."""
        za = Z[..., 4, a] - (Z[..., 4, b] if b is not None else 0)
        return np.abs(za) ** 2 * psd

    zg = jw * v["lg"] + rlg + v["rgate"] + v["rin"] + 1 / (jw * v["cblk"])
    zs = jw * v["ls"] + rls + v["rstrap"]
    zd = jw * v["ld"] + rld
    z2 = v["r2"] + 1 / (jw * v["c2"])
    zmu = v["rmu"] + 1 / (jw * v["cmu"])
    source = out(0, None, 4 * K_B * T0 / Z0)
    losses_out = (out(0, 1, kt * (rlg + v["rgate"] + v["rin"]) / np.abs(zg) ** 2)
                  + out(1, 2, kt / v["rbig"])
                  + out(2, None, kt * (rls + v["rstrap"]) / np.abs(zs) ** 2)
                  + out(3, None, kt * rld / np.abs(zd) ** 2)
                  + out(3, None, kt * v["gd"])
                  + out(4, None, kt * v["r2"] / np.abs(z2) ** 2)
                  + out(4, None, kt * v["rmu"] / np.abs(zmu) ** 2))
    drain = out(3, 2, kt * v["gm"])
    return losses_out / source, drain / source


class Fit:
    """The small-signal parameters of one corner point, and the cards per code."""

    def __init__(self, shared, bias, band, gamma=None, large=None, supply=None):
        self.shared = shared          # {name: value}
        self.bias = bias              # {name: array of 16}
        self.band = band              # {name: array of 8}
        self.gamma = gamma            # array 8 x 16
        self.large = large or {}      # {bias: (imax, k3)}
        self.supply = supply or {}    # {(band, bias): (idd, ibias)}

    def arrays(self):
        """Every parameter as an array of shape (8, 16) (band, bias), for the numpy equations."""
        p = {k: np.full((N_BAND, N_BIAS), v) for k, v in {**FIXED, **self.shared}.items()}
        for k in ("gm", "ct", "tau"):
            p[k] = np.broadcast_to(self.bias[k][None, :], (N_BAND, N_BIAS))
        p["cd"] = np.broadcast_to(self.band["cd"][:, None], (N_BAND, N_BIAS))
        p["gd"] = self.bias["gdb"][None, :] + self.band["gdf"][:, None]
        return p

    def card(self, band, bias):
        """The model's parameters at one code: {name: value} (model/kolvar.va's names)."""
        p = {**FIXED, **self.shared}
        p.update(gm=self.bias["gm"][bias], ct=self.bias["ct"][bias], tau=self.bias["tau"][bias],
                 cd=self.band["cd"][band],
                 gd=self.bias["gdb"][bias] + self.band["gdf"][band])
        if self.gamma is not None:
            p["gamma"] = self.gamma[band, bias]
        if bias in self.large:
            p["imax"], p["k3"] = self.large[bias]
        if (band, bias) in self.supply:
            p["idd"], p["ibias"] = self.supply[(band, bias)]
        return p


def card_name(band, bias):
    return f"kolvar_f{band}_b{bias:02d}"


def model_card(name, params):
    """A `.model` line of the compiled module, one parameter a continuation line."""
    lines = [f".model {name} {MODULE}"]
    lines += [f"+ {k}={params[k]:.9g}" for k in sorted(params)]
    return "\n".join(lines)


def cards_text(fit, corner, point):
    """The model's card library of one corner point: one card a code, named kolvar_f<F>_b<BB>."""
    head = [f"* Kolvar behavioural model cards, {corner} at {point} (written by kolvar/model.py from",
            "* the model bench's fit; generated). Instance: N1 RF_IN RF_OUT VDD VSS kolvar_f3_b07"]
    body = [model_card(card_name(f, b), fit.card(f, b)) for f in range(N_BAND) for b in range(N_BIAS)]
    return "\n".join(head + body) + "\n"


def _unpack(u):
    x = {}
    i = 0
    for k in SHARED:
        x[k] = u[i] * UNIT[k]
        i += 1
    for k in PER_BIAS:
        x[k] = u[i:i + N_BIAS] * UNIT[k]
        i += N_BIAS
    x["cd"] = u[i:i + N_BAND] * UNIT["cd"]
    i += N_BAND
    x["gdf"] = np.concatenate([[0.0], u[i:i + N_BAND - 1] * UNIT["gdf"]])
    return x


def _fit_from(x):
    return Fit({k: float(x[k]) for k in SHARED}, {k: x[k] for k in PER_BIAS},
               {k: x[k] for k in PER_BAND})


def _sparsity(n_freq):
    """Which variable moves which residual: shared ones all, a bias code's its 8 codes, a band
    code's its 16 (the residuals: 3 S-parameters x re, im x codes x frequencies)."""
    n_var = len(SHARED) + len(PER_BIAS) * N_BIAS + N_BAND + N_BAND - 1
    rows = np.arange(2 * 3 * N_BAND * N_BIAS * n_freq).reshape(2, 3, N_BAND, N_BIAS, n_freq)
    J = lil_matrix((rows.size, n_var), dtype=int)
    col = 0
    for _ in SHARED:
        J[:, col] = 1
        col += 1
    for _ in PER_BIAS:
        for b in range(N_BIAS):
            for r in rows[:, :, :, b, :].ravel():
                J[r, col] = 1
            col += 1
    for f in range(N_BAND):
        for r in rows[:, :, f, :, :].ravel():
            J[r, col] = 1
        col += 1
    for f in range(1, N_BAND):
        for r in rows[:, :, f, :, :].ravel():
            J[r, col] = 1
        col += 1
    return J


def start_values(s21_2g):
    """Start of the fit: gm from the circuit's S21 at 2.0 GHz (S21 grows about as gm), Ct and the
    tank from the design's values ("Kolvar core: design")."""
    gain = 10 ** (np.asarray(s21_2g).mean(axis=0) / 20)          # per bias code
    gm = np.clip(0.05 * gain / gain.max(), 0.003, 0.2)
    u = [START[k] / UNIT[k] for k in SHARED]
    u += list(gm / UNIT["gm"]) + [0.8] * N_BIAS + [0.3] * N_BIAS + [0.0] * N_BIAS
    u += list(np.linspace(1.4, 0.2, N_BAND)) + [0.0] * (N_BAND - 1)
    return np.array(u, float)


def fit_sparams(freq, S, max_nfev=60):
    """Fit the model to the circuit's S-parameters S (8 x 16 x F x 2 x 2, band x bias) over
    FIT_LO..FIT_HI: S11, S21 and S22, complex, S21 weighted 3 times and taken relative to its size at each code
    and frequency. Returns (Fit, result)."""
    freq = np.asarray(freq)
    keep = (freq >= FIT_LO - 1) & (freq <= FIT_HI + 1)
    f, target = freq[keep], S[:, :, keep]
    weights = np.array([1.0, 3.0, 1.0])
    i2 = int(np.argmin(np.abs(freq - F_ROW)))
    # S21's error relative to its own size, so that a code of low gain counts as much in dB as one
    # of high gain (the row is in dB at every code)
    s21_scale = np.abs(target[..., 1, 0]).mean() / np.abs(target[..., 1, 0])

    def residual(u):
        fit = _fit_from(_unpack(u))
        m = sparams(fit.arrays(), f)
        r = np.stack([m[..., 0, 0] - target[..., 0, 0],
                      (m[..., 1, 0] - target[..., 1, 0]) * s21_scale,
                      m[..., 1, 1] - target[..., 1, 1]])
        r = r * weights[:, None, None, None]
        return np.concatenate([r.real.ravel(), r.imag.ravel()])

    u0 = start_values(20 * np.log10(np.abs(S[:, :, i2, 1, 0])))
    lb = np.zeros_like(u0)
    lb[len(SHARED) + 2 * N_BIAS - N_BIAS:len(SHARED) + 2 * N_BIAS] = 0.1   # ct >= 0.1 pF
    for name, least in (("r2", 10.0), ("rmu", 100.0)):
        # a loss resistor of nearly 0 ohm makes the simulator's matrix ill-conditioned (seen: r2
        # fitted to 5e-13 ohm, and the model's S21 in ngspice 3 dB under its numpy value)
        lb[SHARED.index(name)] = least / UNIT[name]
    ub = np.full_like(u0, np.inf)
    result = least_squares(residual, u0, bounds=(lb, ub), jac_sparsity=_sparsity(len(f)),
                           x_scale="jac", max_nfev=max_nfev)
    if not np.all(np.isfinite(result.x)):
        raise NgspiceError("model fit: parameters not finite")
    return _fit_from(_unpack(result.x)), result


def fit_gamma(fit, freq, nf_db, temp_c):
    """The drain noise factor per code, so that the model's noise factor over the band is the
    circuit's in the least-squares sense: F - 1 = A + gamma B is linear in gamma."""
    A, B = noise_parts(fit.arrays(), freq, temp_c)
    target = 10 ** (np.asarray(nf_db) / 10) - 1
    gamma = np.sum(B * (target - A), axis=-1) / np.sum(B * B, axis=-1)
    return np.clip(gamma, 0.0, None)


def model_nf_db(fit, freq, temp_c):
    A, B = noise_parts(fit.arrays(), freq, temp_c)
    return 10 * np.log10(1 + A + fit.gamma[..., None] * B)


def compile_va(rundir):
    """Compile model/kolvar.va once with OpenVAF into rundir, for a generic x86-64 CPU (openvaf's
    default target is the host's own, 'native'); returns the .osdi path. Fails when openvaf is
    missing or the compile fails."""
    exe = shutil.which("openvaf")
    if not exe:
        raise NgspiceError("openvaf is not on PATH: the model cannot be compiled")
    Path(rundir).mkdir(parents=True, exist_ok=True)
    out = Path(rundir, "kolvar.osdi")
    done = subprocess.run([exe, "--target_cpu", "generic", str(VA), "-o", str(out)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not out.is_file():
        raise NgspiceError(f"openvaf failed on {VA}:\n{done.stdout}{done.stderr}")
    return out


def read_op_codes(log):
    """The circuit's supply currents per code, from the deck's `op_code F B ICORE ISUPPLY` lines."""
    found = re.findall(r"^op_code\s+(\d+)\s+(\d+)\s+(\S+)\s+(\S+)\s*$", log, re.M)
    table = {}
    for f, b, core, supply in found:
        table[(int(f), int(b))] = (abs(float(core)), abs(float(supply)))
    if len(table) != N_BAND * N_BIAS:
        raise NgspiceError(f"the circuit's AC run printed the op of {len(table)} codes, not "
                           f"{N_BAND * N_BIAS}")
    return table
