import argparse
import sys
import tempfile
from dataclasses import dataclass, replace
from pathlib import Path
from time import monotonic

from benches import crowbar
from benches.crowbar import BenchError, Point, Setting
from wisket import char, conduction, measure, probe
from wisket.conduction import ConductionError
from wisket.measure import MeasureError

CELL = crowbar.CELLS["CRBUF_X16"]
PORTS = ("x", "a", "vdd", "vss")

# devices of the rows, by kind and channel nets
DEVICES = {
    "bridge": ("pmos", ("X", "node_a")),
    "pp": ("pmos", ("node_a", "VDD")),
    "pn": ("nmos", ("node_a", "VSS")),
    "n": ("nmos", ("X", "VSS")),
}


@dataclass(frozen=True)
class Input:
    net: str
    rising: bool
    device: str | None
    starts: bool


# Each enable input stands for one device event of the falling edge of X: the PN side rises as PN
# turns off and opens the bridge, the PP and N sides fall before PP and N turn on and close it.
INPUTS = (
    Input("shape_pn", True, "pn", False),
    Input("tap_pp", False, "pp", True),
    Input("tap_np", False, "n", True),
    Input("sense", False, None, True),
)

# least load search on the schematic, in pF
SHARE_FLOOR = 0.8
SEARCH_LOW_PF = 0.001
SEARCH_HIGH_PF = 0.4
SEARCH_STEPS = 10


def points(cell=CELL):
    return crowbar.points(cell)


def find_devices(netlist, cell=CELL):
    schematic = crowbar.resolve(cell.schematic)
    found = {}
    for role, (kind, channel) in DEVICES.items():
        drawn = probe.find(schematic, cell.name, kind, channel)
        found[role] = probe.find(netlist, cell.name, kind, channel, width=drawn.width)
    return found


def node(net):
    return crowbar.node(net, PORTS)


def transient_deck(cell, setting, netlist, devices, inputs, point):
    nets = {net for device in devices.values() for net in (device.gate, *device.channel)}
    vectors = sorted({f"v({node(net)})" for net in nets | set(inputs)} | {"v(a)", "v(x)"})
    return crowbar.cycle_deck(cell, setting, netlist, PORTS, point, vectors), vectors


def intervals(wave, devices, thresholds):
    found = {}
    for role, device in devices.items():
        first, second = (wave[f"v({node(net)})"] for net in device.channel)
        gate = wave[f"v({node(device.gate)})"]
        found[role] = conduction.conduction(wave["time"], device.kind, gate, first, second, thresholds[role])
    return found


def starts_in(found, start, end):
    return [low for low, _ in found if start <= low <= end]


def ends_in(found, start, end):
    return [high for _, high in found if start <= high <= end]


# The rows' figures of one run. The gap is the least time between the bridge and PP or PN over every
# pair of intervals, negative by the overlap where they overlap, and absent when the bridge never conducts.
def judge(conducting, fall):
    bridge = conducting["bridge"]
    for role in ("pp", "pn", "n"):
        if not conducting[role]:
            raise BenchError(f"{role.upper()} never conducts")
    result = {
        "overlap": conduction.overlap_time(bridge, conducting["pp"]) + conduction.overlap_time(bridge, conducting["pn"]),
        "n_overlap": conduction.overlap_time(bridge, conducting["n"]),
        "rising_window": int(any(low < fall for low, _ in bridge)),
        "on": sum(high - max(low, fall) for low, high in bridge if high > fall),
        "gap": None,
        "n_gap": None,
    }
    if bridge:
        result["gap"] = min(conduction.dead_time(bridge, conducting["pp"]), conduction.dead_time(bridge, conducting["pn"]))
        result["n_gap"] = conduction.dead_time(bridge, conducting["n"])
    return result


# the largest overdrive of the bridge in the rising half of the cycle, negative while it stays off
def rising_overdrive(wave, device, threshold, fall):
    inside = wave["time"] < fall
    first, second = (wave[f"v({node(net)})"][inside] for net in device.channel)
    gate = wave[f"v({node(device.gate)})"][inside]
    return float(conduction.overdrive(device.kind, gate, first, second, threshold).max())


# lead, on delay and off delay of each enable input on the falling edge of X, where the bridge opens
def enable_timing(wave, conducting, vdd, fall, stop, inputs=INPUTS):
    time = wave["time"]
    opened = starts_in(conducting["bridge"], fall, stop)
    closed = ends_in(conducting["bridge"], fall, stop)
    found = {}
    for item in inputs:
        at = measure.crossing(time, wave[f"v({node(item.net)})"], 0.5 * vdd, item.rising, fall, stop)
        if item.device is not None:
            events = (starts_in if item.starts else ends_in)(conducting[item.device], fall, stop)
            if events:
                found[f"{item.net}_lead"] = events[0] - at
        if item.rising and opened:
            found[f"{item.net}_on"] = opened[0] - at
        if not item.rising and closed:
            found[f"{item.net}_off"] = closed[-1] - at
    return found


# the lowest X after charge sharing, from the falling input edge until N starts to conduct
def shared_level(wave, conducting, vdd, fall, stop):
    time = wave["time"]
    started = starts_in(conducting["n"], fall, stop)
    if not started:
        raise BenchError("N does not start to conduct on the falling edge")
    inside = (time >= fall) & (time <= started[0])
    return float(wave["v(x)"][inside].min()) / vdd


def measure_point(cell, setting, netlist, devices, thresholds, point, inputs=INPUTS):
    folder = setting.folder / f"{cell.name}_{point.name}"
    deck, vectors = transient_deck(cell, setting, netlist, devices, [item.net for item in inputs], point)
    char.run_ngspice(folder, deck, setting.pdk)
    wave = measure.read_wrdata(folder / "wave.txt", vectors)
    _, _, fall, stop = (value * 1e-9 for value in crowbar.edges(point))
    try:
        crowbar.check_settled(wave, setting, point)
        conducting = intervals(wave, devices, thresholds)
        result = judge(conducting, fall)
        result["share"] = shared_level(wave, conducting, setting.vdd, fall, stop)
        result["rising_overdrive"] = rising_overdrive(wave, devices["bridge"], thresholds["bridge"], fall)
        result["timing"] = enable_timing(wave, conducting, setting.vdd, fall, stop, inputs)
    except (BenchError, ConductionError, MeasureError) as error:
        raise BenchError(f"{cell.name} at {point.name}, in {folder}: {error}") from None

    # Delete the measured waveform, as the crowbar testbench does. A failed one stays.
    (folder / "wave.txt").unlink()
    return result


def prepare(cell, setting, netlist, log=print):
    ports = tuple(port.lower() for port in probe.read(netlist, cell.name).ports)
    if sorted(ports) != sorted(PORTS):
        raise BenchError(f"{cell.name}: ports {' '.join(ports)} in {netlist}, expected X A VDD VSS")
    devices = find_devices(netlist, cell)
    for role, device in devices.items():
        log(f"{device}: {role}, {device.finger_count} fingers of {device.width:.4g} um in all, gate net {device.gate}")
    found = crowbar.thresholds(cell, setting, list(devices.values()))
    thresholds = dict(zip(devices, found))
    for role, threshold in thresholds.items():
        log(f"{devices[role]}: threshold {threshold:.4f} V at {setting.corner}")
    return devices, thresholds


# per point figures, then the worst over the points
def summarise(results):
    figures = {}
    for name, result in results:
        figures[f"{name}_bridge_overlap_ps"] = result["overlap"] * 1e12
        figures[f"{name}_bridge_n_overlap_ps"] = result["n_overlap"] * 1e12
        if result["gap"] is not None:
            figures[f"{name}_bridge_gap_ps"] = result["gap"] * 1e12
            figures[f"{name}_bridge_n_gap_ps"] = result["n_gap"] * 1e12
        figures[f"{name}_rising_window"] = result["rising_window"]
        figures[f"{name}_rising_overdrive_v"] = result["rising_overdrive"]
        figures[f"{name}_bridge_on_ps"] = result["on"] * 1e12
        figures[f"{name}_x_shared_share"] = result["share"]
        for key, value in result["timing"].items():
            figures[f"{name}_{key}_ps"] = value * 1e12

    figures["bridge_overlap_ps"] = max(result["overlap"] for _, result in results) * 1e12
    figures["bridge_n_overlap_ps"] = max(result["n_overlap"] for _, result in results) * 1e12
    gaps = [(result["gap"], name) for name, result in results if result["gap"] is not None]
    worst = {}
    if gaps:
        gap, worst["gap"] = min(gaps)
        figures["bridge_gap_ps"] = gap * 1e12
    worst["overlap"] = max(results, key=lambda item: item[1]["overlap"])[0]
    worst["n_overlap"] = max(results, key=lambda item: item[1]["n_overlap"])[0]
    return figures, worst


def measure_cell(setting, netlist, cell=CELL):
    devices, thresholds = prepare(cell, setting, netlist)
    results = [(point.name, measure_point(cell, setting, netlist, devices, thresholds, point)) for point in points(cell)]
    figures, worst = summarise(results)
    if "gap" in worst:
        print(f"worst bridge gap {figures['bridge_gap_ps']:.2f} ps at {worst['gap']}, {setting.corner}")
    else:
        print(f"the bridge never conducts at {setting.corner}, so the bridge gap has no figure")
    for key, what in (("overlap", "PP or PN"), ("n_overlap", "N")):
        value = figures[f"bridge_{key}_ps"]
        where = f"at {worst[key]}" if value > 0 else "at every point"
        print(f"worst bridge overlap with {what} {value:.2f} ps {where}")
    return figures


# Before the cell has a Liberty, its least load is the lightest at which X stays above 80 % of VDD after
# charge sharing, with both ramps. The search halves the interval on a log scale a fixed number of times.
def least_load(setting, netlist, cell=CELL, low=SEARCH_LOW_PF, high=SEARCH_HIGH_PF, steps=SEARCH_STEPS):
    devices, thresholds = prepare(cell, setting, netlist)
    ramps = {point.ramp_ns for point in points(cell)}

    def holds(load):
        shares = []
        for ramp in sorted(ramps):
            point = Point(f"load_{load * 1e3:.3f}f_ramp_{ramp:g}n", ramp, False, load)
            shares.append(measure_point(cell, setting, netlist, devices, thresholds, point)["share"])
        print(f"least load search: {load * 1e3:.3f} fF, X falls to {min(shares):.3f} of VDD")
        return min(shares) > SHARE_FLOOR

    if not holds(high):
        raise BenchError(f"X falls below {SHARE_FLOOR:g} of VDD even at {high * 1e3:g} fF")
    if holds(low):
        return low
    for _ in range(steps):
        middle = (low * high) ** 0.5
        if holds(middle):
            high = middle
        else:
            low = middle
    return high


def nominal_setting(corner, options, pdk, folder):
    header = folder / f"{corner.name}.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text("\n".join([
        f"* {corner.name}",
        f'.lib "{pdk / char.MODELS}" mos_{corner.process}',
        *([f".option {options}"] if options else []),
        f".temp {corner.temp:g}",
    ]) + "\n")
    return Setting(header, None, folder / corner.name, corner.vdd, corner.name, "", pdk)


# The kit's devices are subcircuits in ngspice, so a CDL device line becomes an instance, as signoff writes it.
def simulation_netlist(schematic, folder):
    try:
        lines = Path(schematic).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read the schematic {schematic}: {error}") from None
    path = Path(folder) / "cells.spice"
    path.write_text("".join(f"X{line}\n" if line[:1] in "mM" else f"{line}\n" for line in lines))
    return path


def search(config, schematic):
    corners, options = char.signoff_settings(config)
    pdk = char.pdk_folder()
    found = {}
    with tempfile.TemporaryDirectory(prefix="overlap_least_") as folder:
        netlist = simulation_netlist(schematic, folder)
        for corner in corners.values():
            setting = nominal_setting(corner, options, pdk, Path(folder))
            found[corner.name] = least_load(replace(setting, netlist=netlist), netlist)
    for name, load in found.items():
        print(f"least load at {name}: {load * 1e3:.3f} fF")
    print(f"least load of {CELL.name} = {max(found.values()) * 1e3:.3f} fF")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.overlap")
    parser.add_argument("--least-load", action="store_true",
                        help="find the least load on the schematic at every corner of --config, in place of the bench")
    parser.add_argument("--config", default="signoff/wisket.toml")
    parser.add_argument("--netlist", default=CELL.schematic)
    args = parser.parse_args(argv)

    started = monotonic()
    try:
        if args.least_load:
            return search(crowbar.resolve(args.config), crowbar.resolve(args.netlist))
        setting = crowbar.environment()
        setting.folder.mkdir(parents=True, exist_ok=True)
        figures = measure_cell(setting, setting.netlist)
    except crowbar.ERRORS as error:
        print(f"benches.overlap: {error}", file=sys.stderr)
        return 1
    crowbar.print_figures(figures)
    print(f"benches.overlap: {CELL.name} at {setting.corner} took {monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
