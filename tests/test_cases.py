import shutil

import pytest

from wisket.cases import CasesError, kit_areas, main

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


def cases(folder, listed, reasons="", fixtures="fixtures"):
    (folder / "cases.toml").write_text(f"[library]\ncells = {listed}\n")
    (folder / "misses.toml").write_text(reasons)
    return main([
        "--fixtures", str(folder / fixtures),
        "--cases", str(folder / "cases.toml"),
        "--misses", str(folder / "misses.toml"),
        "--build", str(folder / "build"),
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


def test_missing_fixture_folder_fails(folder, capsys):
    assert cases(folder, '["INV"]', fixtures="none") == 1
    assert "fixture folder" in capsys.readouterr().err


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
    sites, area = row.split()[5:7]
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
