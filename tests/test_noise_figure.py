"""Specification case 2: the NF of a matched attenuator equals its loss (R11).

A 6 dB pi pad of ideal resistors between a 50 ohm source and a noiseless 50 ohm load, `.noise` at
16.85 C so that every resistor sits at T0 = 290 K. measure.py keeps T0 = 290 K fixed; at 27 C the
same pad reads 6.15 dB, which is right (its resistors are hotter than T0), not a fault of the test."""
import numpy as np

from kolvar.measure import nf_db
from kolvar.ngspice import read_wrdata

LOSS_DB = 6.0
K = 10 ** (LOSS_DB / 20)
R_SHUNT = 50 * (K + 1) / (K - 1)          # 150.5 ohm
R_SERIES = 50 * (K ** 2 - 1) / (2 * K)    # 37.35 ohm


def pad_deck(temp):
    return f"""6 dB matched pi attenuator for the noise-figure test
Vs s 0 dc 0 ac 1
Rsource s in 50
R1 in 0 {R_SHUNT}
R2 in out {R_SERIES}
R3 out 0 {R_SHUNT}
Rload out 0 50 noisy=0
.control
set wr_singlescale
set wr_vecnames
option temp={temp}
noise v(out) vs lin 5 1.8e9 2.2e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
"""


def test_matched_attenuator_nf_equals_its_loss(simulate):
    _, folder = simulate(pad_deck(16.85))
    inoise = read_wrdata(folder / "noise.txt", ["inoise_spectrum"])["inoise_spectrum"]
    assert np.allclose(nf_db(inoise), LOSS_DB, atol=0.005)


def test_attenuator_at_27c_reads_above_its_loss(simulate):
    """The failing case of R11: T0 stays 290 K, and with the source and the pad at T = 300.15 K the
    input-referred noise is 4 k T Rs L, so the pad reads 10 log(L T / T0) = 6.15 dB."""
    _, folder = simulate(pad_deck(27))
    inoise = read_wrdata(folder / "noise.txt", ["inoise_spectrum"])["inoise_spectrum"]
    expected = 10 * np.log10(K ** 2 * 300.15 / 290)
    assert np.allclose(nf_db(inoise), expected, atol=0.005)
    assert expected > LOSS_DB + 0.1


def source_deck(temp, instance):
    return f"""Source resistor temperature for the bench fixture
.param t_meas={temp}
Vs s 0 dc 0 ac 1
Rsrc s in 50 {instance}
Rload in 0 50 noisy=0
.control
set wr_singlescale
set wr_vecnames
option temp={temp}
noise v(in) vs lin 3 1.8e9 2.2e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
"""


def test_fixture_source_is_at_t0_at_every_temperature(simulate):
    """The bench fixture holds Rsrc at 290 K by dtemp = 16.85 - t: NF of a noiseless load is 0 dB."""
    for temp in (-40, 27, 105):
        _, folder = simulate(source_deck(temp, "dtemp={16.85-t_meas}"))
        inoise = read_wrdata(folder / "noise.txt")["inoise_spectrum"]
        assert np.allclose(nf_db(inoise), 0.0, atol=1e-4), temp


def test_instance_temp_is_no_noise_temperature_in_ngspice(simulate):
    """Why the fixture uses dtemp: in ngspice 45 a resistor with `temp=16.85` makes noise as if at
    16.85 + 300.15 K, whatever the circuit temperature (NF 0.39 dB instead of 0)."""
    _, folder = simulate(source_deck(27, "temp=16.85"))
    inoise = read_wrdata(folder / "noise.txt")["inoise_spectrum"]
    assert np.allclose(nf_db(inoise), 10 * np.log10((16.85 + 300.15) / 290), atol=1e-3)
