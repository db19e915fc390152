import argparse
import contextlib
import io
import json
import os
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from wisket import draw, lef, stick
from wisket import rules as rule_table
from wisket.area import AreaError, boundary_area
from wisket.lef import LefError, placement_boundary
from wisket.liberty import LibertyError, attribute, cell_group, read_library

KIT_CELLS = {
    "NAND2_X1": "sg13g2_nand2_1",
    "NAND3_X1": "sg13g2_nand3_1",
    "AOI21_X1": "sg13g2_a21oi_1",
}

KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

STEPS = ("stick", "draw", "lef")


class CasesError(Exception):
    pass


@dataclass
class Case:
    name: str
    failed: str = ""
    reason: str = ""
    seconds: dict = field(default_factory=dict)
    sites: int = 0
    predicted: int = 0
    area: float = 0.0
    library: bool = False


def read_toml(path, what):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CasesError(f"cannot read the {what} {path}: {error}") from None


def listed_cases(path):
    table = read_toml(path, "case configuration")
    cells = table.get("library", {}).get("cells")
    if not isinstance(cells, list) or not all(isinstance(cell, str) for cell in cells):
        raise CasesError(f"{path} has no list of names in [library] cells")
    extra = table.get("cell", [])
    if not isinstance(extra, list) or not all(isinstance(cell, dict) and isinstance(cell.get("name"), str)
                                              for cell in extra):
        raise CasesError(f"{path}: every [[cell]] needs a name")
    return cells + [cell["name"] for cell in extra if cell["name"] not in cells]


def miss_reasons(path):
    table = read_toml(path, "miss file")
    for name, reason in table.items():
        if not isinstance(reason, str) or not reason.strip():
            raise CasesError(f"{path}: the reason for {name} is not a sentence")
    return table


def case_netlists(folders):
    found = {}
    for folder in map(Path, folders):
        if not folder.is_dir():
            raise CasesError(f"the case folder {folder} is missing")
        paths = sorted(folder.glob("*.cdl"))
        if not paths:
            raise CasesError(f"the case folder {folder} holds no CDL")
        for path in paths:
            if path.stem in found:
                raise CasesError(f"the case {path.stem} stands in {found[path.stem].parent} and in {folder}")
            found[path.stem] = path
    return found


def library_netlists(names, folder):
    found = {}
    for name in names:
        path = Path(folder) / f"{name}.cdl"
        if not path.is_file():
            raise CasesError(f"the library cell {name} has no netlist {path}")
        found[name] = path
    return found


def pin_to_one_cpu():
    # Stop rather than time on several CPUs, since the times are read as those of one core.
    try:
        cpu = min(os.sched_getaffinity(0))
        os.sched_setaffinity(0, {cpu})
    except (AttributeError, OSError) as error:
        raise CasesError(f"cannot pin the runner to one CPU: {error}") from None
    return cpu


def kit_areas(names, liberty=None):
    if not names:
        return {}
    if liberty is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise CasesError("PDK_ROOT is not set, so the kit's Liberty cannot be read")
        liberty = Path(root) / KIT_LIBERTY
    try:
        library = read_library(liberty)
        return {name: float(attribute(cell_group(library, name), "area")) for name in names}
    except (LibertyError, ValueError) as error:
        raise CasesError(f"the kit's Liberty: {error}") from None


def run_step(main, argv):
    errors = io.StringIO()
    start = time.perf_counter()
    with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
        # Record a crash as the failure of its step, so that one broken case does not hide the others.
        try:
            status = main(argv)
        except SystemExit as error:
            status = error.code
        except Exception as error:
            status = 1
            print(f"crashed with {type(error).__name__}: {error}", file=sys.stderr)
    seconds = time.perf_counter() - start
    if status == 0:
        return seconds, ""
    reason = " ".join(errors.getvalue().split())
    return seconds, reason or f"exited with status {status} and printed no error"


def run_case(name, cdl, build, cell_table=None):
    json_path = build / "stick" / f"{name}.json"
    svg_path = build / "stick" / f"{name}.svg"
    gds_path = build / "gds" / f"{name}.gds"
    lef_path = build / "lef" / f"{name}.lef"

    # clear the last run
    for path in (json_path, svg_path, gds_path, lef_path):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.unlink(missing_ok=True)

    steps = (
        ("stick", stick.main, [str(cdl), name, str(json_path), str(svg_path)]
         + (["--table", str(cell_table)] if cell_table else [])),
        ("draw", draw.main, [str(json_path), str(gds_path)]),
        ("lef", lef.main, [str(gds_path), str(json_path), str(lef_path)]),
    )
    case = Case(name)
    for step, main, argv in steps:
        case.seconds[step], case.reason = run_step(main, argv)
        if case.reason:
            case.failed = step
            return case
    return case


def measure(case, build, rules):
    gds = build / "gds" / f"{case.name}.gds"
    try:
        case.predicted = json.loads((build / "stick" / f"{case.name}.json").read_text())["predicted_sites"]
    except (OSError, ValueError, KeyError) as error:
        raise CasesError(f"{case.name}: the stick diagram gives no predicted width: {error}") from None
    try:
        case.area = boundary_area(gds, case.name, rules)
        layout = db.Layout()
        layout.read(str(gds))
        box = placement_boundary(layout, layout.cell(case.name), rules)
    except (AreaError, LefError, RuntimeError) as error:
        raise CasesError(f"{case.name}: {error}") from None
    width = box.width() * layout.dbu
    sites = width / rules.site_width
    if abs(sites - round(sites)) > 1e-6:
        raise CasesError(f"{case.name}: the boundary is {width:.3f} um wide, not a whole number of sites")
    case.sites = round(sites)


def columns(rows):
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    return ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]


def table(cases, kit):
    rows = [["case", "result", "stick (s)", "draw (s)", "lef (s)", "predicted", "sites", "area (um2)", "kit cell",
             "kit area (um2)"]]
    for case in cases:
        row = [case.name, case.failed or ("library" if case.library else "drawn")]
        row += [f"{case.seconds[step]:.3f}" if step in case.seconds else "-" for step in STEPS]
        if case.failed:
            row += ["-", "-", "-"]
        else:
            row += [str(case.predicted), str(case.sites), f"{case.area:.3f}"]
        if case.name in KIT_CELLS:
            row += [KIT_CELLS[case.name], f"{kit[KIT_CELLS[case.name]]:.3f}"]
        else:
            row += ["-", "-"]
        rows.append(row)
    return columns(rows)


def run(folders, cases_path, misses_path, build, cells=(), library="build/cdl", cell_table=None):
    found = case_netlists(folders)
    netlists = library_netlists(cells, library)
    listed = listed_cases(cases_path)
    reasons = miss_reasons(misses_path)
    rules = rule_table.load()

    # inputs that contradict each other
    for name in listed:
        if name not in found:
            raise CasesError(f"{name} is listed in {cases_path} but has no netlist in {', '.join(map(str, folders))}")
    for name in reasons:
        if name not in found:
            raise CasesError(f"{misses_path} gives a reason for {name}, which has no netlist")
        if name in listed:
            raise CasesError(f"{misses_path} gives a reason for {name}, which is listed in {cases_path}")
    for name in netlists:
        if name in found:
            raise CasesError(f"{name} is both a case and a library cell")
    kit = kit_areas([KIT_CELLS[name] for name in found if name in KIT_CELLS])

    cpu = pin_to_one_cpu()

    cases = []
    for name, cdl in found.items():
        case = run_case(name, cdl, Path(build))
        if not case.failed:
            measure(case, Path(build), rules)
        cases.append(case)

    # library cells apart from the library's own views
    for name, cdl in netlists.items():
        case = run_case(name, cdl, Path(build) / "library", cell_table)
        case.library = True
        if not case.failed:
            measure(case, Path(build) / "library", rules)
        cases.append(case)

    lines = table(cases, kit)
    total = sum(sum(case.seconds.values()) for case in cases)
    lines += ["", f"stick, draw and lef took {total:.3f} s in all",
              f"stick, draw and lef ran in one process on CPU {cpu}", ""]

    misses = []
    errors = []
    for case in cases:
        if case.library:
            if case.failed:
                errors.append(f"the library cell {case.name} fails {case.failed}: {case.reason}")
        elif case.name in listed:
            if case.failed:
                errors.append(f"{case.name} is listed in {cases_path} but fails {case.failed}: {case.reason}")
        elif case.failed:
            misses.append([case.name, case.reason])
        elif case.name in reasons:
            misses.append([case.name, reasons[case.name]])
        else:
            errors.append(f"{case.name} draws but is not listed in {cases_path} and has no reason in {misses_path}")
    if misses:
        lines += [f"not listed in {cases_path}:"] + columns(misses)
    else:
        lines.append(f"every case is listed in {cases_path}")
    wider = [[case.name, f"{case.sites} sites drawn, {case.predicted} predicted"]
             for case in cases if not case.failed and case.sites != case.predicted]
    if wider:
        lines += ["drawn at another width than predicted:"] + columns(wider)
    return lines, errors


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wisket.cases")
    parser.add_argument("--folders", nargs="+", default=["tests/fixtures", "tests/cases/topology"])
    parser.add_argument("--cases", default="signoff/cases.toml")
    parser.add_argument("--misses", default="tests/cases/case_misses.toml")
    parser.add_argument("--build", default="build/cases")
    parser.add_argument("--cells", nargs="*", default=[])
    parser.add_argument("--library", default="build/cdl")
    parser.add_argument("--table", help="cell table that names the enable nets and labels of library cells")
    args = parser.parse_args(argv)

    try:
        lines, errors = run(args.folders, args.cases, args.misses, args.build, args.cells, args.library, args.table)
    except (CasesError, rule_table.RuleTableError) as error:
        print(f"wisket.cases: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for error in errors:
        print(f"wisket.cases: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
