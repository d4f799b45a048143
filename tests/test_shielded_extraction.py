"""The shielded extraction's deck change and net naming (review R25), on small synthetic inputs."""
import pytest

from kolvar.shielded_extraction import ExtractionError, rename, shielded_deck, value

# The extract section's planeorder block as the kit's sky130A deck writes it (cap1 after metal4).
KIT = """extract
 style ngspice
 planeorder dwell 	0
 planeorder well 	1
 planeorder active 	2
 planeorder locali 	3
 planeorder metal1 	4
 planeorder metal2 	5
 planeorder metal3 	6
 planeorder metal4 	7
 planeorder metal5 	8
 planeorder metali	9
 planeorder block      10
 planeorder comment    11
 planeorder cap1       12
 planeorder cap2       13

 height	dnwell 	    -0.1    0.1
"""


def orders(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["planeorder"]:
            found[words[1]] = int(words[2])
    return found


def test_cap1_moves_between_metal3_and_metal4_alone():
    new = orders(shielded_deck(KIT))
    old = orders(KIT)
    assert old["metal4"] < old["cap1"]
    assert new["metal3"] < new["cap1"] < new["metal4"]
    assert sorted(new.values()) == list(range(len(new)))
    rest = lambda o: [p for p in sorted(o, key=o.get) if p != "cap1"]   # noqa: E731
    assert rest(new) == rest(old)


def test_only_planeorder_lines_change():
    new = shielded_deck(KIT).splitlines()
    changed = [b for a, b in zip(KIT.splitlines(), new) if a != b]
    assert changed and all(line.split()[0] == "planeorder" for line in changed)
    assert len(new) == len(KIT.splitlines())


@pytest.mark.parametrize("broken", [
    KIT.replace(" planeorder cap1       12\n", ""),                       # no cap1
    # cap1 already below metal3
    KIT.replace("planeorder cap1       12", "planeorder cap1       6").replace(
        "planeorder metal3 	6", "planeorder metal3 	12"),
    "extract\n style ngspice\n",                                          # no planeorder at all
])
def test_an_unexpected_deck_fails(broken):
    with pytest.raises(ExtractionError):
        shielded_deck(broken)


def test_block_labels_flatten_as_the_sign_off_names_them():
    flat = """* NGSPICE file created from kolvar_core_flat.ext - technology: sky130A

.subckt kolvar_core_flat G S VSS
X0 kolvar_pair_0.x kolvar_pair_0.g1 S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X1 kolvar_dac_0.pdb a_1_2# VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
C0 kolvar_pair_0.VC VSS 1.5f $ **FLOATING
.ends
"""
    uses = {"kolvar_pair_0": "kolvar_pair", "kolvar_dac_0": "kolvar_dac"}
    blocks = {"kolvar_dac": "XDAC"}
    nets = {"vc": "vc", "g1": "g1", "x": "x", "xdac_pdb": "xdac_pdb"}
    text = rename(flat, uses, blocks, nets)
    assert ".subckt kolvar_core G S VSS" in text and ".ends kolvar_core" in text
    assert "X0 x g1 S VSS sky130_fd_pr__nfet_01v8" in text
    assert "X1 xdac_pdb a_1_2# VSS VSS" in text
    assert "C0 vc VSS 1.5f" in text


def test_two_nets_with_one_name_fail():
    flat = """.subckt kolvar_core_flat A
C0 kolvar_pair_0.x kolvar_out_0.x 1f
.ends
"""
    with pytest.raises(ExtractionError):
        rename(flat, {"kolvar_pair_0": "kolvar_pair", "kolvar_out_0": "kolvar_out"}, {}, {})


def test_spice_numbers_with_a_scale():
    assert value("1.5f") == pytest.approx(1.5e-15)
    assert value("0.22563p") == pytest.approx(2.2563e-13)
    assert value("2.1236e-16") == pytest.approx(2.1236e-16)
