import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from wisket import char, measure, spine
from wisket.char import CharError
from wisket.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
DRIVER_NETLIST = f"build/extracted/{spine.DRIVER}.spice"
BENCH_NETLIST = "$SIGNOFF_NETLIST"
WAVE = ["v(far)", "i(vvdd)"]

# The third cycle is measured, and the run ends with it.
CYCLES = 3
SETTLED_SHARE = 0.01


@dataclass(frozen=True)
class Cell:
    name: str
    prefix: str
    netlist: str | None


@dataclass(frozen=True)
class Setting:
    corner: str
    vdd: float
    header: Path
    folder: Path
    pdk: Path


# A cell whose netlist is None is not drawn yet and prints nothing.
CELLS = (
    Cell("CKBUF_X16", "ckbuf_x16", None),
    Cell("SCEBUF_X16", "scebuf_x16", BENCH_NETLIST),
    Cell("CRBUF_X16", "crbuf_x16", None),
    Cell("sg13g2_buf_16", "sg13g2_buf_16", "build/extracted/sg13g2_buf_16.spice"),
)


def required(environ, name):
    value = environ.get(name)
    if not value:
        raise CharError(f"{name} is not set")
    return value


def read_setting(environ):
    corner = required(environ, "SIGNOFF_CORNER")
    text = required(environ, "SIGNOFF_VDD")
    try:
        vdd = float(text)
    except ValueError:
        raise CharError(f"SIGNOFF_VDD is {text!r}, not a number") from None
    if not vdd > 0:
        raise CharError(f"SIGNOFF_VDD is {text}, not above 0 V")
    header = Path(required(environ, "SIGNOFF_HEADER"))
    if not header.is_file():
        raise CharError(f"the header {header} is missing")
    folder = Path(required(environ, "SIGNOFF_DIR"))
    if not folder.is_dir():
        raise CharError(f"the run folder {folder} is missing")
    return Setting(corner, vdd, header, folder, char.pdk_folder())


def cells_under_test(replacement=None):
    cells = list(CELLS)
    if replacement:
        cells = [Cell(replacement, replacement.lower(), BENCH_NETLIST) if cell.netlist == BENCH_NETLIST else cell
                 for cell in cells]

    # a cell named twice runs once
    named = {}
    for cell in cells:
        named.setdefault(cell.name, cell)
    return list(named.values())


def netlist_path(cell, environ):
    if cell.netlist == BENCH_NETLIST:
        return Path(required(environ, BENCH_NETLIST.removeprefix("$")))
    return ROOT / cell.netlist


def instance(name, cell, ports, input, output):
    fixed = {"A": input, "VDD": "vdd", "VSS": "0"}
    outputs = [port for port in ports if port.upper() not in fixed]
    if sorted(port.upper() for port in ports if port.upper() in fixed) != sorted(fixed) or len(outputs) != 1:
        raise CharError(f"{cell}: ports {' '.join(ports)}, expected A, VDD, VSS and one output")
    return f"{name} {' '.join(fixed.get(port.upper(), output) for port in ports)} {cell}"


def cycle_times():
    period = spine.PERIOD_NS * 1e-9
    start = (CYCLES - 1) * period
    return start, start + period / 4, start + 3 * period / 4, start + period


def deck(cell, netlist, setting, load):
    driver = ROOT / DRIVER_NETLIST
    driver_line = instance("xdriver", spine.DRIVER, char.subcircuit_ports(driver, spine.DRIVER), "clock", "a")
    cell_line = instance("xcell", cell.name, char.subcircuit_ports(netlist, cell.name), "a", "near")
    period, edge, vdd = spine.PERIOD_NS, spine.EDGE_NS, setting.vdd
    stop = CYCLES * period

    # A print step of a fiftieth of the run leaves ngspice its default maximum step.
    step = stop / 50

    # clock edges start a quarter and three quarters into each cycle
    pulse = f"pulse(0 {vdd:g} {period / 4:g}n {edge:g}n {edge:g}n {period / 2 - edge:g}n {period:g}n)"
    includes = dict.fromkeys(path.resolve() for path in (setting.header, driver, netlist))
    return "\n".join([
        f"* energy of {cell.name} at {setting.corner}",
        *(f'.include "{path}"' for path in includes),
        *load,
        f"vvdd vdd 0 {vdd:g}",
        f"vclock clock 0 {pulse}",
        driver_line,
        cell_line,
        "xload near far load",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(WAVE)}",
        f"tran {step:g}n {stop:g}n",
        f"wrdata wave.txt {' '.join(WAVE)}",
        ".endc",
        ".end",
    ]) + "\n"


def measure_cycle(wave, vdd):
    time, far, supply = wave["time"], wave["v(far)"], wave["i(vvdd)"]
    start, rise, fall, end = cycle_times()

    # settled far end before each edge and at the end
    for at, rail in ((rise, 0.0), (fall, vdd), (end, 0.0)):
        found = measure.value_at(time, far, at)
        if abs(found - rail) > SETTLED_SHARE * vdd:
            raise MeasureError(f"the far end is {found:.4g} V at {at:.4g} s, not settled at {rail:g} V")

    # i(vvdd) is negative while VDD gives charge
    energy = -vdd * measure.integral(time, supply, start, end)
    if not energy > 0:
        raise MeasureError(f"VDD gave {energy:.4g} J over the cycle from {start:.4g} s, not a positive energy")
    rising = measure.transition(time, far, vdd, True, rise, fall)
    falling = measure.transition(time, far, vdd, False, fall, end)
    return energy, max(rising, falling)


def read_run(folder, vdd):
    wave = measure.read_wrdata(folder / "wave.txt", WAVE)
    try:
        result = measure_cycle(wave, vdd)
    except MeasureError as error:
        raise MeasureError(f"{folder}: {error}") from None

    # Delete the measured waveform, as the characteriser does. A failed one stays.
    (folder / "wave.txt").unlink()
    return result


def run(cell, netlist, setting, folder, load=None):
    text = deck(cell, netlist, setting, spine.subcircuit("load") if load is None else load)
    char.run_ngspice(folder, text, setting.pdk)
    return read_run(folder, setting.vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.energy")
    parser.add_argument("--cell", help=f"the cell of {BENCH_NETLIST}, in place of SCEBUF_X16")
    args = parser.parse_args(argv)

    try:
        setting = read_setting(os.environ)
        figures = []
        for cell in cells_under_test(args.cell):
            if cell.netlist is None:
                continue
            netlist = netlist_path(cell, os.environ)
            energy, slew = run(cell, netlist, setting, setting.folder / cell.name)
            figures += [(f"{cell.prefix}_fj", energy * 1e15), (f"{cell.prefix}_slew_ps", slew * 1e12)]
    except (CharError, MeasureError) as error:
        print(f"benches.energy: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
