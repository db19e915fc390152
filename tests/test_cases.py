import os
import shutil
from pathlib import Path

import pytest

from wisket import rules as rule_table
from wisket.cases import Case, CasesError, kit_areas, main, measure

SHORT = """.SUBCKT SHORT Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.12u
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
"""


@pytest.fixture
def folder(tmp_path):
    fixtures = tmp_path / "fixtures"
    fixtures.mkdir()
    shutil.copy("tests/cases/inv.cdl", fixtures / "INV.cdl")
    (fixtures / "SHORT.cdl").write_text(SHORT)
    return tmp_path


# The runner pins the pytest process to one CPU, so give the later tests their CPUs back.
@pytest.fixture(autouse=True)
def cpus():
    given = os.sched_getaffinity(0)
    yield
    os.sched_setaffinity(0, given)


def cases(folder, listed, reasons="", folders=("fixtures",), extra="", cells=()):
    (folder / "cases.toml").write_text(f"[library]\ncells = {listed}\n{extra}")
    (folder / "misses.toml").write_text(reasons)
    return main([
        "--folders", *(str(folder / name) for name in folders),
        "--cases", str(folder / "cases.toml"),
        "--misses", str(folder / "misses.toml"),
        "--build", str(folder / "build"),
        "--library", str(folder / "library"),
        "--cells", *cells,
    ])


def test_listed_case_that_fails_a_step_fails(folder, capsys):
    assert cases(folder, '["INV", "SHORT"]') == 1
    assert "SHORT is listed" in capsys.readouterr().err


def test_unlisted_failing_case_is_a_miss(folder, capsys):
    assert cases(folder, '["INV"]') == 0
    misses = capsys.readouterr().out.split("not listed in")[1]
    assert "SHORT" in misses and "length 0.12 um is below 0.13 um" in misses


def test_unlisted_drawn_case_needs_a_reason(folder, capsys):
    assert cases(folder, "[]") == 1
    assert "INV draws" in capsys.readouterr().err
    assert cases(folder, "[]", 'INV = "kept off the list to test the miss file"\n') == 0


def test_missing_case_folder_fails(folder, capsys):
    assert cases(folder, '["INV"]', folders=("fixtures", "none")) == 1
    assert "case folder" in capsys.readouterr().err


def test_cases_of_a_second_folder_are_drawn(folder, capsys):
    (folder / "written").mkdir()
    (folder / "written" / "INV2.cdl").write_text(Path("tests/cases/inv.cdl").read_text().replace("INV ", "INV2 "))
    extra = '[[cell]]\nname = "INV2"\n'
    assert cases(folder, '["INV"]', folders=("fixtures", "written"), extra=extra) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()]
    assert ["INV2", "drawn"] in [row[:2] for row in rows]


def test_case_in_two_folders_fails(folder, capsys):
    (folder / "written").mkdir()
    shutil.copy("tests/cases/inv.cdl", folder / "written" / "INV.cdl")
    assert cases(folder, '["INV"]', folders=("fixtures", "written")) == 1
    assert "INV stands in" in capsys.readouterr().err


# a case that the router draws wider than the stick step predicts
def test_width_miss_is_printed(folder, capsys):
    # the stick step predicts no room, and the draw step adds room of its own where nets still share
    shutil.copy("tests/cases/topology/TGMUX2.cdl", folder / "fixtures")
    assert cases(folder, '["INV", "TGMUX2"]', 'SHORT = "length below the model"\n') == 0
    out = capsys.readouterr().out
    assert "drawn at another width than predicted:\nTGMUX2  8 sites drawn, 6 predicted" in out


# library cells

@pytest.fixture
def library(folder):
    (folder / "library").mkdir()
    (folder / "library" / "INV2.cdl").write_text(Path("tests/cases/inv.cdl").read_text().replace("INV ", "INV2 "))
    return folder


def test_library_cell_gets_its_row(library, capsys):
    assert cases(library, '["INV"]', 'SHORT = "length below the model"\n', cells=["INV2"]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()]
    assert ["INV2", "library"] in [row[:2] for row in rows]
    assert (library / "build" / "library" / "lef" / "INV2.lef").is_file()


def test_library_cell_without_netlist_fails(library, capsys):
    assert cases(library, '["INV"]', cells=["GHOST"]) == 1
    assert "library cell GHOST has no netlist" in capsys.readouterr().err


def test_library_cell_that_fails_a_step_fails(library, capsys):
    (library / "library" / "INV3.cdl").write_text(".SUBCKT INV3 Y A VDD VSS\nMP0 Y A VDD\n.ENDS\n")
    assert cases(library, '["INV"]', 'SHORT = "length below the model"\n', cells=["INV2", "INV3"]) == 1
    assert "library cell INV3 fails stick: " in capsys.readouterr().err


def test_runner_prints_its_cpu(folder, capsys):
    cpu = min(os.sched_getaffinity(0))
    assert cases(folder, '["INV"]', 'SHORT = "length below the model"\n') == 0
    assert f"stick, draw and lef ran in one process on CPU {cpu}\n" in capsys.readouterr().out
    assert os.sched_getaffinity(0) == {cpu}


def test_runner_that_cannot_pin_fails(folder, capsys, monkeypatch):
    monkeypatch.delattr(os, "sched_setaffinity")
    assert cases(folder, '["INV"]') == 1
    assert "cannot pin the runner to one CPU" in capsys.readouterr().err


def test_case_without_its_stick_diagram_fails(tmp_path):
    with pytest.raises(CasesError, match="INV: the stick diagram gives no predicted width"):
        measure(Case("INV"), tmp_path, rule_table.load())


def test_case_with_a_garbled_stick_diagram_fails(tmp_path):
    (tmp_path / "stick").mkdir()
    (tmp_path / "stick" / "INV.json").write_text('{"cell": "INV"')
    with pytest.raises(CasesError, match="INV: the stick diagram gives no predicted width"):
        measure(Case("INV"), tmp_path, rule_table.load())


def test_cell_entry_without_a_name_fails(folder, capsys):
    assert cases(folder, '["INV"]', extra='[[cell]]\nschematic = "INV.cdl"\n') == 1
    assert "needs a name" in capsys.readouterr().err


def test_listed_case_without_fixture_fails(folder, capsys):
    assert cases(folder, '["INV", "GHOST"]') == 1
    assert "GHOST" in capsys.readouterr().err


def test_garbled_cases_file_fails(folder, capsys):
    assert cases(folder, '["INV"') == 1
    assert "cannot read" in capsys.readouterr().err


# sites of 0.48 um by a row of 3.78 um
def test_area_by_hand(folder, capsys):
    assert cases(folder, '["INV"]') == 0
    row = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("INV "))
    sites, area = row.split()[6:8]
    assert float(area) == pytest.approx(int(sites) * 0.48 * 3.78, abs=5e-4)


# areas of the kit's cells

LIBERTY = """library (kit) {
  cell (small) {
    area : 7.2576;
  }
  cell (wide) {
    area : 9.072;
  }
}
"""


def test_kit_areas_are_read_per_cell(tmp_path):
    liberty = tmp_path / "kit.lib"
    liberty.write_text(LIBERTY)
    assert kit_areas(["wide", "small"], liberty) == {"wide": 9.072, "small": 7.2576}


@pytest.mark.parametrize("text, names, message", [
    (LIBERTY, ["ghost"], "0 cells ghost"),
    (LIBERTY.replace("area : 9.072;", ""), ["wide"], "0 attributes area"),
    (LIBERTY.replace("9.072", "wide"), ["wide"], "could not convert"),
    (LIBERTY[:-3], ["small"], "ends early"),
])
def test_kit_liberty_faults_fail(tmp_path, text, names, message):
    liberty = tmp_path / "kit.lib"
    liberty.write_text(text)
    with pytest.raises(CasesError, match=message):
        kit_areas(names, liberty)


def test_missing_kit_liberty_fails(tmp_path):
    with pytest.raises(CasesError, match="missing"):
        kit_areas(["small"], tmp_path / "none.lib")


# the kit's NAND2 is four sites of 0.48 um by a row of 3.78 um
def test_kit_nand2_area_by_hand():
    assert kit_areas(["sg13g2_nand2_1"]) == {"sg13g2_nand2_1": pytest.approx(4 * 0.48 * 3.78, abs=1e-6)}
