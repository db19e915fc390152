import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import partial
from pathlib import Path

from wisket import measure
from wisket.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
MODELS = "libs.tech/ngspice/models/cornerMOSlv.lib"
SPICEINIT = "libs.tech/ngspice/.spiceinit"

# The kit's input transitions in ns with 0.0424 ns added, the geometric midpoint of the kit's first step,
# because the delay of a fast cell bends within that step of a factor of 5.2 and reads short between its ends.
SLEWS_NS = (0.0186, 0.0424, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)

# the kit's least load and the largest of a drive 1 cell in pF
LEAST_LOAD_PF = 0.001
UNIT_LARGEST_LOAD_PF = 0.3

# Load steps are held to 2.3, under the 2.5 that the specification allows, because CKINV_X6 read
# 3.03 % optimistic in delay at its largest input transition with steps of 2.49.
LOAD_POINTS = 9
LOAD_STEP = 2.3

# A straight ramp spends 60 % of its time between the 20 % and 80 % thresholds.
RAMP_SHARE = 0.6
SENSES = {"A": "positive_unate", "!A": "negative_unate"}

# edge timing in ns
START_NS = 0.05
SETTLE_NS = 1.0
SETTLE_AT_LARGEST_LOAD_NS = 10.0
SETTLED_SHARE = 0.01


class CharError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def round_up(value, digits):
    scale = 10 ** (math.floor(math.log10(value)) - digits + 1)
    return float(f"{math.ceil(round(value / scale, 9)) * scale:.{digits}g}")


# Nine points in steps of 2.3 span a ratio of at most 783, less than 1 fF to the largest load of a
# drive of 3 or more, so there the index starts at the largest load over 2.3 to the eighth, rounded up.
def load_index(largest, least=LEAST_LOAD_PF):
    if not 0 < least < largest:
        raise CharError(f"the least load {least:g} pF is not between 0 and the largest, {largest:g} pF")
    start = max(least, round_up(largest / LOAD_STEP ** (LOAD_POINTS - 1), 2))
    ratio = (largest / start) ** (1 / (LOAD_POINTS - 1))
    points = [float(f"{start * ratio**k:.6g}") for k in range(LOAD_POINTS - 1)] + [largest]

    # the six digits that the Liberty writes may round a step up by 1e-5 of itself
    steps = [b / a for a, b in zip(points, points[1:])]
    if max(steps) > LOAD_STEP * (1 + 1e-5) or min(steps) <= 1:
        raise CharError(f"the load index {points} has a step outside 1 to {LOAD_STEP}")
    return tuple(points)


def drive_loads(drive, least=LEAST_LOAD_PF):
    return load_index(float(f"{UNIT_LARGEST_LOAD_PF * drive:.6g}"), least)


@dataclass(frozen=True)
class Cell:
    name: str
    function: str
    drive: int
    ports: tuple
    output: str
    netlist: Path
    loads: tuple
    min_capacitance: float | None

    @property
    def sense(self):
        return SENSES[self.function]


@dataclass(frozen=True)
class Setup:
    corner: Corner
    options: str
    pdk: Path
    runs: Path


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise CharError(f"{path} is missing") from None
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CharError(f"cannot read {path}: {error}") from None


def signoff_settings(config):
    table = read_toml(config)
    included = table.get("include", [])
    merged = {}
    entries = [corner for part in ([included] if isinstance(included, str) else included)
               for corner in read_toml(ROOT / part).get("corner", [])]
    for corner in [*entries, *table.get("corner", [])]:
        if "name" not in corner:
            raise CharError(f"{config}: a corner has no name")
        merged.setdefault(corner["name"], {}).update(corner)

    corners = {}
    for name, entry in merged.items():
        missing = [key for key in ("process", "vdd", "temp") if key not in entry]
        if missing:
            raise CharError(f"{config}: corner {name} has no {', '.join(missing)}")
        corners[name] = Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]))
    if not corners:
        raise CharError(f"{config} names no corner")
    return corners, table.get("spice", {}).get("options", "")


def pdk_folder(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise CharError("PDK_ROOT is not set")
    folder = Path(root) / KIT
    for part in (MODELS, SPICEINIT):
        if not (folder / part).is_file():
            raise CharError(f"the kit file {folder / part} is missing")
    return folder


def subcircuit_ports(netlist, name):
    try:
        text = Path(netlist).read_text()
    except FileNotFoundError:
        raise CharError(f"the extracted netlist is missing: {netlist}") from None
    except UnicodeDecodeError:
        raise CharError(f"{netlist} is not text") from None
    header = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.I | re.M)
    if not header:
        raise CharError(f"{netlist} has no subcircuit {name}")
    if not re.search(r"^\s*\.ends\b", text[header.end():], re.I | re.M):
        raise CharError(f"{netlist}: the subcircuit {name} has no .ends")
    return tuple(header.group(1).split())


def load_cell(name, library, netlist):
    entry = library.get(name)
    if entry is None:
        raise CharError(f"{name} has no entry in hdl/library.toml")
    function, drive = entry.get("function"), entry.get("drive")
    if function not in SENSES:
        raise CharError(f"{name}: the function {function!r} is not one of {', '.join(SENSES)}")
    if not isinstance(drive, int) or drive < 1:
        raise CharError(f"{name}: the drive {drive!r} is not a whole number from 1")
    least = entry.get("min_capacitance")
    if least is not None and (isinstance(least, bool) or not isinstance(least, (int, float)) or least <= 0):
        raise CharError(f"{name}: the min_capacitance {least!r} is not a load in pF above 0")
    ports = subcircuit_ports(netlist, name)
    if len(ports) != 4 or ports[1:] != ("A", "VDD", "VSS"):
        raise CharError(f"{name}: ports {' '.join(ports)}, expected an output, then A VDD VSS")
    least = None if least is None else float(least)
    return Cell(name, function, drive, ports, ports[0], Path(netlist), drive_loads(drive, least or LEAST_LOAD_PF), least)


# Round every edge to 0.1 ps, so that the deck and the measurement use the same times.
def edges(slew_ns, load_pf, largest_pf):
    ramp = round(slew_ns / RAMP_SHARE, 4)
    hold = round(2 * ramp + SETTLE_NS + SETTLE_AT_LARGEST_LOAD_NS * load_pf / largest_pf, 4)
    rise = START_NS
    fall = round(rise + ramp + hold, 4)
    return ramp, rise, fall, round(fall + ramp + hold, 4)


def preamble(setup, netlists):
    corner = setup.corner
    return [
        f'.lib "{setup.pdk / MODELS}" mos_{corner.process}',
        *(f'.include "{Path(netlist).resolve()}"' for netlist in netlists),
        f".temp {corner.temp:g}",
        *([f".option {setup.options}"] if setup.options else []),
    ]


def header(cell, setup, what):
    corner = setup.corner
    return [
        f"* {cell.name} at {corner.name}, {what}",
        *preamble(setup, [cell.netlist]),
        f"vvdd vdd 0 {corner.vdd:g}",
        "vvss vss 0 0",
        f"xdut {' '.join(port.lower() for port in cell.ports)} {cell.name}",
    ]


def table_deck(cell, setup, slew_ns, load_pf):
    vdd = setup.corner.vdd
    ramp, rise, fall, stop = edges(slew_ns, load_pf, cell.loads[-1])
    output = cell.output.lower()
    points = [(0, 0), (rise, 0), (rise + ramp, vdd), (fall, vdd), (fall + ramp, 0)]
    pwl = " ".join(f"{at:.4f}n {volts:g}" for at, volts in points)
    return "\n".join([
        *header(cell, setup, f"input transition {slew_ns:g} ns, load {load_pf:g} pF"),
        f"va a 0 pwl({pwl})",
        f"cload {output} 0 {load_pf:g}p",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {ramp / 10:.6g}n {stop:.4f}n",
        f"wrdata wave.txt v(a) v({output}) i(vvdd) i(va)",
        ".endc",
        ".end",
    ]) + "\n"


def leakage_deck(cell, setup, high):
    return "\n".join([
        *header(cell, setup, f"leakage with A {'high' if high else 'low'}"),
        f"va a 0 {setup.corner.vdd if high else 0:g}",
        ".control",
        "set num_threads=1",
        "op",
        "print i(vvdd)",
        ".endc",
        ".end",
    ]) + "\n"


def run_ngspice(folder, deck, pdk):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(pdk / SPICEINIT, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=str(pdk.parent), PDK=KIT, OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        try:
            status = subprocess.run(
                ["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
            ).returncode
        except FileNotFoundError:
            raise CharError("ngspice is not on PATH") from None
    text = (folder / "ngspice.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*error\b", line, re.I)]
    if status != 0 or errors:
        raise CharError(f"ngspice failed in {folder} (exit {status}): {errors[0] if errors else 'see ngspice.log'}")
    return text


def measure_table_point(wave, cell, corner, slew_ns, load_pf):
    vdd = corner.vdd
    ramp, rise, fall, stop = edges(slew_ns, load_pf, cell.loads[-1])
    rise, fall, stop = rise * 1e-9, fall * 1e-9, stop * 1e-9
    time = wave["time"]
    if not measure.inside_run(time, stop):
        raise MeasureError(f"the run ends at {time[-1]:.4g} s, before {stop:.4g} s")
    source, output = wave["v(a)"], wave[f"v({cell.output.lower()})"]
    supply, drive = wave["i(vvdd)"], wave["i(va)"]
    follows = cell.sense == "positive_unate"

    # settled levels before each edge and at the end
    low, high = (0.0, vdd) if follows else (vdd, 0.0)
    for at, expected in ((rise, low), (fall, high), (stop, low)):
        found = measure.value_at(time, output, at)
        if abs(found - expected) > SETTLED_SHARE * vdd:
            raise MeasureError(f"{cell.output} is {found:.4g} V at {at:.4g} s, not settled at {expected:g} V")

    result = {}
    for input_rises, start, end in ((True, rise, fall), (False, fall, stop)):
        output_rises = input_rises == follows
        edge = "rise" if output_rises else "fall"
        result[f"cell_{edge}"] = measure.delay(time, source, output, vdd, input_rises, output_rises, start, end)
        result[f"{edge}_transition"] = measure.transition(time, output, vdd, output_rises, start, end)

        # energy from VDD less the load's charge, with the leakage taken off in assemble()
        energy = -vdd * measure.integral(time, supply, start, end)
        if output_rises:
            swing = measure.value_at(time, output, end) - measure.value_at(time, output, start)
            energy -= vdd * load_pf * 1e-12 * swing
        result[f"{edge}_energy"] = energy
        result[f"{edge}_seconds"] = end - start
        result[f"{edge}_state"] = "A" if input_rises else "!A"

        # i(va) is negative while the source drives charge into A
        charge = measure.integral(time, drive, start, end)
        result[f"{'rise' if input_rises else 'fall'}_capacitance"] = (-charge if input_rises else charge) / vdd
    return result


def read_leakage(text, vdd):
    found = re.findall(r"^\s*i\(vvdd\)\s*=\s*(\S+)\s*$", text, re.I | re.M)
    if len(found) != 1:
        raise MeasureError("the leakage run printed no single i(vvdd)")
    try:
        current = float(found[0])
    except ValueError:
        raise MeasureError(f"the leakage run printed i(vvdd) = {found[0]}") from None
    return -vdd * current


def table_point(cell, setup, slew_ns, load_pf, folder):
    run_ngspice(folder, table_deck(cell, setup, slew_ns, load_pf), setup.pdk)
    names = ["v(a)", f"v({cell.output.lower()})", "i(vvdd)", "i(va)"]
    wave = measure.read_wrdata(folder / "wave.txt", names)
    try:
        result = measure_table_point(wave, cell, setup.corner, slew_ns, load_pf)
    except MeasureError as error:
        raise MeasureError(f"{folder}: {error}") from None

    # Delete the measured waveform, because sign-off copies the build for each fault. A failed one stays.
    (folder / "wave.txt").unlink()
    return result


def leakage_point(cell, setup, high, folder):
    text = run_ngspice(folder, leakage_deck(cell, setup, high), setup.pdk)
    try:
        return read_leakage(text, setup.corner.vdd)
    except MeasureError as error:
        raise MeasureError(f"{folder}: {error}") from None


def tasks(cell, setup):
    folder = setup.runs / setup.corner.name / cell.name
    for i, slew in enumerate(SLEWS_NS):
        for j, load in enumerate(cell.loads):
            yield ("table", i, j), partial(table_point, cell, setup, slew, load, folder / f"t{i}_l{j}")
    for high in (False, True):
        yield ("leakage", high), partial(leakage_point, cell, setup, high, folder / f"leakage_{int(high)}")


def assemble(cell, corner, results):
    size = (len(SLEWS_NS), len(cell.loads))
    leakage = {"!A": results[("leakage", False)], "A": results[("leakage", True)]}

    # energy of each edge less the leakage of the state after it
    def value(point, key):
        if not key.endswith("_energy"):
            return point[key]
        edge = key.removesuffix("_energy")
        return point[key] - leakage[point[f"{edge}_state"]] * point[f"{edge}_seconds"]

    tables = {}
    for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_energy",
                "fall_energy", "rise_capacitance", "fall_capacitance"):
        tables[key] = [[value(results[("table", i, j)], key) for j in range(size[1])] for i in range(size[0])]

    # ns, pJ and pF, as the Liberty writes them
    scale = {"cell": 1e9, "transition": 1e9, "energy": 1e12, "capacitance": 1e12}
    for key, rows in tables.items():
        factor = next(value for word, value in scale.items() if word in key)
        tables[key] = [[float(f"{value * factor:.6g}") for value in row] for row in rows]
    return {
        "cell": cell.name,
        "corner": corner.name,
        "process": corner.process,
        "vdd": corner.vdd,
        "temp": corner.temp,
        "function": cell.function,
        "sense": cell.sense,
        "input": "A",
        "output": cell.output,
        "drive": cell.drive,
        "slews_ns": list(SLEWS_NS),
        "loads_pf": list(cell.loads),
        "min_capacitance_pf": cell.min_capacitance,
        "tables": tables,
        "leakage_pw": {state: float(f"{value * 1e12:.6g}") for state, value in leakage.items()},
    }


def characterise(cells, setups, jobs, out):
    work = [(cell, setup, key, job) for setup in setups for cell in cells for key, job in tasks(cell, setup)]
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(cell, setup, key, pool.submit(job)) for cell, setup, key, job in work]
        done = {}
        failures = []
        for cell, setup, key, future in futures:
            try:
                done.setdefault((cell.name, setup.corner.name), {})[key] = future.result()
            except (CharError, MeasureError) as error:
                failures.append(str(error))
    if failures:
        raise CharError(f"{len(failures)} of {len(work)} runs failed, the first: {failures[0]}")

    written = []
    for setup in setups:
        for cell in cells:
            result = assemble(cell, setup.corner, done[(cell.name, setup.corner.name)])
            path = Path(out) / setup.corner.name / f"{cell.name}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(result, indent=1) + "\n")
            written.append(path)
    return written, len(work), time.monotonic() - started


# cells and corners of a command line of wisket.char or wisket.interpolation
def load_runs(args):
    corners, options = signoff_settings(args.config)
    unknown = [name for name in args.corner or [] if name not in corners]
    if unknown:
        raise CharError(f"{args.config} has no corner {', '.join(unknown)}")
    pdk = pdk_folder()
    library = read_toml(args.library)
    cells = [load_cell(name, library, args.netlist.format(cell=name)) for name in args.cells]
    setups = [Setup(corners[name], options, pdk, Path(args.runs)) for name in args.corner or corners]
    return cells, setups


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wisket.char")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--config", default="signoff/wisket.toml")
    parser.add_argument("--library", default="hdl/library.toml")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--corner", action="append", help="default: every corner of the configuration")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--runs", default="build/char/runs")
    parser.add_argument("--out", default="build/char")
    args = parser.parse_args(argv)

    try:
        if args.jobs < 1:
            raise CharError("--jobs must be 1 or more")
        cells, setups = load_runs(args)
        written, runs, seconds = characterise(cells, setups, args.jobs, args.out)
    except CharError as error:
        print(f"wisket.char: {error}", file=sys.stderr)
        return 1
    per_cell = seconds * args.jobs / (len(cells) * len(setups))
    print(
        f"wisket.char: {len(cells)} cells at {len(setups)} corners, {runs} ngspice runs in {seconds:.1f} s "
        f"on {args.jobs} workers, {per_cell:.1f} worker-s a cell and corner, {seconds * args.jobs / runs:.2f} worker-s a run"
    )
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
