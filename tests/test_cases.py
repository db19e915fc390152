import shutil

import pytest

from wisket.cases import main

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
