"""The benches' own copies of the macro's netlist: kolvar_macro with its IREF monitor
(kolvar.ngspice.macro_with_monitor), and the start-up branch of kolvar_bias found, monitored and
removed in the schematic and in a flat extraction (kolvar.startup)."""
import pytest

from kolvar.ngspice import ROOT, NgspiceError, macro_with_monitor
from kolvar.startup import KICK, start_branch, with_monitor, without_start

# A flat extraction of kolvar_bias as Magic writes it: devices X0.., the schematic's net names, the
# start-up subcircuit's inner nets as xstart_*.
EXTRACTED_BIAS = """* kolvar_bias, extracted by Magic
.subckt kolvar_bias IREF VDD VSS PD
X0 kick kick VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
X1 pg kick ns VSS sky130_fd_pr__nfet_01v8 w=4 l=4
X2 xstart_sa PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
X3 xstart_sb kick xstart_sa VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20
X4 VSS kick xstart_sx VSS sky130_fd_pr__nfet_01v8 w=1 l=1
X5 xstart_sx PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
X6 pg xstart_sx VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
X7 IREF kick VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
C0 xstart_sx VSS 1.5f
C1 kick VSS 20f
.ends
"""


def fields(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.split()}


def test_macro_monitor_from_the_file():
    out = macro_with_monitor((ROOT / "spice" / "kolvar_macro.spice").read_text())
    assert ".include" not in out.lower()             # the sign-off netlist holds the cells
    f = fields(out)
    assert f["Xbias"][1] == "irb" and f["VIREF"][1:4] == ["IREF", "irb", "0"]
    assert f["Xcore"][7] == "IREF"                    # the core's IREF port stays on IREF
    assert out.rstrip().splitlines()[-1].lower().startswith(".ends")


def test_macro_without_bias_fails():
    with pytest.raises(NgspiceError, match="Xbias"):
        macro_with_monitor(".subckt kolvar_macro G\nXcore G kolvar_core\n.ends\n")
    with pytest.raises(NgspiceError, match="no whole"):
        macro_with_monitor(".subckt kolvar_other G\n.ends\n")


def test_extracted_start_branch():
    lines, found = start_branch(EXTRACTED_BIAS)
    names = sorted(lines[i].split()[0] for i, _ in found)
    assert names == ["C0", "X2", "X3", "X4", "X5", "X6"]


def test_extracted_monitor_moves_only_the_branch_ground():
    f = fields(with_monitor(EXTRACTED_BIAS))
    assert f["X4"][1] == "vss_su" and f["X4"][4] == "VSS"      # source moved, body stays
    assert f["X5"][3] == "vss_su" and f["X6"][3] == "vss_su"
    assert f["X0"][3] == "VSS" and f["X7"][3] == "VSS"         # the loop and output stay
    assert f["C0"][2] == "VSS"
    assert f["VSUMON"][1:4] == ["vss_su", "VSS", "0"]


def test_extracted_without_start():
    out = without_start(EXTRACTED_BIAS)
    live = fields("\n".join(l for l in out.splitlines() if not l.startswith("*")))
    for name in ("X2", "X3", "X4", "X5", "X6", "C0"):
        assert name not in live
    assert "X0" in live and "X7" in live and "C1" in live
    assert KICK.split()[0] in live


def test_schematic_start_branch():
    text = ((ROOT / "spice" / "kolvar_bias.spice").read_text())
    f = fields(with_monitor(text))
    assert f["XSTART"][4] == "vss_su" and "VSUMON" in f
    assert "XSTART" not in fields("\n".join(l for l in without_start(text).splitlines()
                                            if not l.startswith("*")))


def test_no_start_branch_fails():
    with pytest.raises(NgspiceError, match="no single start-up branch"):
        start_branch(".subckt kolvar_bias IREF VDD VSS PD\nX0 kick kick VSS VSS nfet w=1 l=1\n.ends\n")


def test_extracted_without_start_drops_capacitors_of_a_net_left_floating():
    # the injector's drain on a net of its own (su_open, as the planted fault draws it): once the
    # branch is gone that net holds capacitors alone, which would float at DC, so they go too
    text = EXTRACTED_BIAS.replace("X6 pg xstart_sx", "X6 su_open xstart_sx").replace(
        "C1 kick VSS 20f", "C1 kick VSS 20f\nC2 su_open VSS 0.6f\nC3 pg su_open 0.04f")
    live = fields("\n".join(l for l in without_start(text).splitlines() if not l.startswith("*")))
    assert "C2" not in live and "C3" not in live
    assert "C1" in live and "X0" in live


def test_iip3_deck_saves_every_device_node():
    # the iip3 bench reads the voltage across each large-signal device from tones.txt: every node
    # that kolvar.iip3.device_nodes names must be saved and written by benches/iip3.cir
    from kolvar.iip3 import device_nodes
    deck = (ROOT / "benches" / "iip3.cir").read_text().splitlines()
    save = next(l for l in deck if l.startswith("save ")).split()
    wrdata = next(l for l in deck if l.startswith("wrdata tones.txt")).split()
    for device, nodes in device_nodes().items():
        for node in nodes:
            if node != "0":
                assert f"v({node})" in save and f"v({node})" in wrdata, (device, node)
