"""The cheaper runs of CI (issue "Integration margins", part 6), each checked for what it keeps:
- the supply-ramp transient at 200 ns steps still fails the settle test on a circuit that has not
  settled, and reads the settled value of one that has;
- the sp deck at the trim point runs that point's op and ramp once and says so (meas_is_trim), and
  the bench refuses a deck whose word disagrees with the run's point;
The decks use ideal elements only: no kit models, no sign-off header."""
import re

import pytest

from conftest import ROOT
from kolvar import dut
from kolvar.ngspice import NgspiceError, run


def ramp_line(deck):
    """The supply-ramp transient of a bench deck (every ramp of a deck is the same line)."""
    lines = {l.strip() for l in (ROOT / "benches" / deck).read_text().splitlines()
             if re.match(r"\s*tran\s+\S+\s+20u\b", l)}
    assert len(lines) == 1, (deck, lines)
    return lines.pop()


def test_sp_and_trim_ramps_are_one_line():
    assert ramp_line("sp.cir") == ramp_line("trim.cir") == "tran 200n 20u 0 200n"


RAMP_DECK = """ramp of an RC node and an RC current, as the monitors of the op check
Vdd vdd 0 dc 1.8 pwl(0 0 1u 1.8)
Vcore vdd n1 0
R1 n1 0 1k
Rb vdd nb {r}
Cb nb 0 1n
Viref nb ni 0
R2 ni 0 1k
.control
set wr_singlescale
set wr_vecnames
option method=gear
save i(vcore) i(viref)
TRAN
wrdata ramp.txt i(vcore) i(viref)
.endc
.end
"""


@pytest.mark.parametrize("tau_us, settles", [(0.5, True), (5.0, False)])
def test_ramp_settle_test_at_the_decks_step(simulate, tau_us, settles):
    # Cb charges through Rb (in parallel with R2): tau = Rb || R2 x 1 nF. At 0.5 us the current
    # through Viref is settled long before 16 us; at 5 us it still moves 1% between the last two
    # tenths: the settle test must fail, at the decks' step as at the former 20 ns.
    r = 1 / (1 / (tau_us * 1e-6 / 1e-9) - 1 / 1e3)
    for line in (ramp_line("sp.cir"), "tran 20n 20u 0 20n"):
        deck = RAMP_DECK.replace("{r}", f"{r:.6g}").replace("TRAN", line)
        _, folder = simulate(deck)
        names = ("i(vcore)", "i(viref)")
        if settles:
            got = dut.settled(folder / "ramp.txt", names)
            assert got["i(vcore)"] == pytest.approx(1.8e-3, rel=1e-6)
            assert got["i(viref)"] == pytest.approx(1.8 / (r + 1e3), rel=1e-6)
        else:
            with pytest.raises(dut.OpCheckFailed, match="still moves"):
                dut.settled(folder / "ramp.txt", names)


# A stand-in for the macro with the two monitors the sp deck reads, its RF path a pair of
# resistors (ports 50 ohm): enough for the deck's op, ramps and .sp analyses.
FAKE_STACK = """* stand-in stack: the macro's monitors and an RF path of resistors
.subckt kolvar_macro VDD VSS
VIREF VDD ni 0
Rir ni nb 20k
Cir nb VSS 10p
Rb nb VSS 20k
.ends
.subckt kolvar RF_IN RF_OUT VDD VSS PD B3 B2 B1 B0 F2 F1 F0
VCORE VDD n1 0
R1 n1 VSS 400
C1 n1 VSS 1p
Xmacro VDD VSS kolvar_macro
Rin RF_IN VSS 50
Rt RF_IN RF_OUT 10
Rout RF_OUT VSS 50
.ends
"""


def sp_run(tmp_path, monkeypatch, t_meas, v_meas):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    (tmp_path / "stack.spice").write_text(FAKE_STACK)
    dut.write_fixture(tmp_path, "sp", 3, 5, t_meas=t_meas, v_meas=v_meas)
    (tmp_path / "sp.cir").write_text((ROOT / "benches" / "sp.cir").read_text())
    return run("sp.cir", tmp_path)


def test_sp_deck_at_the_trim_point_runs_its_check_once(tmp_path, monkeypatch):
    log = sp_run(tmp_path, monkeypatch, 27, 1.8)
    assert dut.measure_is_trim(log, 27.0, 1.8)
    assert log.count("op_core_trim") == 1 and "op_core_meas" not in log
    assert not (tmp_path / "ramp_meas.txt").exists()
    err, ramp = dut.check_point(log, tmp_path, "trim")
    assert err < 1e-6 and ramp["i(v.xdut.vcore)"] == pytest.approx(1.8 / 400, rel=1e-6)
    # the deck's word must agree with the run's point, both ways
    with pytest.raises(NgspiceError, match="meas_is_trim"):
        dut.measure_is_trim(log, -40.0, 1.8)


def test_sp_deck_at_another_point_runs_its_own_check(tmp_path, monkeypatch):
    log = sp_run(tmp_path, monkeypatch, -40, 1.62)
    assert not dut.measure_is_trim(log, -40.0, 1.62)
    err, ramp = dut.check_point(log, tmp_path, "meas")
    assert err < 1e-6 and ramp["i(v.xdut.vcore)"] == pytest.approx(1.62 / 400, rel=1e-6)
    with pytest.raises(NgspiceError, match="meas_is_trim"):
        dut.measure_is_trim(log, 27.0, 1.8)
    with pytest.raises(NgspiceError, match="meas_is_trim"):
        dut.measure_is_trim(log.replace("meas_is_trim = 0", "meas_is_trim = 2"), -40.0, 1.62)


def test_trim_point_is_compared_as_the_fixture_writes_it():
    assert dut.is_trim_point(27.0, 1.8) and dut.is_trim_point(27, 1.80)
    assert not dut.is_trim_point(27.0, 1.62) and not dut.is_trim_point(-40.0, 1.8)
