import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path
from time import monotonic

import numpy as np

from wisket import char, conduction, measure, probe, spine
from wisket.char import CharError
from wisket.conduction import ConductionError
from wisket.measure import MeasureError
from wisket.probe import ProbeError

ROOT = Path(__file__).resolve().parent.parent
KIT_LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"

# the constant-current threshold: 100 nA times W/L with 0.1 V across the channel
THRESHOLD_AMPS = 100e-9
THRESHOLD_VOLTS = 0.1
SWEEP_STEP_VOLTS = 0.001

# ngspice names the scale of a DC sweep of the source vsweep this way
SWEEP = "v-sweep"

# edge timing in ns
FAST_EDGE_NS = 0.05
START_NS = 0.1
HOLD_NS = 3.0
SETTLED_SHARE = 0.01


class BenchError(Exception):
    pass


ERRORS = (BenchError, CharError, ConductionError, MeasureError, ProbeError)


@dataclass(frozen=True)
class Stage:
    name: str
    pmos: tuple
    nmos: tuple
    dead: str = "dead"


@dataclass(frozen=True)
class Cell:
    name: str
    prefix: str
    schematic: str
    stages: tuple
    drive: int


@dataclass(frozen=True)
class Point:
    name: str
    ramp_ns: float
    spine: bool
    load_pf: float = 0.0


@dataclass(frozen=True)
class Setting:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    corner: str
    seed: str
    pdk: Path

    @property
    def nominal(self):
        return not self.seed


OUTPUT = Stage("out", ("X", "VDD"), ("X", "VSS"))
NODE_A = Stage("a", ("node_a", "VDD"), ("node_a", "VSS"), "dead_a")
NODE_B = Stage("b", ("node_b", "VDD"), ("node_b", "VSS"), "dead_b")
EDGES = ("rise", "fall")

CELLS = {
    "SCEBUF_X16": Cell("SCEBUF_X16", "scebuf_x16", "build/cdl/SCEBUF_X16.cdl", (OUTPUT,), 16),
    "CRBUF_X16": Cell("CRBUF_X16", "crbuf_x16", "build/cdl/CRBUF_X16.cdl", (OUTPUT, NODE_A, NODE_B), 16),
    "CKBUF_X16": Cell("CKBUF_X16", "ckbuf_x16", "build/cdl/CKBUF_X16.cdl", (OUTPUT,), 16),
    "CKBUF_X8": Cell("CKBUF_X8", "ckbuf_x8", "build/cdl/CKBUF_X8.cdl", (OUTPUT,), 8),
    "sg13g2_buf_16": Cell("sg13g2_buf_16", "sg13g2_buf_16", f"$PDK_ROOT/{KIT_LIBRARY}", (OUTPUT,), 16),
}
KIT = CELLS["sg13g2_buf_16"]
KIT_NETLIST = "build/extracted/sg13g2_buf_16.spice"
LIBRARY = ROOT / "hdl" / "library.toml"


# the first load of the cell's tables, which starts at its min_capacitance where hdl/library.toml gives one
def least_load(cell):
    least = char.read_toml(LIBRARY).get(cell.name, {}).get("min_capacitance", char.LEAST_LOAD_PF)
    return char.drive_loads(cell.drive, least)[0]


# the spine and the least load of the cell's tables, each at a 50 ps edge and at the largest table transition
def points(cell):
    slow_ns = round(char.SLEWS_NS[-1] / char.RAMP_SHARE, 4)
    least_pf = least_load(cell)
    return (
        Point("spine_fast", FAST_EDGE_NS, True),
        Point("spine_slow", slow_ns, True),
        Point("least_fast", FAST_EDGE_NS, False, least_pf),
        Point("least_slow", slow_ns, False, least_pf),
    )


def environment():
    values = {}
    for key in ("HEADER", "NETLIST", "DIR", "VDD", "CORNER"):
        value = os.environ.get(f"SIGNOFF_{key}")
        if not value:
            raise BenchError(f"SIGNOFF_{key} is not set")
        values[key] = value
    try:
        vdd = float(values["VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {values['VDD']!r}, not a number") from None
    for key in ("HEADER", "NETLIST"):
        if not Path(values[key]).is_file():
            raise BenchError(f"SIGNOFF_{key} names no file: {values[key]}")
    return Setting(
        Path(values["HEADER"]).resolve(), Path(values["NETLIST"]).resolve(), Path(values["DIR"]).resolve(),
        vdd, values["CORNER"], os.environ.get("SIGNOFF_SEED", "").strip(), char.pdk_folder(),
    )


def resolve(path):
    path = Path(os.path.expandvars(path))
    return path if path.is_absolute() else ROOT / path


# Devices are found by kind and channel nets, and their gates read from the extracted fingers.
def find_stages(cell, netlist):
    schematic = resolve(cell.schematic)
    found = []
    for stage in cell.stages:
        devices = {}
        for kind, channel in (("pmos", stage.pmos), ("nmos", stage.nmos)):
            drawn = probe.find(schematic, cell.name, kind, channel)
            devices[kind] = probe.find(netlist, cell.name, kind, channel, width=drawn.width)
        found.append((stage, devices["pmos"], devices["nmos"]))
    return found


def node(net, ports):
    return net.lower() if net.lower() in ports else f"xdut.{net}".lower()


def header_lines(title, setting, netlists):
    return [
        f"* {title}",
        f'.include "{setting.header}"',
        *(f'.include "{netlist}"' for netlist in netlists),
        f"vvdd vdd 0 {setting.vdd:g}",
        "vvss vss 0 0",
    ]


def threshold_deck(cell, setting, devices):
    vdd = setting.vdd
    lines = [
        *header_lines(f"{cell.name} at {setting.corner}, constant-current thresholds", setting, []),
        "vsweep g 0 0",
        "egp gp 0 vdd g 1",
        f"vdn dn 0 {THRESHOLD_VOLTS:g}",
        f"vdp dp 0 {vdd - THRESHOLD_VOLTS:g}",
    ]

    # Every finger of a device is repeated, so that in a mismatch sample the threshold is that of the whole device.
    vectors = []
    for index, device in enumerate(devices):
        drain, gate, rail = ("dn", "g", "0") if device.kind == "nmos" else ("dp", "gp", "vdd")
        for finger in device.fingers:
            name = f"x{index}_{finger.name}".lower()
            lines.append(f"{name} {drain} {gate} {rail} {rail} sg13_lv_{device.kind} "
                         f"w={finger.width / finger.multiplier:.6g}u l={finger.length:.6g}u "
                         f"ng={finger.fingers} m={finger.multiplier:g}")
            vectors.append(probe.channel_current("", name, device.kind))
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(vectors)}",
        f"dc vsweep 0 {vdd:g} {SWEEP_STEP_VOLTS:g}",
        f"wrdata sweep.txt {' '.join(vectors)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", vectors


def thresholds(cell, setting, devices):
    folder = setting.folder / f"{cell.name}_thresholds"
    deck, vectors = threshold_deck(cell, setting, devices)
    char.run_ngspice(folder, deck, setting.pdk)
    wave = measure.read_wrdata(folder / "sweep.txt", vectors, scale=SWEEP)
    sweep, currents = wave[SWEEP], np.array([wave[vector] for vector in vectors])

    found = []
    start = 0
    for device in devices:
        count = len(device.fingers)
        total = np.abs(currents[start:start + count]).sum(axis=0)
        start += count
        target = THRESHOLD_AMPS * sum(finger.width / finger.length for finger in device.fingers)
        try:
            found.append(measure.crossing(sweep, total, target, True, sweep[0], sweep[-1]))
        except MeasureError as error:
            raise BenchError(f"{device}: no threshold in {folder}: {error}") from None
    (folder / "sweep.txt").unlink()
    return found


def edges(point):
    ramp = point.ramp_ns
    rise = START_NS
    fall = round(rise + ramp + HOLD_NS, 4)
    return ramp, rise, fall, round(fall + ramp + HOLD_NS, 4)


# one cycle of the ideal input ramp into the cell and its load, saving and writing the given vectors
def cycle_deck(cell, setting, netlist, ports, point, vectors):
    vdd = setting.vdd
    ramp, rise, fall, stop = edges(point)
    corners = [(0, 0), (rise, 0), (rise + ramp, vdd), (fall, vdd), (fall + ramp, 0)]
    pwl = " ".join(f"{at:.4f}n {volts:g}" for at, volts in corners)
    load = ["xspine x far spine", *spine.subcircuit()] if point.spine else [f"cload x 0 {point.load_pf:g}p"]
    return "\n".join([
        *header_lines(f"{cell.name} at {setting.corner}, {point.name}", setting, [netlist]),
        f"va a 0 pwl({pwl})",
        f"xdut {' '.join(ports)} {cell.name}",
        *load,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(vectors)}",
        f"tran {ramp / 10:.6g}n {stop:.4f}n",
        f"wrdata wave.txt {' '.join(vectors)}",
        ".endc",
        ".end",
    ]) + "\n"


def transient_deck(cell, setting, netlist, ports, stages, point):
    voltages = sorted({f"v({node(net, ports)})" for _, pmos, nmos in stages
                       for device in (pmos, nmos) for net in (device.gate, *device.channel)}
                      | {"v(a)", "v(x)"})
    currents = [probe.channel_current("xdut", finger.name, device.kind)
                for _, pmos, nmos in stages for device in (pmos, nmos) for finger in device.fingers]
    vectors = [*voltages, *currents]
    return cycle_deck(cell, setting, netlist, ports, point, vectors), vectors


def check_settled(wave, setting, point):
    ramp, rise, fall, stop = (value * 1e-9 for value in edges(point))
    for at, expected in ((rise, 0.0), (fall, setting.vdd), (stop, 0.0)):
        found = measure.value_at(wave["time"], wave["v(x)"], at)
        if abs(found - expected) > SETTLED_SHARE * setting.vdd:
            raise BenchError(f"X is {found:.4g} V at {at * 1e9:.4g} ns, not settled at {expected:g} V")


def measure_point(cell, setting, netlist, ports, stages, limits, point):
    folder = setting.folder / f"{cell.name}_{point.name}"
    deck, vectors = transient_deck(cell, setting, netlist, ports, stages, point)
    char.run_ngspice(folder, deck, setting.pdk)
    wave = measure.read_wrdata(folder / "wave.txt", vectors)
    try:
        check_settled(wave, setting, point)
    except (BenchError, MeasureError) as error:
        raise BenchError(f"{cell.name} at {point.name}, in {folder}: {error}") from None

    # the rising input edge turns the NMOS off and the PMOS on, and the falling edge the reverse
    _, _, fall, stop = (value * 1e-9 for value in edges(point))
    halves = {"rise": (0.0, fall), "fall": (fall, stop)}

    found = {}
    time = wave["time"]
    for stage, pmos, nmos in stages:
        conducting, current = {}, {}
        for device in (pmos, nmos):
            first, second = (wave[f"v({node(net, ports)})"] for net in device.channel)
            gate = wave[f"v({node(device.gate, ports)})"]
            threshold = limits[(stage.name, device.kind)]
            conducting[device.kind] = conduction.conduction(time, device.kind, gate, first, second, threshold)
            current[device.kind] = sum(np.abs(wave[probe.channel_current("xdut", finger.name, device.kind)])
                                       for finger in device.fingers)
            if not conducting[device.kind]:
                raise BenchError(f"{device} never conducts at {point.name}, in {folder}")
        found[stage.name] = {
            "charge": conduction.crowbar_charge(time, current["pmos"], current["nmos"],
                                                conducting["pmos"], conducting["nmos"]),
            "dead": conduction.dead_time(conducting["pmos"], conducting["nmos"]),
            **{edge: conduction.dead_time(conduction.clipped(conducting["pmos"], start, end),
                                          conduction.clipped(conducting["nmos"], start, end))
               for edge, (start, end) in halves.items()},
        }

    # Delete the measured waveform, because those of the 62 runs of one row with samples take 235 MB. A failed one stays.
    (folder / "wave.txt").unlink()
    return found


# per point figures, then the largest charge and the least dead time of each stage over the points
def summarise(cell, results):
    figures = {}
    for stage in cell.stages:
        for point, result in results:
            figures[f"{cell.prefix}_{stage.name}_{point}_fc"] = result[stage.name]["charge"] * 1e15
            figures[f"{cell.prefix}_{stage.dead}_{point}_ps"] = result[stage.name]["dead"] * 1e12
        figures[f"{cell.prefix}_{stage.name}_fc"] = max(result[stage.name]["charge"] for _, result in results) * 1e15
        figures[f"{cell.prefix}_{stage.dead}_ps"] = min(result[stage.name]["dead"] for _, result in results) * 1e12
        for edge in EDGES:
            figures[f"{cell.prefix}_{stage.dead}_{edge}_ps"] = min(
                result[stage.name][edge] for _, result in results) * 1e12
    return figures


def measure_cell(cell, setting, netlist):
    ports = tuple(port.lower() for port in probe.read(netlist, cell.name).ports)
    if sorted(ports) != sorted(("x", "a", "vdd", "vss")):
        raise BenchError(f"{cell.name}: ports {' '.join(ports)} in {netlist}, expected X A VDD VSS")
    stages = find_stages(cell, netlist)
    devices = [device for _, pmos, nmos in stages for device in (pmos, nmos)]
    for device in devices:
        print(f"{device}: {device.finger_count} fingers of {device.width:.4g} um in all, gate net {device.gate}")

    limits = {}
    owners = [stage for stage, _, _ in stages for _ in range(2)]
    for stage, device, threshold in zip(owners, devices, thresholds(cell, setting, devices)):
        limits[(stage.name, device.kind)] = threshold
        print(f"{device}: threshold {threshold:.4f} V at {setting.corner}")

    results = [(point.name, measure_point(cell, setting, netlist, ports, stages, limits, point)) for point in points(cell)]
    return summarise(cell, results)


# signoff reads every line of the form name = value as a figure
def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.crowbar")
    parser.add_argument("--cell", action="append", choices=sorted(CELLS), help="default: SCEBUF_X16")
    args = parser.parse_args(argv)
    names = args.cell or ["SCEBUF_X16"]

    started = monotonic()
    try:
        setting = environment()
        setting.folder.mkdir(parents=True, exist_ok=True)
        figures = {}
        for name in names:
            figures.update(measure_cell(CELLS[name], setting, setting.netlist))
        if setting.nominal and KIT.name not in names:
            figures.update(measure_cell(KIT, setting, resolve(KIT_NETLIST)))
    except ERRORS as error:
        print(f"benches.crowbar: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    print(f"benches.crowbar: {', '.join(names)} at {setting.corner} took {monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
