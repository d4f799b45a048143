"""Review R5: the devices of each block.

The RF path (M1, M2, Cex, Cblk, Rbig, band bank, tap, Rmu) uses only nfet_01v8, cap_mim_m3_1 and
res_high_po; pfet_01v8 appears only where no NMOS form exists: the bias (mirror, start-up, PD), the
DAC (legs, switches, bit logic) and the band bank's bit inverters. The cells hold no ideal R, C or L
(those would fail LVS and carry no corner), and none of the devices the tool notes warn against
(res_xhigh_po)."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELL_FILES = ["kolvar_core", "kolvar_band", "kolvar_dac", "kolvar_bias"]
RF_MODELS = re.compile(r"sky130_fd_pr__(nfet_01v8|cap_mim_m3_1|res_high_po_\dp\d\d)$")
PFET = "sky130_fd_pr__pfet_01v8"
PFET_BLOCKS = {"kolvar_dac", "kolvar_bias", "kolvar_bias_start"}
OWN_CELLS = {"kolvar_band", "kolvar_dac", "kolvar_bias_start"}


def subcircuits():
    """{name: (ports, [(instance, nodes, model)])} of every cell file, continuation lines joined."""
    blocks = {}
    for cell in CELL_FILES:
        text = (ROOT / "spice" / f"{cell}.spice").read_text()
        text = re.sub(r"\n\+", " ", text)
        name = None
        for line in text.splitlines():
            line = line.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                name, blocks[words[1]] = words[1], (words[2:], [])
            elif words[0].lower() == ".ends":
                name = None
            elif name and not words[0].startswith("."):
                fields = [w for w in words[1:] if "=" not in w]
                blocks[name][1].append((words[0], fields[:-1], fields[-1]))
    return blocks


def test_every_cell_is_found():
    blocks = subcircuits()
    for name in CELL_FILES + ["kolvar_bias_start"]:
        assert name in blocks and blocks[name][1], f"no devices found in {name}"


def test_cells_hold_kit_devices_only():
    for name, (_, devices) in subcircuits().items():
        for inst, _, model in devices:
            assert inst[0].upper() == "X", f"{name}.{inst}: an ideal element in a drawn cell"
            assert model.startswith("sky130_fd_pr__") or model in OWN_CELLS, f"{name}.{inst}: {model}"
            assert "xhigh_po" not in model, f"{name}.{inst}: res_xhigh_po (tool notes)"


def test_core_rf_path_uses_nfet_mim_and_high_po_only():
    _, devices = subcircuits()["kolvar_core"]
    for inst, _, model in devices:
        if model in OWN_CELLS:
            continue
        assert RF_MODELS.match(model), f"kolvar_core.{inst}: {model} is not an RF-path device"


def test_pfet_only_where_no_nmos_form_exists():
    blocks = subcircuits()
    for name, (_, devices) in blocks.items():
        for inst, nodes, model in devices:
            if model != PFET or name in PFET_BLOCKS:
                continue
            # The band bank may hold pfets only as its bit inverters: gate on a bit pin, source on VDD.
            assert name == "kolvar_band", f"{name}.{inst}: pfet_01v8 outside the allowed blocks"
            drain, gate, source, body = nodes
            assert gate.upper() in {"F0", "F1", "F2"} and source.upper() == "VDD", \
                f"kolvar_band.{inst}: a pfet that is not a bit inverter"
