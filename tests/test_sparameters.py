"""Specification case 1: S-parameters of a known RLC two-port, in both port orders.

The two-port is a series R-L from port 1 to node m and a shunt C from m to ground, port 2 at m. It is
not symmetric, so swapping the ports must swap S11 with S22. ngspice's `.sp` is compared with the
answer from its ABCD matrix, [[1, Z], [0, 1]] [[1, 0], [Y, 1]], through scikit-rf."""
import numpy as np
import pytest
import skrf

from kolvar.measure import mu, network, read_sp
from kolvar.ngspice import OutputError

R, L, C = 20.0, 5e-9, 2e-12
FREQ = np.linspace(0.5e9, 5e9, 10)


def analytic(reverse):
    w = 2 * np.pi * FREQ
    z, y = R + 1j * w * L, 1j * w * C
    series = np.array([[[1, zi], [0, 1]] for zi in z])
    shunt = np.array([[[1, 0], [yi, 1]] for yi in y])
    abcd = shunt @ series if reverse else series @ shunt
    return skrf.network.a2s(abcd, z0=50)


def deck(reverse):
    p_series, p_shunt = (2, 1) if reverse else (1, 2)
    return f"""RLC two-port for the S-parameter test
VP{p_series} a 0 dc 0 ac 1 portnum {p_series} z0 50
R1 a b {R}
L1 b m {L}
C1 m 0 {C}
VP{p_shunt} m 0 dc 0 ac 0 portnum {p_shunt} z0 50
.control
set wr_singlescale
set wr_vecnames
sp lin 10 0.5e9 5e9
wrdata sp.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
"""


def test_rlc_forward_order(simulate):
    _, folder = simulate(deck(reverse=False))
    ntwk = read_sp(folder / "sp.txt")
    assert np.allclose(ntwk.f, FREQ)
    assert np.allclose(ntwk.s, analytic(reverse=False), atol=1e-6)


def test_rlc_reverse_order(simulate):
    _, folder = simulate(deck(reverse=True))
    ntwk = read_sp(folder / "sp.txt")
    assert np.allclose(ntwk.s, analytic(reverse=True), atol=1e-6)
    forward = analytic(reverse=False)
    assert np.allclose(ntwk.s[:, 0, 0], forward[:, 1, 1], atol=1e-6)
    assert np.allclose(ntwk.s[:, 1, 1], forward[:, 0, 0], atol=1e-6)


def test_mu_of_a_lossless_and_a_lossy_two_port():
    """mu = 1 for a lossless two-port, above 1 for a matched attenuator (mu = 1/|S22| when
    unilateral, and here |S21| = 0.5, S11 = S22 = 0 gives mu = 1 / 0.25)."""
    f = np.array([1e9])
    lossless = network(f, np.array([0.6]), np.array([0.8j]), np.array([0.8j]), np.array([0.6]))
    assert np.allclose(mu(lossless), 1.0)
    pad = network(f, np.array([0j]), np.array([0.5]), np.array([0.5]), np.array([0j]))
    assert np.allclose(mu(pad), 4.0)


def write_sp(path, freq, header_again_at=None):
    """A `.sp` output file as ngspice writes it (wr_singlescale, wr_vecnames)."""
    head = " frequency" + "".join(f" {n} {n}" for n in ("s_1_1", "s_1_2", "s_2_1", "s_2_2"))
    rows = [head]
    for i, f in enumerate(freq):
        if i == header_again_at:
            rows.append(head)
        rows.append(f" {f:.6e}" + " 0.1 0.0" * 4)
    path.write_text("\n".join(rows) + "\n")


def test_two_sweeps_appended_to_one_file_fail(tmp_path):
    """Two sweeps in one file (set appendwrite): a repeated header, every frequency twice (R24)."""
    write_sp(tmp_path / "sp.txt", list(FREQ) + list(FREQ), header_again_at=len(FREQ))
    with pytest.raises(OutputError):
        read_sp(tmp_path / "sp.txt")


@pytest.mark.parametrize("freq", [[1e9, 2e9, 2e9, 3e9], [1e9, 3e9, 2e9, 4e9]],
                         ids=["repeated", "unordered"])
def test_frequencies_that_do_not_rise_strictly_fail(tmp_path, freq):
    write_sp(tmp_path / "sp.txt", freq)
    with pytest.raises(OutputError):
        read_sp(tmp_path / "sp.txt")
