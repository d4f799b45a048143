"""The datasheet's own readers (kolvar/datasheet.py) on small inputs that each test writes itself:
a missing or garbled input fails with the file and the command that makes it, a row of values.csv
lands in the electrical table with its netlist read from the run folder, and no placeholder figure
passes."""
import math

import numpy as np
import pytest

from kolvar import datasheet as ds
from kolvar.iip3 import abs_max_level

CORNERS = {"tt": {"temp": 27.0, "vdd": 1.8}, "ss": {"temp": -40.0, "vdd": 1.62},
           "ff": {"temp": 105.0, "vdd": 1.98}}
SPECS = [{"name": "s21", "figure": "sp.s21_min_db", "min": 10, "unit": "dB",
          "about": "S21, least over 1.83 to 2.17 GHz, after trim"},
         {"name": "model_s21", "figure": "model.s21_err_db", "max": 0.5, "unit": "dB",
          "about": "Verilog-A model against the extracted core: S21 at 2.0 GHz, worst over all trim codes"}]
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21, least over 1.83 to 2.17 GHz, after trim | at least 10 | 10.614 | dB | ss temp=105 vdd=1.62 | 10.614 | 10.838 | met on the schematic |
| Verilog-A model against the extracted core: S21 at 2.0 GHz, worst over all trim codes | at most 0.5 |  | dB |  |  |  | not measured |
"""
VALUES = """row,where,value,unit,netlist
s21,tt temp=27 vdd=1.8,10.838,dB,schematic
s21,ss temp=105 vdd=1.62,10.6143,dB,schematic
"""
EXTRACTED = """* The cells of bench sp
* kolvar_core, extracted by Magic
.subckt kolvar_core G S D OUT VDD VSS IREF PD B3 B2 B1 B0 F2 F1 F0
.ends
* kolvar_bias
.subckt kolvar_bias IREF VDD VSS PD
.ends
"""


def sign_off_run(tmp_path, cells=EXTRACTED):
    """A sign-off folder with values.csv, table.md and two sp run folders whose deck stacks
    include the point's cells.spice by an absolute path from another tree (as a copied run)."""
    base = tmp_path / "kolvar"
    (base / "spec").mkdir(parents=True)
    (base / "spec" / "values.csv").write_text(VALUES)
    (base / "spec" / "table.md").write_text(TABLE)
    for point in ("tt_temp_27_vdd_1.8", "ss_temp_105_vdd_1.62"):
        folder = base / "spec" / "sp" / point
        (folder / "sp_bench" / "sp").mkdir(parents=True)
        (folder / "cells.spice").write_text(cells)
        (folder / "sp_bench" / "sp" / "stack.spice").write_text(
            f".include /elsewhere/build/signoff/kolvar/spec/sp/{point}/header.spice\n"
            f".include /elsewhere/build/signoff/kolvar/spec/sp/{point}/cells.spice\n"
            f".include /elsewhere/build/signoff/kolvar/spec/sp/{point}/sp_bench/sp/macro.spice\n"
            ".include /elsewhere/spice/kolvar.spice\n")
    return base


def test_missing_values_csv_fails_and_names_the_command(tmp_path):
    with pytest.raises(ds.DatasheetError, match=r"values\.csv: missing; `make signoff`"):
        ds.read_values(tmp_path / "values.csv")


def test_values_csv_with_a_value_that_is_no_number_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES + "nf,tt temp=27 vdd=1.8,,dB,schematic\n")
    with pytest.raises(ds.DatasheetError, match=r"values\.csv:4: '' is not a number"):
        ds.read_values(path)
    path.write_text("row,where,value\ns21,tt,10\n")
    with pytest.raises(ds.DatasheetError, match="header"):
        ds.read_values(path)


def test_table_with_a_short_row_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE + "| S21 | at least 10 | 10 |\n")
    with pytest.raises(ds.DatasheetError, match=r"table\.md:5: 3 cells"):
        ds.read_table(path)


def test_a_row_of_values_csv_lands_in_the_electrical_table(tmp_path):
    base = sign_off_run(tmp_path)
    rows = ds.electrical_rows(ds.read_table(base / "spec" / "table.md"),
                              ds.read_values(base / "spec" / "values.csv"), SPECS, CORNERS, base)
    s21 = rows[0]
    assert s21["name"] == "s21"
    assert s21["limit"] == "at least 10 dB"
    assert s21["typical"] == "10.838 dB"                 # tt at 27 C, 1.8 V from values.csv
    assert s21["worst"] == "10.614 dB" and s21["where"] == "ss, 105 C, 1.62 V"
    assert s21["status"] == "met"
    assert s21["netlist"] == "extracted core (bias from schematic)"   # from the run's own stack
    assert s21["run"] == "spec/sp/ss_temp_105_vdd_1.62"
    assert rows[1]["worst"] == "not measured in this run"


def test_table_and_values_of_different_runs_fail(tmp_path):
    base = sign_off_run(tmp_path)
    (base / "spec" / "values.csv").write_text(VALUES.replace("10.6143", "10.7001"))
    with pytest.raises(ds.DatasheetError, match="not one run"):
        ds.electrical_rows(ds.read_table(base / "spec" / "table.md"),
                           ds.read_values(base / "spec" / "values.csv"), SPECS, CORNERS, base)


def test_netlist_label_reads_what_the_run_simulated():
    assert ds.netlist_label(EXTRACTED, "x") == "extracted core (bias from schematic)"
    schematic = EXTRACTED.replace("* kolvar_core, extracted by Magic", "* kolvar_core")
    assert ds.netlist_label(schematic, "x") == "schematic core"
    inlined = EXTRACTED + "* kolvar_core.spice (schematic), inlined by kolvar.ngspice.schematic_core\n"
    assert ds.netlist_label(inlined, "x") == "schematic core"
    with pytest.raises(ds.DatasheetError, match="no kolvar_bias"):
        ds.netlist_label(EXTRACTED.split("* kolvar_bias")[0], "x")


def test_command_log_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("iip3: vmax near P1dB across XM2 xdut.d-0\nstart_ratio = 1\nstart_ratio = 0.99\n"
                   "band_code = 3\n")
    assert ds.read_figures(log) == {"start_ratio": [1.0, 0.99], "band_code": [3.0]}
    log.write_text("sp bench: TrimFailed: no B reaches 11.0 dB\n")
    with pytest.raises(ds.DatasheetError, match="no figure printed"):
        ds.read_figures(log)
    log.write_text("s21_min_db = nan\n")
    with pytest.raises(ds.DatasheetError, match="not a finite number"):
        ds.read_figures(log)


def test_no_placeholder_figure():
    assert ds.num(10.6143, ".2f") == "10.61"
    for bad in (0.0, float("nan"), float("inf")):
        with pytest.raises(ds.DatasheetError):
            ds.num(bad)
    assert ds.num(0.0, zero_ok=True) == "0"
    with pytest.raises(ds.DatasheetError, match="blank"):
        ds.md_table(["a", "b"], [("1", None)])


def test_every_missing_input_is_listed_at_once(tmp_path):
    with pytest.raises(ds.DatasheetError) as error:
        ds.preflight(tmp_path / "kolvar", tmp_path / "inductors", tmp_path / "magic.log",
                     tmp_path / "layout.png")
    text = str(error.value)
    for part in ("report.json", "values.csv", "table.md", "spec/model", "inductors", "magic.log",
                 "layout.png", "make model", "make layout"):
        assert part in text


def test_main_exits_non_zero_without_a_run(tmp_path):
    with pytest.raises(SystemExit) as stop:
        ds.main(["--run", str(tmp_path / "none"), "--inductors", str(tmp_path / "none"),
                 "--doc", str(tmp_path / "datasheet.md"), "--plots", str(tmp_path / "plots")])
    assert stop.value.code and "missing" in str(stop.value.code)
    assert not (tmp_path / "datasheet.md").exists()


def test_model_bench_tables_must_hold_every_code(tmp_path):
    folder = tmp_path / "kolvar" / "spec" / "model" / "tt"
    (folder / "model_bench").mkdir(parents=True)
    (folder / "command.log.cmd").write_text("cd /x && bash -e -o pipefail -c 'python3 -m kolvar.model'\n")
    rows = [f"{f},{b},11.0,11.1,0.1" for f in range(8) for b in range(16)]
    (folder / "model_bench" / "s21_codes.csv").write_text(
        "band,bias,s21_circuit_db,s21_model_db,err_db\n" + "\n".join(rows[:-1]) + "\n")
    (folder / "model_bench" / "large_signal.csv").write_text(
        "bias,band,iip3_circuit_dbm,iip3_model_dbm,p1db_circuit_dbm,p1db_model_dbm\n"
        + "".join(f"{b},3,3.0,3.1,-5.0,-5.1\n" for b in range(16)))
    (folder / "model_bench" / "nf_codes.csv").write_text("band,bias,nf_circuit_db,nf_model_db\n3,7,2.3,2.4\n")
    corner = ds.Corner("tt", 27.0, 1.8)
    with pytest.raises(ds.DatasheetError, match="not the 128 codes"):
        ds.read_model(corner, tmp_path / "kolvar")
    (folder / "model_bench" / "s21_codes.csv").write_text(
        "band,bias,s21_circuit_db,s21_model_db,err_db\n" + "\n".join(rows) + "\n")
    ds.read_model(corner, tmp_path / "kolvar")
    assert corner.model["s21_codes.csv"]["err_db"].size == 128


def test_model_bench_missing_fails_with_its_command(tmp_path):
    with pytest.raises(ds.DatasheetError, match="make model"):
        ds.read_model(ds.Corner("tt", 27.0, 1.8), tmp_path / "kolvar")


def test_abs_max_level():
    pin = [-30.0, -29.0, -28.0]
    level, below, above = abs_max_level(pin, [1.90, 1.96, 2.00])
    assert math.isclose(level, -28.5) and not below and not above
    assert abs_max_level(pin, [2.0, 2.1, 2.2]) == (-30.0, True, False)
    assert abs_max_level(pin, [1.0, 1.1, 1.2]) == (-28.0, False, True)


def test_settle_time():
    t = np.linspace(0, 20e-6, 2001)
    i = 4e-3 * (1 - np.exp(-t / 1e-6))
    assert math.isclose(ds.settle_time(t, i), 1e-6 * math.log(100), rel_tol=0.01)


def test_tester_steps_are_quoted_from_the_trim_page(tmp_path):
    page = tmp_path / "trim.md"
    page.write_text("# Trim\n\n## Tester steps\n\n1. Sweep F.\n2. Sweep B.\n\n## Other\n\nx\n")
    assert ds.tester_steps(page) == "1. Sweep F.\n2. Sweep B."
    assert "Keep the first B" in ds.tester_steps()


def test_tester_steps_missing_or_empty_fail(tmp_path):
    page = tmp_path / "trim.md"
    with pytest.raises(ds.DatasheetError, match="missing"):
        ds.tester_steps(page)
    page.write_text("# Trim\n\n## Functions\n")
    with pytest.raises(ds.DatasheetError, match="no section"):
        ds.tester_steps(page)
    page.write_text("# Trim\n\n## Tester steps\n\n## Functions\n")
    with pytest.raises(ds.DatasheetError, match="empty"):
        ds.tester_steps(page)


def test_inductor_design_values_follow_the_top_level():
    """The inductor-tolerance bench takes its design values from the top level's .subckt line."""
    from kolvar.inductors import design_values
    got = design_values(".subckt kolvar RF_IN RF_OUT VDD VSS lg=7.8n ls=0.95n ld=3.1n lgnd=0\n.ends\n")
    assert got == pytest.approx({"lg": 7.8e-9, "ls": 0.95e-9, "ld": 3.1e-9})
    with pytest.raises(ValueError):
        design_values(".subckt kolvar A B lg=7.8n ls=1.1n\n")


LEF = """MACRO kolvar_macro
  CLASS BLOCK ;
  ORIGIN 13.500 12.000 ;
  SIZE 278.500 BY 250.340 ;
  PIN G
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met5 ;
        RECT -13.500 -12.000 -1.500 0.000 ;
    END
  END G
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met5 ;
        RECT 110.800 -12.000 122.000 -0.300 ;
    END
    PORT
      LAYER met4 ;
        RECT 224.000 237.340 232.000 238.340 ;
    END
  END VSS
END kolvar_macro
"""


def test_lef_pins_in_the_macros_own_frame(tmp_path):
    path = tmp_path / "kolvar_macro.lef"
    path.write_text(LEF)
    pins = ds.read_lef_pins(path)
    assert [(n, d, u, layer) for n, d, u, layer, _ in pins] == [
        ("G", "INPUT", "ANALOG", "met5"), ("VSS", "INOUT", "GROUND", "met5"),
        ("VSS", "INOUT", "GROUND", "met4")]
    assert pins[0][4] == pytest.approx((0.0, 0.0, 12.0, 12.0))
    assert pins[2][4] == pytest.approx((237.5, 249.34, 245.5, 250.34))


def test_lef_pin_without_direction_fails(tmp_path):
    path = tmp_path / "kolvar_macro.lef"
    path.write_text(LEF.replace("    DIRECTION INPUT ;\n", ""))
    with pytest.raises(ds.DatasheetError, match="pin G has no DIRECTION"):
        ds.read_lef_pins(path)
