import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from wisket import char, liberty
from wisket.char import CharError
from wisket.liberty import LibertyError
from wisket.measure import MeasureError

# Largest error of the Liberty's bilinear look-up against ngspice, as a share of ngspice or, where it
# is larger, a time in ns. Between loads the check keeps the tighter limits of Wisket architecture,
# section Characterisation, and between input transitions those of the specification.
LIMITS = {
    "loads": {"delay": (0.03, 0.0), "transition": (0.05, 0.0)},
    "input transitions": {"delay": (0.05, 0.002), "transition": (0.05, 0.002)},
}
KINDS = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition", "fall_transition": "transition"}


class InterpolationError(Exception):
    pass


@dataclass(frozen=True)
class Error:
    kind: str
    between: str
    slew_ns: float
    load_pf: float
    table_ns: float
    simulated_ns: float

    @property
    def share(self):
        return (self.table_ns - self.simulated_ns) / self.simulated_ns

    @property
    def allowed_ns(self):
        share, least = LIMITS[self.between][KINDS[self.kind]]
        return max(share * self.simulated_ns, least)

    @property
    def used(self):
        return abs(self.table_ns - self.simulated_ns) / self.allowed_ns

    def describe(self):
        return (f"{100 * self.share:+.2f} % or {1e3 * (self.table_ns - self.simulated_ns):+.2f} ps ({self.kind} at "
                f"{self.slew_ns:g} ns and {self.load_pf:g} pF, table {self.table_ns:.5g} ns, ngspice {self.simulated_ns:.5g} ns)")


def limit_text(between, what):
    share, least = LIMITS[between][what]
    return f"{100 * share:g} %" + (f" or {1e3 * least:g} ps" if least else "")


def midpoints(axis):
    return [float(f"{math.sqrt(a * b):.6g}") for a, b in zip(axis, axis[1:])]


# The midpoints of the load steps at the middle input transition and at the largest, and the midpoints
# of the input-transition steps at the midpoints of the first load step and of the middle one.
def points(table):
    loads = midpoints(table.loads)
    between_loads = [("loads", slew, load) for slew in (table.slews[len(table.slews) // 2], table.slews[-1])
                     for load in loads]
    between_slews = [("input transitions", slew, load) for load in (loads[0], loads[len(loads) // 2])
                     for slew in midpoints(table.slews)]
    return between_loads + between_slews


def compare(tables, between, slew, load, simulated):
    found = []
    for kind in KINDS:
        value = simulated.get(kind)
        if not isinstance(value, float) or not value > 0:
            raise InterpolationError(f"no {kind} from ngspice at {slew:g} ns and {load:g} pF")
        found.append(Error(kind, between, slew, load, tables[kind].value(slew, load), value * 1e9))
    return found


def worst(errors, between, what):
    chosen = [error for error in errors if error.between == between and KINDS[error.kind] == what]
    if not chosen:
        raise InterpolationError(f"no {what} errors between {between} to judge")
    return max(chosen, key=lambda error: error.used)


def judge(errors):
    worst_of = {(between, what): worst(errors, between, what) for between, limits in LIMITS.items() for what in limits}
    failed = [key for key, error in worst_of.items() if error.used > 1]
    return worst_of, failed


def cell_tables(library, cell):
    tables = {kind: liberty.timing_table(library, cell, kind) for kind in KINDS}
    first = tables["cell_rise"]
    if any(table.slews != first.slews or table.loads != first.loads for table in tables.values()):
        raise InterpolationError(f"{cell}: the delay and transition tables have different indices")
    return tables


def run(cells, setups, libraries, jobs):
    work = []
    for setup in setups:
        for cell in cells:
            tables = cell_tables(libraries[setup.corner.name], cell.name)
            folder = setup.runs / setup.corner.name / cell.name
            for k, (between, slew, load) in enumerate(points(tables["cell_rise"])):
                work.append((cell, setup, tables, between, slew, load, folder / f"m{k}"))

    failures = []
    errors = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(char.table_point, cell, setup, slew, load, folder)
                   for cell, setup, _, _, slew, load, folder in work]
        for (cell, setup, tables, between, slew, load, _), future in zip(work, futures):
            where = (cell.name, setup.corner.name)
            try:
                errors.setdefault(where, []).extend(compare(tables, between, slew, load, future.result()))
            except (CharError, MeasureError, LibertyError, InterpolationError) as error:
                failures.append(f"{cell.name} at {setup.corner.name}: {error}")
    if failures:
        raise InterpolationError(f"{len(failures)} of {len(work)} runs failed, the first: {failures[0]}")
    return errors, len(work)


def report(errors):
    lines, failed, records = [], [], []
    for (cell, corner), found in errors.items():
        worst_of, over = judge(found)
        for (between, what), error in worst_of.items():
            mark = "over" if (between, what) in over else "within"
            lines.append(f"{cell} {corner} worst {what} error between {between} {error.describe()}, {mark} "
                         f"{limit_text(between, what)}")
        failed += [f"{cell} {corner} {what} between {between}" for between, what in over]
        records += [dict(asdict(error), cell=cell, corner=corner, share=error.share) for error in found]
    return lines, failed, records


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wisket.interpolation")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--config", default="signoff/wisket.toml")
    parser.add_argument("--library", default="hdl/library.toml")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--liberty", default="build/lib/wisket_{corner}.lib")
    parser.add_argument("--corner", action="append", help="default: every corner of the configuration")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--runs", default="build/interpolation/runs")
    parser.add_argument("--out", default="build/interpolation/errors.json")
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        if args.jobs < 1:
            raise InterpolationError("--jobs must be 1 or more")
        cells, setups = char.load_runs(args)
        libraries = {setup.corner.name: liberty.read_library(args.liberty.format(corner=setup.corner.name))
                     for setup in setups}
        errors, runs = run(cells, setups, libraries, args.jobs)
    except (CharError, LibertyError, InterpolationError) as error:
        print(f"wisket.interpolation: {error}", file=sys.stderr)
        return 1

    lines, failed, records = report(errors)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(records, indent=1) + "\n")
    for line in lines:
        print(line)
    print(f"wisket.interpolation: {runs} ngspice runs in {time.monotonic() - started:.1f} s on {args.jobs} workers, "
          f"wrote {out}")
    if failed:
        print(f"wisket.interpolation: over the limit: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
