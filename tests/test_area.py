import klayout.db as db
import pytest

from wisket.area import AreaError, boundary_area, report, targets
from wisket.rules import load

LIMITS = "signoff/wisket.limits.toml"


@pytest.fixture(scope="module")
def rules():
    return load()


def boundary_gds(path, name, width_nm, rules, layer="boundary"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*rules.layer(layer))).insert(db.Box(0, 0, width_nm, 3780))
    layout.write(str(path))
    return path


def limits_with(path, cell, most):
    path.write_text(f'[[spec]]\nname = "area"\nfigure = "{cell}.area_um2"\nmax = {most}\n')
    return path


# twelve sites of 0.48 um by a row of 3.78 um
def test_area_by_hand(tmp_path, rules):
    gds = boundary_gds(tmp_path / "CELL.gds", "CELL", 5760, rules)
    assert boundary_area(gds, "CELL", rules) == pytest.approx(12 * 0.48 * 3.78)


def test_target_just_met_and_just_missed(tmp_path, rules):
    boundary_gds(tmp_path / "CELL.gds", "CELL", 5760, rules)
    pattern = str(tmp_path / "{cell}.gds")
    met = report(["CELL"], limits_with(tmp_path / "met.toml", "CELL", 21.773), pattern, rules)
    missed = report(["CELL"], limits_with(tmp_path / "missed.toml", "CELL", 21.772), pattern, rules)
    assert met[0].endswith(", met")
    assert missed[0].endswith(", missed")


def test_locked_targets_are_read():
    found = targets(LIMITS)
    assert found["CKINV_X6"] == 19.958 and found["CKBUF_X8"] == 25.946


def test_missing_layout_fails(tmp_path, rules):
    with pytest.raises(AreaError, match="missing"):
        boundary_area(tmp_path / "none.gds", "CELL", rules)


def test_garbled_layout_fails(tmp_path, rules):
    gds = tmp_path / "CELL.gds"
    gds.write_bytes(b"not a layout")
    with pytest.raises(AreaError, match="cannot read"):
        boundary_area(gds, "CELL", rules)


def test_layout_without_boundary_fails(tmp_path, rules):
    gds = boundary_gds(tmp_path / "CELL.gds", "CELL", 5760, rules, layer="metal1")
    with pytest.raises(AreaError, match="no placement boundary"):
        boundary_area(gds, "CELL", rules)


def test_cell_without_area_row_fails(tmp_path, rules):
    boundary_gds(tmp_path / "CELL.gds", "CELL", 5760, rules)
    with pytest.raises(AreaError, match="no area row"):
        report(["CELL"], limits_with(tmp_path / "other.toml", "OTHER", 1), str(tmp_path / "{cell}.gds"), rules)


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\n")
    with pytest.raises(AreaError, match="cannot read"):
        targets(path)
