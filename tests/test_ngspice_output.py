"""Specification case 4: empty or garbled ngspice output must fail; and ngspice's silent failures
(the transient operating-point fallback, R10, and a failed meas) fail the run."""
import pytest

from kolvar import dut
from kolvar.ngspice import (MeasureFailed, NgspiceError, OpFallback, OutputError, check_log,
                            read_prints, read_wrdata, write_stack)


def test_empty_output_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(OutputError):
        read_wrdata(tmp_path / "empty.txt")
    (tmp_path / "header_only.txt").write_text(" frequency  s_2_1  s_2_1\n")
    with pytest.raises(OutputError):
        read_wrdata(tmp_path / "header_only.txt")
    with pytest.raises(OutputError):
        read_wrdata(tmp_path / "missing.txt")
    with pytest.raises(OutputError):
        check_log("")
    with pytest.raises(OutputError):
        read_prints("", ["s21"])


def test_garbled_output_fails(tmp_path):
    good = " frequency  s_2_1  s_2_1\n 1.0e9 0.5 -0.1\n 2.0e9 0.4 -0.2\n"
    assert read_wrdata_text(tmp_path, good)["s_2_1"][1] == 0.4 - 0.2j
    for bad in [good + " 3.0e9 0.3 abc\n",             # a word where a number belongs
                good + " 3.0e9 0.3\n",                 # a short row
                good.replace("0.4", "0.4.1"),          # a malformed number
                good.replace("0.4", "nan"),            # not a finite number
                " 1.0e9 0.5 -0.1\n 2.0e9 0.4 -0.2\n"]:  # no header
        with pytest.raises(OutputError):
            read_wrdata_text(tmp_path, bad)
    with pytest.raises(OutputError):
        read_prints("s21 = 1.2e+01x\n", ["s21"])
    with pytest.raises(OutputError):
        read_prints("s21 = -nan\n", ["s21"])
    assert read_prints("s21 = 1.2e+01\n", ["s21"]) == {"s21": 12.0}


def read_wrdata_text(folder, text):
    (folder / "out.txt").write_text(text)
    return read_wrdata(folder / "out.txt")


FALLBACK_LOG = """Warning: singular matrix:  check node 1
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
No. of Data Rows : 1
"""


def test_log_with_the_fallback_line_fails():
    """R10: a log that shows ngspice's transient operating-point fallback fails the run."""
    with pytest.raises(OpFallback):
        check_log(FALLBACK_LOG)
    check_log("Note: Starting source stepping\nNo. of Data Rows : 1\n")     # a rescued op passes


def test_fallback_of_a_real_run_fails(simulate):
    """A current into a lone capacitor has no DC solution: ngspice 45 falls back, exits 0."""
    with pytest.raises(OpFallback):
        simulate("op fallback\ni1 0 1 1\nc1 1 0 1n\n.control\nop\nprint v(1)\n.endc\n.end\n")


def test_failed_meas_fails(simulate):
    deck = """failed meas
v1 1 0 pulse(0 1 0 1n 1n 5n 10n)
r1 1 2 1k
c1 2 0 1p
.control
tran 0.1n 20n
meas tran never when v(2)=5 rise=1
.endc
.end
"""
    with pytest.raises(MeasureFailed):
        simulate(deck)


def test_deck_error_fails(simulate):
    with pytest.raises(NgspiceError):
        simulate("two devices of one name\nr1 1 0 1k\nR1 1 0 2k\nv1 1 0 1\n.op\n.end\n")


def test_no_signoff_header_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(NgspiceError, match="signoff sim"):
        write_stack(tmp_path)


def test_op_check():
    ref = {"i(v.xdut.vcore)": 4.5e-3, "i(v.xdut.xmacro.viref)": 10e-6}
    assert dut.op_check({"i(v.xdut.vcore)": -4.55e-3, "i(v.xdut.xmacro.viref)": 10.1e-6}, ref) < 0.02
    with pytest.raises(dut.OpCheckFailed):
        dut.op_check({"i(v.xdut.vcore)": 4.5e-3, "i(v.xdut.xmacro.viref)": 10.3e-6}, ref)
    with pytest.raises(dut.OpCheckFailed):
        dut.op_check({"i(v.xdut.vcore)": 4.5e-3, "i(v.xdut.xmacro.viref)": 0.0},
                     {"i(v.xdut.vcore)": 4.5e-3, "i(v.xdut.xmacro.viref)": 0.0})


def test_unsettled_ramp_fails(tmp_path):
    rows = "\n".join(f" {t:.6e} {4.5e-3 * t / 20e-6:.6e} {1e-5:.6e}" for t in
                     [i * 1e-7 for i in range(201)])
    (tmp_path / "ramp.txt").write_text(" time i(v.xdut.vcore) i(v.xdut.xmacro.viref)\n" + rows + "\n")
    with pytest.raises(dut.OpCheckFailed):
        dut.settled(tmp_path / "ramp.txt")


def test_deck_with_no_analysis_fails(simulate):
    with pytest.raises(NgspiceError):
        simulate("nothing to run\nr1 1 0 1k\nv1 1 0 1\n.end\n")
