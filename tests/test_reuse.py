"""The cheaper runs of CI (issue "Integration margins", part 6), each checked for what it keeps:
- the supply-ramp transient at 200 ns steps still fails the settle test on a circuit that has not
  settled, and reads the settled value of one that has;
- the sp deck at the trim point runs that point's op and ramp once and says so (meas_is_trim), and
  the bench refuses a deck whose word disagrees with the run's point;
- a run whose inputs equal those of a run already made in the sign-off run is copied, not
  simulated again (the trim of one die at every measure point), and any change of an input, down
  to an included file, makes it a run of its own.
The decks use ideal elements only: no kit models, no sign-off header."""
import re

import pytest

from conftest import ROOT
from kolvar import dut, ngspice
from kolvar.ngspice import NgspiceError, read_prints, run
from kolvar.trim import trim_point_header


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


HEADER = """* ss temp={t} vdd={v} sample 3
.param MC_MM_SWITCH=1
.include /kit/models.spice
.option seed=3
.temp {t}
.param vdd={v}
"""


def uncommented(text):
    return [line for line in text.splitlines() if not line.startswith("*")]


def test_trim_header_is_the_same_at_every_measure_point():
    at = [trim_point_header(HEADER.format(t=t, v=v)) for t, v in
          (("-40.0", "1.62"), ("105.0", "1.98"), ("27.0", "1.8"))]
    assert uncommented(at[0]) == uncommented(at[1]) == uncommented(at[2])
    assert ".temp 27\n" in at[0] and ".param vdd=1.8\n" in at[0]
    assert ".option seed=3" in at[0] and "MC_MM_SWITCH=1" in at[0]
    assert at[0].startswith("* ss temp=-40.0 vdd=1.62 sample 3\n")   # the title says whose copy
    # another die stays another die
    other = trim_point_header(HEADER.format(t="27.0", v="1.8").replace("seed=3", "seed=4"))
    assert uncommented(other) != uncommented(at[0])
    with pytest.raises(NgspiceError):
        trim_point_header(HEADER.format(t="27.0", v="1.8") + ".temp 30\n")


DECK = """reused or not
.include {inc}
.control
op
print v(2)
wrdata out.txt v(2)
.endc
.end
"""


@pytest.fixture
def signoff_dirs(tmp_path, monkeypatch):
    """Two run folders of one sign-off run (<out>/spec/BENCH/POINT), and its store."""
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    spec = tmp_path / "out" / "spec"
    folders = [spec / "sp" / "a" / "trim", spec / "startup" / "b" / "trim"]
    for folder in folders:
        folder.mkdir(parents=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(folders[0].parent))
    ngspice._digests.clear()
    return folders, spec / ngspice.REUSE_STORE


def write_run(folder, ohms=1000, inc="parts.spice", deck=DECK):
    (folder / "parts.spice").write_text(f"v1 1 0 1\nr1 1 2 {ohms}\nr2 2 0 1k\n")
    (folder / "deck.cir").write_text(deck.replace("{inc}", inc))


def test_equal_inputs_are_simulated_once(signoff_dirs, monkeypatch):
    (first, second), store = signoff_dirs
    write_run(first)
    log = run("deck.cir", first, reuse=True)
    assert not (first / "deck.reused").exists()
    assert len([p for p in store.iterdir() if p.is_dir()]) == 1
    write_run(second, inc=str(second / "parts.spice"))      # other paths, the same contents
    monkeypatch.setenv("SIGNOFF_DIR", str(second.parent))
    assert run("deck.cir", second, reuse=True) == log
    assert "copied" in (second / "deck.reused").read_text()
    assert (second / "out.txt").read_text() == (first / "out.txt").read_text()
    assert read_prints(log, ["v(2)"])["v(2)"] == pytest.approx(0.5)


def test_comments_do_not_count_but_every_other_line_does(signoff_dirs):
    (first, second), _ = signoff_dirs
    write_run(first)
    write_run(second)
    (second / "parts.spice").write_text("* the cells of another bench\n"
                                        + (second / "parts.spice").read_text())
    env = {"SPICE_USERINIT_DIR": str(first), "PATH": __import__("os").environ["PATH"]}
    assert ngspice.run_key("deck.cir", first, env) == ngspice.run_key("deck.cir", second, env)
    (second / "parts.spice").write_text((second / "parts.spice").read_text() + ".temp 30\n")
    assert ngspice.run_key("deck.cir", first, env) != ngspice.run_key("deck.cir", second, env)


def test_another_input_is_another_run(signoff_dirs, monkeypatch):
    (first, second), store = signoff_dirs
    write_run(first)
    run("deck.cir", first, reuse=True)
    write_run(second, ohms=3000)                              # an included file differs
    log = run("deck.cir", second, reuse=True)
    assert not (second / "deck.reused").exists()
    assert read_prints(log, ["v(2)"])["v(2)"] == pytest.approx(0.25)
    assert len([p for p in store.iterdir() if p.is_dir()]) == 2


def test_no_reuse_outside_the_signoff_or_for_a_deck_that_loads_files(signoff_dirs, monkeypatch):
    (first, second), store = signoff_dirs
    shell = DECK.replace("op\n", "shell true\nop\n")
    for folder in (first, second):
        write_run(folder, deck=shell)
        run("deck.cir", folder, reuse=True)
        assert not (folder / "deck.reused").exists()
    assert not store.exists() or not any(p.is_dir() for p in store.iterdir())
    monkeypatch.delenv("SIGNOFF_DIR")
    assert ngspice.reuse_store() is None


def test_a_failed_run_stores_nothing(signoff_dirs):
    (first, second), store = signoff_dirs
    for folder in (first, second):
        write_run(folder, deck=DECK.replace("print v(2)", "print v(nosuchnode)"))
        with pytest.raises(NgspiceError):
            run("deck.cir", folder, reuse=True)
        assert not (folder / "deck.reused").exists()
    assert not any(p.is_dir() for p in store.iterdir())
