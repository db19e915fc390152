import json
import re
from pathlib import Path

import pytest

from wisket import liberty, verilog
from wisket.char import SLEWS_NS, drive_loads
from wisket.liberty import LibertyError, Table

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build"
# the characterised cells, which have Liberty and Verilog views and stand in the block, are the Makefile's CELLS
CELLS = next(line.split(":=")[1].split() for line in (ROOT / "Makefile").read_text().splitlines()
             if line.startswith("CELLS :="))
KEYS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_energy", "fall_energy")


def result(cell, function, rise_capacitance, fall_capacitance, corner="typ_1p20V_25C", least=None):
    size = len(SLEWS_NS)
    grid = [[0.01 * (i + 1) + 0.1 * j for j in range(9)] for i in range(size)]
    tables = {key: [[value + k for value in row] for row in grid] for k, key in enumerate(KEYS)}
    tables["rise_capacitance"] = [[rise_capacitance] * 9 for _ in range(size)]
    tables["fall_capacitance"] = [[fall_capacitance] * 9 for _ in range(size)]
    tables["rise_capacitance"][size - 1][8] = rise_capacitance * 1.1
    return {
        "cell": cell, "corner": corner, "process": "tt", "vdd": 1.2, "temp": 25.0,
        "function": function, "sense": "negative_unate" if function == "!A" else "positive_unate",
        "input": "A", "output": "Y" if function == "!A" else "X", "drive": 2,
        "slews_ns": list(SLEWS_NS), "loads_pf": list(drive_loads(2, least or 0.001)), "min_capacitance_pf": least,
        "tables": tables, "leakage_pw": {"!A": 100.0, "A": 300.0},
    }


@pytest.fixture
def written(tmp_path):
    results = [result("INV", "!A", 0.004, 0.003), result("BUF", "A", 0.002, 0.005, least=0.02)]
    text = "\n".join(liberty.library_lines("test_lib", results, {"INV": 4.5, "BUF": 6.25}, "synthetic results")) + "\n"
    path = tmp_path / "test.lib"
    path.write_text(text)
    return results, liberty.read_library(path)


# the written library reads back

def test_tables_read_back(written):
    results, library = written
    for found in results:
        for kind, key in (("cell_rise", "cell_rise"), ("fall_transition", "fall_transition")):
            table = liberty.timing_table(library, found["cell"], kind)
            assert table.rows == [pytest.approx(row, rel=1e-5) for row in found["tables"][key]]
            assert table.loads == pytest.approx(found["loads_pf"], rel=1e-5)


def test_cell_attributes_read_back(written):
    _, library = written
    inverter = liberty.cell_group(library, "INV")
    assert liberty.attribute(inverter, "area") == "4.5"
    assert liberty.attribute(inverter, "cell_leakage_power") == "200"
    output = liberty.groups(inverter, "pin")[0]
    assert liberty.attribute(output, "function") == "!A"
    assert liberty.attribute(liberty.groups(output, "timing")[0], "timing_sense") == "negative_unate"


# min_capacitance is written where the cell has one, and the templates hold the loads of drive 1

def test_min_capacitance_where_the_cell_has_one(written):
    _, library = written
    outputs = {cell: [pin for pin in liberty.groups(liberty.cell_group(library, cell), "pin")
                      if liberty.attribute(pin, "direction") == "output"][0] for cell in ("INV", "BUF")}
    assert liberty.attribute(outputs["BUF"], "min_capacitance") == "0.02"
    assert liberty.timing_table(library, "BUF", "cell_rise").loads[0] == 0.02
    with pytest.raises(LibertyError, match="0 attributes min_capacitance"):
        liberty.attribute(outputs["INV"], "min_capacitance")


def test_templates_have_9_loads(written):
    _, library = written
    for kind in ("lu_table_template", "power_lut_template"):
        template = liberty.groups(library, kind)[0]
        assert liberty.index_values(template, "index_2") == pytest.approx(drive_loads(1), rel=1e-5)
        assert liberty.index_values(template, "index_1") == pytest.approx(SLEWS_NS, rel=1e-5)


# the capacitance range holds the least and the greatest, whichever edge is larger

@pytest.mark.parametrize("cell, rise, fall", [("INV", 0.004, 0.003), ("BUF", 0.002, 0.005)])
def test_capacitance_of_both_edges(written, cell, rise, fall):
    _, library = written
    pin = [pin for pin in liberty.groups(liberty.cell_group(library, cell), "pin") if pin["name"] == ["A"]][0]
    points = 9 * len(SLEWS_NS)
    mean_rise = ((points - 1) * rise + 1.1 * rise) / points
    assert float(liberty.attribute(pin, "rise_capacitance")) == pytest.approx(mean_rise, rel=1e-5)
    assert float(liberty.attribute(pin, "fall_capacitance")) == pytest.approx(fall, rel=1e-5)
    assert [float(value) for value in liberty.attribute(pin, "rise_capacitance_range")] == pytest.approx([rise, 1.1 * rise])
    assert float(liberty.attribute(pin, "capacitance")) == pytest.approx((mean_rise + fall) / 2, rel=1e-5)


# table look-up, at the ends and just past them

def small_table():
    return Table([0.1, 0.2], [1.0, 3.0], [[10.0, 30.0], [20.0, 60.0]], "small")


def test_lookup_at_the_corners_and_between():
    table = small_table()
    assert table.value(0.1, 1.0) == 10.0 and table.value(0.2, 3.0) == 60.0
    assert table.value(0.15, 2.0) == pytest.approx((10 + 30 + 20 + 60) / 4)


@pytest.mark.parametrize("slew, load, what", [
    (0.0999, 2.0, "input transition"), (0.2001, 2.0, "input transition"),
    (0.15, 0.999, "load"), (0.15, 3.001, "load"),
])
def test_lookup_just_past_the_table_fails(slew, load, what):
    with pytest.raises(LibertyError, match=f"the {what} .* lies outside the table"):
        small_table().value(slew, load)


# missing and garbled inputs

def test_missing_results_fail(tmp_path):
    with pytest.raises(LibertyError, match="is missing"):
        liberty.read_results(tmp_path, ["INV"])


def test_garbled_results_fail(tmp_path):
    (tmp_path / "INV.json").write_text('{"cell": "INV",')
    with pytest.raises(LibertyError, match="cannot read"):
        liberty.read_results(tmp_path, ["INV"])


def test_results_of_two_corners_fail(tmp_path):
    for found in (result("INV", "!A", 1, 1), result("BUF", "A", 1, 1, corner="slow_1p08V_125C")):
        (tmp_path / f"{found['cell']}.json").write_text(json.dumps(found))
    with pytest.raises(LibertyError, match="more than one corner"):
        liberty.read_results(tmp_path, ["INV", "BUF"])


def test_short_table_fails():
    found = result("INV", "!A", 1, 1)
    found["tables"]["cell_fall"] = found["tables"]["cell_fall"][:-1]
    with pytest.raises(LibertyError, match=f"cell_fall is not {len(SLEWS_NS)} by 9"):
        liberty.cell_lines(found, 1.0)


@pytest.mark.parametrize("text, message", [
    ("library (x) {\n  cell (a) {\n    area : 1;\n  }\n", "ends early"),
    ("library (x) {\n}\ncell (a) {\n}\n", "text after the library"),
    ("cell (a) {\n}\n", "does not start with a library"),
    ("library (x) {\n  area 1;\n}\n", "cannot read the Liberty statement"),
])
def test_garbled_liberty_fails(tmp_path, text, message):
    path = tmp_path / "bad.lib"
    path.write_text(text)
    with pytest.raises(LibertyError, match=message):
        liberty.read_library(path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LibertyError, match="missing"):
        liberty.read_library(tmp_path / "none.lib")


# Verilog delays are the table entries at the stated point

def specify_delays(lines):
    found = re.search(r"\(A => \w+\) = \(([\d.]+), ([\d.]+)\);", "\n".join(lines))
    return float(found.group(1)), float(found.group(2))


def test_verilog_delays_at_the_stated_point(written):
    results, library = written
    for found in results:
        lines = verilog.model_lines(library, found["cell"], "test.lib")
        i, j = found["slews_ns"].index(verilog.STATED_SLEW_NS), verilog.STATED_LOAD
        expected = (found["tables"]["cell_rise"][i][j], found["tables"]["cell_fall"][i][j])
        assert specify_delays(lines) == pytest.approx(expected, abs=0.0005)
        primitive = verilog.PRIMITIVES[found["function"]]
        assert f"  {primitive} ({found['output']}, A);" in lines


def test_verilog_of_an_unknown_function_fails(tmp_path):
    found = result("NAND", "!A", 1, 1)
    found["function"] = "!(A & B)"
    path = tmp_path / "nand.lib"
    path.write_text("\n".join(liberty.library_lines("test_lib", [found], {"NAND": 1.0}, "synthetic results")))
    with pytest.raises(LibertyError, match="no Verilog primitive"):
        verilog.model_lines(liberty.read_library(path), "NAND", "nand.lib")


def test_verilog_without_the_stated_input_transition_fails(tmp_path):
    found = result("INV", "!A", 1, 1)
    found["slews_ns"] = [slew for slew in SLEWS_NS if slew != verilog.STATED_SLEW_NS] + [SLEWS_NS[-1] * 2]
    path = tmp_path / "moved.lib"
    path.write_text("\n".join(liberty.library_lines("test_lib", [found], {"INV": 1.0}, "synthetic results")))
    with pytest.raises(LibertyError, match="no input transition of 0.0966 ns"):
        verilog.model_lines(liberty.read_library(path), "INV", "moved.lib")


@pytest.mark.parametrize("cell", CELLS)
def test_built_verilog_names_its_table_entries(cell):
    library = liberty.read_library(BUILT / "lib" / "wisket_typ_1p20V_25C.lib")
    lines = (BUILT / "verilog" / f"{cell}.v").read_text().splitlines()
    tables = [liberty.timing_table(library, cell, kind) for kind in ("cell_rise", "cell_fall")]
    i, j = tables[0].slews.index(verilog.STATED_SLEW_NS), verilog.STATED_LOAD
    expected = [table.rows[i][j] for table in tables]
    assert specify_delays(lines) == pytest.approx(expected, abs=0.0005)
