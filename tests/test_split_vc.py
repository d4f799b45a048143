"""kolvar.ngspice.split_vc: the cascode M2's gate moved from VC to vc_m2 through RVC (review R26)."""
import pytest

from kolvar.ngspice import NgspiceError, split_vc

EXTRACTED = """* kolvar_core, extracted by Magic
.subckt kolvar_core G S D OUT VDD VSS IREF PD B3 B2 B1 B0 F2 F1 F0
X6 x g1 S VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X7 nm vc nr VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X8 D vc x VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X19 x vc D VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X30 VC_OTHER vc VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
.ends
.subckt kolvar_bias IREF VDD VSS PD
X1 D vc x VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends kolvar_bias
"""


def lines_of(text):
    return [line.split() for line in text.splitlines()]


def test_extracted_fingers_move_and_rvc_is_added():
    out = lines_of(split_vc(EXTRACTED))
    by_name = {line[0]: line for line in out if line}
    assert by_name["X8"][2] == "vc_m2" and by_name["X19"][2] == "vc_m2"
    assert by_name["X7"][2] == "vc"          # XMRC: on VC, not on D
    assert by_name["X6"][2] == "g1"
    assert by_name["X1"][2] == "vc"          # another subcircuit is left alone
    rvc = [line for line in out if line and line[0] == "RVC"]
    assert rvc == [["RVC", "vc", "vc_m2", "{rvc}", "$", "split_vc:", "VC's", "wiring", "to",
                    "M2's", "gates", "(spice/kolvar.spice)"]]
    # RVC sits inside kolvar_core, before its .ends
    names = [line[0] for line in out if line]
    assert names.index("RVC") < names.index(".ends") < names.index(".subckt", 2)


def test_schematic_m2_moves():
    text = (".subckt kolvar_core G S D OUT VDD VSS IREF PD B3 B2 B1 B0 F2 F1 F0\n"
            "XM2 D vc x VSS sky130_fd_pr__nfet_01v8 w=264 l=0.15 nf=132\n"
            "XMRC nr vc nm VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=7\n"
            ".ends kolvar_core\n")
    out = {line[0]: line for line in lines_of(split_vc(text)) if line}
    assert out["XM2"][2] == "vc_m2" and out["XMRC"][2] == "vc" and "RVC" in out


def test_no_m2_fails():
    with pytest.raises(NgspiceError, match="no nfet"):
        split_vc(".subckt kolvar_core G S D\nX1 a vc b VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")


def test_twice_fails():
    with pytest.raises(NgspiceError, match="twice"):
        split_vc(split_vc(EXTRACTED))
