import argparse
import json
import sys
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path
from time import monotonic

import numpy as np

from benches import crowbar, energy, overlap
from benches.crowbar import BenchError
from wisket import char, conduction, measure, spine
from wisket.conduction import ConductionError
from wisket.measure import MeasureError

CELL = overlap.CELL
ERRORS = crowbar.ERRORS

VARIANTS = ("falling", "both")
SCALES = (0.5, 1.0, 2.0)
SAMPLED_CORNER = "typ_1p20V_25C"
SEEDS = tuple(range(1, 31))
SPLIT_SCALE = 1.0

# Energy a cycle of the falling-window cell on the 1x spine for the architecture's own sizing, in fJ,
# from Wisket architecture, section Clock buffers of the study. The reference netlist is that sizing
# written out here, so that the split by group shows where the committed sizing differs from it.
ARCHITECTURE_FJ = {"typ_1p20V_25C": 704.2, "slow_1p08V_125C": 565.8}
REFERENCE = "tests/cases/bridge_window/architecture_sizing.cdl"
SPLITS = ("committed", "reference")

SENSE = "sense"
SENSE_INVERTED = "sense_inverted"

# supply groups by the drain nets of their devices, with control taking every other device
GROUPS = {
    "output": ("output stage", ("x",)),
    "nodes": ("node drivers", ("node_a", "node_b")),
    "input": ("input buffer", ("input_inverted", "input_buffered")),
    "control": ("control", ()),
}
SPLIT_TOLERANCE = 1e-3

FIGURES = {
    "energy_fj": "energy fJ",
    "transition_ps": "transition ps",
    "rise_delay_ps": "rise delay ps",
    "fall_delay_ps": "fall delay ps",
    "gap_ps": "gap ps",
}


def condition_name(corner, seed):
    return corner.name if seed is None else f"{corner.name}_sample_{seed}"


@dataclass(frozen=True)
class Condition:
    corner: char.Corner
    seed: int | None
    header: Path

    @property
    def name(self):
        return condition_name(self.corner, self.seed)


@dataclass(frozen=True)
class Point:
    variant: str
    condition: Condition
    scale: float

    @property
    def spine(self):
        return f"{self.scale:g}x"


# netlist rewrites

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


# the lines of a netlist, the index of the cell's .subckt line, and the words of its device lines by index
def read_cell(text, cell):
    lines = logical_lines(text)
    header, devices, inside = None, {}, False
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise BenchError(f"a .subckt inside the subcircuit {cell}")
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            if inside and header is not None:
                raise BenchError(f"the netlist has a second subcircuit {cell}")
            if inside:
                header = index
        elif keyword == ".ends":
            inside = False
        elif inside:
            if keyword[0] != "m" or len(words) < 6 or any("=" in word for word in words[:6]):
                raise BenchError(f"{cell}: cannot read the line {line.strip()!r}")
            devices[index] = words
    if header is None:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    if inside:
        raise BenchError(f"the subcircuit {cell} has no .ends")
    return lines, header, devices


def port(lines, header, name):
    ports = lines[header].split()[2:]
    found = [word for word in ports if word.lower() == name.lower()]
    if not found:
        raise BenchError(f"the subcircuit has no port {name}: {' '.join(ports)}")
    return found[0]


# The two-window variant: the enable NAND's sense input on VDD, and the two sense inverters removed.
def both_windows(text, cell=CELL.name):
    lines, header, devices = read_cell(text, cell)
    supply, ground = port(lines, header, "VDD"), port(lines, header, "VSS")
    rails = {supply.lower(), ground.lower()}
    sensed = {SENSE, SENSE_INVERTED}

    if not any(word.lower() == SENSE for words in devices.values() for word in words[1:5]):
        raise BenchError(f"{cell} has no net {SENSE}")
    inverters = {index for index, words in devices.items() if {words[1].lower(), words[3].lower()} & sensed}
    for index in inverters:
        words = devices[index]
        if not {words[1].lower(), words[3].lower()} & rails:
            raise BenchError(f"{cell}: {words[0]} has its channel on {words[1]} and {words[3]}, "
                             "so it is no sense inverter")
    if not any(words[1].lower() == SENSE_INVERTED or words[3].lower() == SENSE_INVERTED
               for index, words in devices.items() if index in inverters):
        raise BenchError(f"{cell} has no inverter driving {SENSE_INVERTED}")

    gated = [index for index in devices if index not in inverters and devices[index][2].lower() == SENSE]
    if not gated:
        raise BenchError(f"{cell}: no device outside the sense inverters has its gate on {SENSE}")
    for index in gated:
        devices[index][2] = supply
        lines[index] = " ".join(devices[index])
    left = [words[0] for index, words in devices.items()
            if index not in inverters and any(word.lower() in sensed for word in words[1:5])]
    if left:
        raise BenchError(f"{cell}: {', '.join(left)} still use the sense nets after the rewrite")

    kept = [line for index, line in enumerate(lines) if index not in inverters]
    title = "* both windows: the enable NAND's sense input on VDD, the sense inverters removed"
    return "\n".join([title, *kept]) + "\n"


def group_of(words, rails):
    drain = words[1].lower()
    if drain in rails:
        raise BenchError(f"{words[0]} has its drain on {words[1]}, so no group takes it")
    return next((group for group, (_, drains) in GROUPS.items() if drain in drains), "control")


def supply_net(group):
    return f"supply_{group}"


# Each group's channel terminals on VDD move to a port of its own, appended to the cell's ports.
# The bulk terminals stay on VDD.
def split_supplies(text, cell=CELL.name):
    lines, header, devices = read_cell(text, cell)
    supply, ground = port(lines, header, "VDD"), port(lines, header, "VSS")
    rails = {supply.lower(), ground.lower()}
    groups = {}
    for index, words in devices.items():
        group = group_of(words, rails)
        groups[words[0]] = group
        for position in (1, 3):
            if words[position].lower() == supply.lower():
                words[position] = supply_net(group)
        lines[index] = " ".join(words)
    lines[header] = " ".join([*lines[header].split(), *map(supply_net, GROUPS)])
    return "\n".join(lines) + "\n", groups


def write_netlist(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    schematic = folder / f"{CELL.name}.cdl"
    schematic.write_text(text)
    return overlap.simulation_netlist(schematic, folder).resolve()


# headers

# This mirrors the header that signoff writes for a corner and, with a seed, for one of its mismatch
# samples. The corners of signoff/wisket.toml name no resistor, capacitor or HBT corner, so those are typ.
def header_text(corner, options, pdk, seed=None):
    folder = (pdk / char.MODELS).parent
    end = "" if seed is None else "_mismatch"
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = {
        "MOSlv": f"mos_{corner.process}{end}",
        "MOShv": f"mos_{corner.process}{end}",
        "RES": f"res_typ{end}",
        "CAP": f"cap_typ{end}",
        "HBT": f"hbt_typ{end}",
        "DIO": f"dio_{diode}",
    }
    option = " ".join(part for part in ("" if seed is None else f"seed={seed}", options) if part)
    return "\n".join([
        f"* {corner.name}" + ("" if seed is None else f" sample {seed}"),
        *(f".lib {folder}/corner{part}.lib {section}" for part, section in sections.items()),
        f".include {folder}/sg13g2_bondpad.lib",
        *([f".option {option}"] if option else []),
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]) + "\n"


def conditions(corners, options, pdk, folder):
    if SAMPLED_CORNER not in corners:
        raise BenchError(f"the configuration has no corner {SAMPLED_CORNER}")
    found = [(corner, None) for corner in corners.values()]
    found += [(corners[SAMPLED_CORNER], seed) for seed in SEEDS]
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for corner, seed in found:
        header = (folder / f"{condition_name(corner, seed)}.spice").resolve()
        header.write_text(header_text(corner, options, pdk, seed))
        written.append(Condition(corner, seed, header))
    return written


# thresholds

def take_thresholds(condition, netlist, pdk, folder):
    folder.mkdir(parents=True, exist_ok=True)
    setting = crowbar.Setting(condition.header, netlist, folder, condition.corner.vdd, condition.corner.name,
                              "" if condition.seed is None else str(condition.seed), pdk)
    lines = []
    devices, found = overlap.prepare(CELL, setting, netlist, log=lines.append)
    text = "".join(f"{line}\n" for line in lines)
    (folder / "prepare.log").write_text(text)
    return devices, found, text


# testbench

# the nets of the gap, as the overlap testbench names them; VSS is the ground node of the energy testbench
def gap_vectors(devices):
    nodes = {overlap.node(net) for device in devices.values() for net in (device.gate, *device.channel)}
    return sorted(f"v({node})" for node in nodes - {"vss"})


def run_vectors(devices):
    return ["v(far)", "i(vvdd)", "v(a)", *(vector for vector in gap_vectors(devices) if vector != "v(a)")]


def split_vectors():
    return ["v(far)", "i(vvdd)", "v(a)", "i(vbulk)", *(f"i(v{supply_net(group)})" for group in GROUPS)]


def cell_line(netlist, split):
    ports = char.subcircuit_ports(netlist, CELL.name)
    if not split:
        return energy.instance("xdut", CELL.name, ports, "a", "x")
    supplies = [supply_net(group) for group in GROUPS]
    if [name.lower() for name in ports[-len(supplies):]] != supplies:
        raise BenchError(f"{netlist}: ports {' '.join(ports)}, expected the group supplies last")
    name, *nets, cell = energy.instance("xdut", CELL.name, ports[:-len(supplies)], "a", "x").split()
    return " ".join([name, *("cell_vdd" if net == "vdd" else net for net in nets), *supplies, cell])


# The deck of the energy testbench, with its pulse, print step and cycles, and with X and the inner nets
# named as the overlap testbench names them. In the split, the driver keeps vvdd, the cell's VDD port
# (its bulk terminals) has vbulk, and each group has a source of its own.
def deck(title, header, netlist, vdd, scale, vectors, split=False):
    driver = energy.ROOT / energy.DRIVER_NETLIST
    driver_line = energy.instance("xdriver", spine.DRIVER, char.subcircuit_ports(driver, spine.DRIVER), "clock", "a")
    period, edge = spine.PERIOD_NS, spine.EDGE_NS
    stop = energy.CYCLES * period
    step = stop / 50
    pulse = f"pulse(0 {vdd:g} {period / 4:g}n {edge:g}n {edge:g}n {period / 2 - edge:g}n {period:g}n)"
    supplies = []
    if split:
        supplies = ["vbulk cell_vdd 0", *(f"v{supply_net(group)} {supply_net(group)} 0" for group in GROUPS)]
    includes = dict.fromkeys(Path(path).resolve() for path in (header, driver, netlist))
    return "\n".join([
        f"* {title}",
        *(f'.include "{path}"' for path in includes),
        *spine.subcircuit("load", scale),
        f"vvdd vdd 0 {vdd:g}",
        *(f"{source} {vdd:g}" for source in supplies),
        f"vclock clock 0 {pulse}",
        driver_line,
        cell_line(netlist, split),
        "xload x far load",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(vectors)}",
        f"tran {step:g}n {stop:g}n",
        f"wrdata wave.txt {' '.join(vectors)}",
        ".endc",
        ".end",
    ]) + "\n"


# measurement over the third cycle

def measure_wave(wave, devices, found, vdd):
    time, a, far = wave["time"], wave["v(a)"], wave["v(far)"]
    start, rise, fall, end = energy.cycle_times()
    joules, transition = energy.measure_cycle(wave, vdd)
    rise_delay = measure.delay(time, a, far, vdd, True, True, rise, fall)
    fall_delay = measure.delay(time, a, far, vdd, False, False, fall, end)

    # VSS is the ground node of the energy testbench, which prints no vector for it
    grounded = dict(wave, **{"v(vss)": np.zeros_like(time)})
    conducting = {role: conduction.clipped(intervals, start, end)
                  for role, intervals in overlap.intervals(grounded, devices, found).items()}
    judged = overlap.judge(conducting, fall)
    return {
        "energy_fj": joules * 1e15,
        "transition_ps": transition * 1e12,
        "rise_delay_ps": rise_delay * 1e12,
        "fall_delay_ps": fall_delay * 1e12,
        "gap_ps": None if judged["gap"] is None else judged["gap"] * 1e12,
        "rising_window": bool(judged["rising_window"]),
    }


def read_run(folder, vectors, devices, found, vdd):
    wave = measure.read_wrdata(folder / "wave.txt", vectors)
    try:
        result = measure_wave(wave, devices, found, vdd)
    except (BenchError, ConductionError, MeasureError) as error:
        raise BenchError(f"{folder}: {error}") from None

    # Delete the measured waveform, as the energy testbench does. A failed one stays.
    (folder / "wave.txt").unlink()
    return result


def measure_split(wave, vdd):
    start, _, _, end = energy.cycle_times()
    time = wave["time"]

    # i of a source is negative while it gives charge
    charges = {group: -measure.integral(time, wave[f"i(v{supply_net(group)})"], start, end) for group in GROUPS}
    bulk = -measure.integral(time, wave["i(vbulk)"], start, end)
    driver = -measure.integral(time, wave["i(vvdd)"], start, end)
    supplies = ["i(vvdd)", "i(vbulk)", *(f"i(v{supply_net(group)})" for group in GROUPS)]
    whole = {"time": time, "v(far)": wave["v(far)"], "i(vvdd)": sum(wave[name] for name in supplies)}
    joules, transition = energy.measure_cycle(whole, vdd)

    groups = sum(charges.values())
    cell = groups + bulk
    if not abs(groups - cell) <= SPLIT_TOLERANCE * abs(cell):
        raise BenchError(f"the groups took {groups * 1e15:.4g} fC and the cell {cell * 1e15:.4g} fC, "
                         f"more than {SPLIT_TOLERANCE:.1%} apart")
    return {
        "groups_fc": {group: charge * 1e15 for group, charge in charges.items()},
        "bulk_fc": bulk * 1e15,
        "cell_fc": cell * 1e15,
        "driver_fc": driver * 1e15,
        "energy_fj": joules * 1e15,
        "transition_ps": transition * 1e12,
    }


def read_split(folder, vdd):
    wave = measure.read_wrdata(folder / "wave.txt", split_vectors())
    try:
        result = measure_split(wave, vdd)
    except (BenchError, MeasureError) as error:
        raise BenchError(f"{folder}: {error}") from None
    (folder / "wave.txt").unlink()
    return result


def run_point(point, netlist, devices, found, pdk, folder):
    corner = point.condition.corner
    vectors = run_vectors(devices)
    title = f"{CELL.name}, {point.variant} window, at {point.condition.name} on the {point.spine} spine"
    char.run_ngspice(folder, deck(title, point.condition.header, netlist, corner.vdd, point.scale, vectors), pdk)
    return read_run(folder, vectors, devices, found, corner.vdd)


def run_split(condition, netlist, pdk, folder):
    vdd = condition.corner.vdd
    title = f"{CELL.name}, falling window, at {condition.name} on the {SPLIT_SCALE:g}x spine, supplies by group"
    char.run_ngspice(folder, deck(title, condition.header, netlist, vdd, SPLIT_SCALE, split_vectors(), split=True), pdk)
    return read_split(folder, vdd)


# statistics, with the sample sigma

def statistics(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise BenchError(f"statistics need two values or more, not {values.size}")
    return {
        "mean": float(values.mean()),
        "sigma": float(values.std(ddof=1)),
        "least": float(values.min()),
        "greatest": float(values.max()),
        "count": int(values.size),
    }


def summarise(results):
    found = {}
    for figure in FIGURES:
        values = [result[figure] for result in results if result[figure] is not None]
        found[figure] = statistics(values) if len(values) > 1 else {"count": len(values)}
    found["rising_windows"] = sum(result["rising_window"] for result in results)
    return found


# runs

class RunFailed(Exception):
    def __init__(self, folder, error):
        super().__init__(f"the run in {folder} failed: {error}")


# Every job is one ngspice run. The first failure cancels the runs that have not started.
def run_jobs(jobs, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(job): folder for folder, job in jobs}
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in futures if future in done and future.exception() is not None]
        if failed:
            pool.shutdown(cancel_futures=True)
            error = failed[0].exception()
            if isinstance(error, ERRORS):
                raise RunFailed(futures[failed[0]], error)
            raise error
        return [future.result() for future in futures]


def read_schematic(path):
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read the schematic {path}: {error}") from None


def study(config, schematic, reference, runs, workers):
    corners, options = char.signoff_settings(config)
    pdk = char.pdk_folder()
    runs.mkdir(parents=True, exist_ok=True)
    text = read_schematic(schematic)
    netlists = {
        "falling": write_netlist(text, runs / "netlists" / "falling"),
        "both": write_netlist(both_windows(text), runs / "netlists" / "both"),
        "committed": write_netlist(split_supplies(text)[0], runs / "netlists" / "committed"),
        "reference": write_netlist(split_supplies(read_schematic(reference))[0], runs / "netlists" / "reference"),
    }
    found = conditions(corners, options, pdk, runs / "headers")

    # thresholds of each corner and sample, as the overlap testbench takes them
    jobs = [(runs / "thresholds" / condition.name,
             lambda condition=condition: take_thresholds(condition, netlists["falling"], pdk,
                                                         runs / "thresholds" / condition.name))
            for condition in found]
    limits = dict(zip((condition.name for condition in found), run_jobs(jobs, workers)))
    count = len(jobs)

    points = [Point(variant, condition, scale) for variant in VARIANTS for condition in found for scale in SCALES]
    jobs = []
    for point in points:
        devices, limit, _ = limits[point.condition.name]
        folder = runs / point.variant / point.condition.name / f"spine_{point.spine}"
        jobs.append((folder, lambda point=point, devices=devices, limit=limit, folder=folder:
                     run_point(point, netlists[point.variant], devices, limit, pdk, folder)))
    nominal = [condition for condition in found if condition.seed is None]
    splits = [(which, condition) for which in SPLITS for condition in nominal]
    for which, condition in splits:
        folder = runs / "split" / which / condition.name
        jobs.append((folder, lambda which=which, condition=condition, folder=folder:
                     run_split(condition, netlists[which], pdk, folder)))

    # The four points of the overlap testbench, with its ideal ramps, show whether a rising window
    # opens with the largest input transition, which the clock of the energy testbench does not reach.
    ramps = [(variant, condition, point) for variant in VARIANTS for condition in found for point in overlap.points()]
    for variant, condition, point in ramps:
        devices, limit, _ = limits[condition.name]
        folder = runs / "ramps" / variant / condition.name
        setting = crowbar.Setting(condition.header, netlists[variant], folder, condition.corner.vdd,
                                  condition.corner.name, "" if condition.seed is None else str(condition.seed), pdk)
        inputs = tuple(item for item in overlap.INPUTS if variant == "falling" or item.net != SENSE)
        jobs.append((folder / f"{CELL.name}_{point.name}",
                     lambda setting=setting, variant=variant, devices=devices, limit=limit, point=point, inputs=inputs:
                     overlap.measure_point(CELL, setting, netlists[variant], devices, limit, point, inputs)))
    results = run_jobs(jobs, workers)
    count += len(jobs)

    measured = list(zip(points, results))
    split = {(which, condition.corner.name): result
             for (which, condition), result in zip(splits, results[len(points):])}
    ramped = list(zip(ramps, results[len(points) + len(splits):]))
    return nominal, limits, measured, split, ramped, count


# rising windows and the least gap at each point of the overlap testbench
def summarise_ramps(ramped):
    rows = []
    for variant in VARIANTS:
        for point in overlap.points():
            found = [(condition, result) for (name, condition, at), result in ramped if name == variant and at == point]
            for condition, result in found:
                if condition.seed is None:
                    rows.append({"variant": variant, "corner": condition.corner.name, "point": point.name,
                                 "samples": 0, "rising_windows": result["rising_window"],
                                 "rising_overdrive_v": result["rising_overdrive"],
                                 "gap_ps": None if result["gap"] is None else result["gap"] * 1e12})
            sampled = [result for condition, result in found if condition.seed is not None]
            gaps = [result["gap"] * 1e12 for result in sampled if result["gap"] is not None]
            rows.append({"variant": variant, "corner": SAMPLED_CORNER, "point": point.name,
                         "samples": len(sampled), "rising_windows": sum(result["rising_window"] for result in sampled),
                         "rising_overdrive_v": max((result["rising_overdrive"] for result in sampled), default=None),
                         "gap_ps": min(gaps) if gaps else None})
    return rows


def assemble(limits, measured, splits, ramped, count, seconds, workers):
    nominal = [{"variant": point.variant, "corner": point.condition.corner.name, "spine": point.spine, **result}
               for point, result in measured if point.condition.seed is None]
    mismatch = []
    for variant in VARIANTS:
        for scale in SCALES:
            samples = [(point.condition.seed, result) for point, result in measured
                       if point.variant == variant and point.scale == scale and point.condition.seed is not None]
            mismatch.append({
                "variant": variant,
                "corner": SAMPLED_CORNER,
                "spine": f"{scale:g}x",
                "samples": len(samples),
                **summarise([result for _, result in samples]),
                "by_seed": [{"seed": seed, **result} for seed, result in samples],
            })
    energies = {row["corner"]: row["energy_fj"] for row in nominal
                if row["variant"] == "falling" and row["spine"] == f"{SPLIT_SCALE:g}x"}
    split = [{"netlist": which, "corner": corner, **result,
              "unsplit_energy_fj": energies[corner] if which == "committed" else None,
              "architecture_fj": ARCHITECTURE_FJ.get(corner)} for (which, corner), result in splits.items()]
    thresholds_v = {name: dict(found) for name, (_, found, _) in limits.items()}
    return {
        "cell": CELL.name,
        "nominal": nominal,
        "mismatch": mismatch,
        "split": split,
        "ramps": summarise_ramps(ramped),
        "thresholds_v": thresholds_v,
        "ngspice_runs": count,
        "seconds": seconds,
        "workers": workers,
    }


# table

def number(value, digits=1):
    return "none" if value is None else f"{value:.{digits}f}"


def print_tables(figures):
    print()
    print("nominal runs, third cycle")
    head = f"{'variant':8} {'corner':16} {'spine':5}" + "".join(f" {label:>13}" for label in FIGURES.values())
    print(head + f" {'rising window':>13}")
    for row in figures["nominal"]:
        values = "".join(f" {number(row[figure]):>13}" for figure in FIGURES)
        window = "opens" if row["rising_window"] else "shut"
        print(f"{row['variant']:8} {row['corner']:16} {row['spine']:5}{values} {window:>13}")

    print()
    print(f"{len(SEEDS)} mismatch samples at {SAMPLED_CORNER}, seeds {SEEDS[0]} to {SEEDS[-1]}")
    print(f"{'variant':8} {'spine':5} {'figure':16} {'mean':>9} {'sigma':>9} {'least':>9} {'greatest':>9}")
    for row in figures["mismatch"]:
        lead = f"{row['variant']:8} {row['spine']:5}"
        for figure, label in FIGURES.items():
            found = row[figure]
            if found["count"] < 2:
                print(f"{lead} {label:16} {found['count']} of {row['samples']} samples have a value")
                continue
            if found["count"] < row["samples"]:
                label = f"{label} ({found['count']})"
            values = "".join(f" {found[key]:9.2f}" for key in ("mean", "sigma", "least", "greatest"))
            print(f"{lead} {label:16}{values}")
        print(f"{lead} {'rising window':16} opens in {row['rising_windows']} of {row['samples']}")

    print()
    print(f"charge from VDD a cycle by group in fC, falling window, {SPLIT_SCALE:g}x spine, nominal")
    labels = [label for label, _ in GROUPS.values()]
    print(f"{'netlist':10} {'corner':16}" + "".join(f" {label:>13}" for label in labels)
          + f" {'groups':>8} {'bulk':>8} {'cell':>8} {'driver':>8}")
    for row in figures["split"]:
        values = "".join(f" {row['groups_fc'][group]:13.2f}" for group in GROUPS)
        print(f"{row['netlist']:10} {row['corner']:16}{values} {sum(row['groups_fc'].values()):8.2f} "
              f"{row['bulk_fc']:8.3f} {row['cell_fc']:8.2f} {row['driver_fc']:8.2f}")
    print()
    print("points of the overlap testbench; with samples, the least gap, the count of rising windows")
    print("and the greatest overdrive of the bridge in the rising half")
    print(f"{'variant':8} {'corner':16} {'point':11} {'samples':>7} {'gap ps':>8} {'rising windows':>14} {'overdrive V':>11}")
    for row in figures["ramps"]:
        print(f"{row['variant']:8} {row['corner']:16} {row['point']:11} {row['samples']:7} "
              f"{number(row['gap_ps']):>8} {row['rising_windows']:14} {number(row['rising_overdrive_v'], 3):>11}")

    print()
    print(f"{'netlist':10} {'corner':16} {'split run fJ':>13} {'unsplit fJ':>13} {'architecture fJ':>16}")
    for row in figures["split"]:
        print(f"{row['netlist']:10} {row['corner']:16} {row['energy_fj']:13.1f} {number(row['unsplit_energy_fj']):>13} "
              f"{number(row['architecture_fj']):>16}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.bridge_window")
    parser.add_argument("--config", default="signoff/wisket.toml")
    parser.add_argument("--netlist", default=CELL.schematic)
    parser.add_argument("--reference", default=REFERENCE)
    parser.add_argument("--runs", default="build/study/bridge_window")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    started = monotonic()
    try:
        if args.jobs < 1:
            raise BenchError("--jobs must be 1 or more")
        runs = crowbar.resolve(args.runs)
        config, netlist = crowbar.resolve(args.config), crowbar.resolve(args.netlist)
        nominal, limits, measured, splits, ramped, count = study(config, netlist, crowbar.resolve(args.reference),
                                                                 runs, args.jobs)
        seconds = monotonic() - started
        figures = assemble(limits, measured, splits, ramped, count, seconds, args.jobs)
    except (RunFailed, *ERRORS) as error:
        print(f"benches.bridge_window: {error}", file=sys.stderr)
        return 1

    for condition in nominal:
        print(limits[condition.name][2], end="")
    print_tables(figures)
    results = runs / "results.json"
    results.write_text(json.dumps(figures, indent=1) + "\n")
    print()
    print(f"benches.bridge_window: {count} ngspice runs in {seconds:.1f} s on {args.jobs} workers")
    print(f"wrote {results}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
