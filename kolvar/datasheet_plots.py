"""The datasheet's plots (doc/datasheet/*.png, committed; `make datasheet` writes them): small
PNGs of 800 x 500 px from the figures kolvar.datasheet read out of the sign-off run.

    s_nf.png          S21, S11, S22 and NF against frequency at the three corners' own points
    s21_codes.png     S21 at 2.0 GHz against the bias code at the kept band code, circuit and model
    large_signal.png  IIP3 and P1dB against the bias code, circuit and model
    mu_wide.png       mu from 0.01 to 20 GHz
"""
import io

import matplotlib
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from kolvar.measure import db20, mu  # noqa: E402

SIZE, DPI = (8.0, 5.0), 100            # 800 x 500 px
COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
BAND = (1.83, 2.17)                    # GHz

plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.2})



def netlists(corners):
    """The netlist mark of the corners' sp runs (read by the datasheet from their deck stacks)."""
    return " and ".join(sorted({c.sp.netlist for c in corners}))

def _save(fig, path):
    """The figure as a PNG of 64 colours (line plots need no more): a third of the RGBA's size."""
    fig.tight_layout()
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=DPI, format="png")
    plt.close(fig)
    image = Image.open(buffer).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    image.save(path, format="PNG", optimize=True)


def _band(ax):
    ax.axvspan(*BAND, color="0.9", zorder=0)


def s_nf(corners, path):
    """2 x 2: S21, S11, S22 (dB, 0.5 to 4 GHz) and NF (dB, the band)."""
    fig, axes = plt.subplots(2, 2, figsize=SIZE)
    panels = [(axes[0, 0], (1, 0), "S21 (dB)"), (axes[0, 1], (0, 0), "S11 (dB)"),
              (axes[1, 0], (1, 1), "S22 (dB)")]
    for c in corners:
        keep = (c.net.f >= 0.5e9) & (c.net.f <= 4e9)
        f = c.net.f[keep] / 1e9
        f_code, b_code = c.sp.code()
        label = f"{c.label()}, F={f_code} B={b_code}"
        for ax, (i, j), _ in panels:
            ax.plot(f, db20(c.net.s[keep, i, j]), color=COLOURS[c.name], label=label)
        axes[1, 1].plot(c.nf_f / 1e9, c.nf, color=COLOURS[c.name], marker=".", ms=3, label=label)
    for ax, _, name in panels:
        _band(ax)
        ax.set_ylabel(name)
        ax.set_xlabel("frequency (GHz)")
    axes[0, 0].axhline(10, color="k", lw=0.8, ls="--")
    axes[0, 1].axhline(-8, color="k", lw=0.8, ls="--")
    axes[1, 1].axhline(4, color="k", lw=0.8, ls="--")
    axes[1, 1].set_ylabel("NF (dB)")
    axes[1, 1].set_xlabel("frequency (GHz)")
    axes[0, 0].legend(loc="lower center", fontsize=7)
    fig.suptitle("Kolvar: S-parameters and NF at each corner's own point, trimmed "
                 f"({netlists(corners)}; dashed: the row's limit)", fontsize=8)
    _save(fig, path)


def s21_codes(corners, path):
    """S21 at 2.0 GHz against B at each corner's kept F: circuit (line), model (dashed)."""
    fig, ax = plt.subplots(figsize=SIZE)
    for c in corners:
        s = c.model["s21_codes.csv"]
        f_code, b_code = c.sp.code()
        at_f = s["band"] == f_code
        order = np.argsort(s["bias"][at_f])
        b = s["bias"][at_f][order]
        ax.plot(b, s["s21_circuit_db"][at_f][order], color=COLOURS[c.name], marker="o", ms=3,
                label=f"{c.label()}, F={f_code}: circuit (extracted core)")
        ax.plot(b, s["s21_model_db"][at_f][order], color=COLOURS[c.name], ls="--",
                label=f"{c.label()}, F={f_code}: model")
        ax.plot([b_code], [s["s21_circuit_db"][at_f][order][list(b).index(b_code)]], "k*", ms=8)
    ax.axhline(11.0, color="k", lw=0.8, ls=":")
    ax.set_xlabel("bias code B")
    ax.set_ylabel("S21 at 2.0 GHz (dB)")
    ax.set_xticks(range(16))
    ax.legend(fontsize=7)
    ax.set_title("S21 at 2.0 GHz against B (star: the kept B; dotted: the trim's 11.0 dB)")
    _save(fig, path)


def large_signal(corners, path):
    """IIP3 and P1dB against B at the kept F: circuit (schematic core, line), model (dashed)."""
    fig, axes = plt.subplots(1, 2, figsize=SIZE)
    for c in corners:
        g = c.model["large_signal.csv"]
        order = np.argsort(g["bias"])
        b = g["bias"][order]
        band_code = int(g["band"][0])
        for ax, key in ((axes[0], "iip3"), (axes[1], "p1db")):
            ax.plot(b, g[f"{key}_circuit_dbm"][order], color=COLOURS[c.name], marker="o", ms=3,
                    label=f"{c.label()}, F={band_code}: circuit")
            ax.plot(b, g[f"{key}_model_dbm"][order], color=COLOURS[c.name], ls="--",
                    label=f"{c.label()}: model")
    axes[0].set_ylabel("input IP3 (dBm per tone)")
    axes[1].set_ylabel("input P1dB (dBm)")
    for ax in axes:
        ax.set_xlabel("bias code B")
        ax.set_xticks(range(0, 16, 3))
    axes[1].legend(fontsize=6)
    fig.suptitle("IIP3 (tones at 2.00 and 2.02 GHz) and P1dB against B at the kept band code: "
                 "circuit (schematic core, line) and model (dashed)", fontsize=8)
    _save(fig, path)


def mu_wide(corners, path):
    """mu from 0.01 to 20 GHz, log frequency."""
    fig, ax = plt.subplots(figsize=SIZE)
    for c in corners:
        f_code, b_code = c.sp.code()
        ax.semilogx(c.wide.f / 1e9, mu(c.wide), color=COLOURS[c.name],
                    label=f"{c.label()}, F={f_code} B={b_code}")
    ax.axhline(1.0, color="k", lw=0.8)
    ax.axhline(1.05, color="k", lw=0.8, ls="--")
    ax.axvspan(0.1, 10, color="0.93", zorder=0)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("mu")
    ax.legend(fontsize=7)
    ax.set_title("Stability factor mu (shaded: the row's 0.1 to 10 GHz, dashed: its 1.05; "
                 f"{netlists(corners)})")
    _save(fig, path)
