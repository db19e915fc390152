import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from wisket import rules as rule_table
from wisket.lef import LefError, placement_boundary


class AreaError(Exception):
    pass


def targets(limits):
    try:
        with open(limits, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise AreaError(f"cannot read the limits {limits}: {error}") from None
    found = {}
    for row in table.get("spec", []):
        figure = row.get("figure", "")
        if figure.endswith(".area_um2"):
            if "max" not in row:
                raise AreaError(f"the area row {row.get('name')} has no max")
            found[figure.split(".")[0]] = row["max"]
    if not found:
        raise AreaError(f"{limits} has no area rows")
    return found


def boundary_area(gds, cell_name, rules):
    if not Path(gds).is_file():
        raise AreaError(f"the layout is missing: {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise AreaError(f"cannot read {gds}: {error}") from None
    if not layout.has_cell(cell_name):
        raise AreaError(f"{gds} has no cell {cell_name}")
    try:
        box = placement_boundary(layout, layout.cell(cell_name), rules)
    except LefError as error:
        raise AreaError(str(error)) from None
    return round(box.width() * box.height() * layout.dbu * layout.dbu, 6)


def report(cells, limits, gds_pattern, rules):
    wanted = targets(limits)
    lines = []
    for cell in cells:
        if cell not in wanted:
            raise AreaError(f"{cell} has no area row in {limits}")
        area = boundary_area(gds_pattern.format(cell=cell), cell, rules)
        verdict = "met" if area <= wanted[cell] + 1e-9 else "missed"
        lines.append(f"{cell}: {area:.3f} um2 inside the boundary, target {wanted[cell]} um2, {verdict}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wisket.area")
    parser.add_argument("limits")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds/{cell}.gds")
    args = parser.parse_args(argv)

    try:
        lines = report(args.cells, args.limits, args.gds, rule_table.load())
    except (AreaError, rule_table.RuleTableError) as error:
        print(f"wisket.area: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
