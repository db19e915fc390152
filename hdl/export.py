import importlib.util
import io
import os
import re
import sys
from decimal import Decimal
from pathlib import Path

# Write no bytecode, so that importing a cell source leaves no __pycache__ in hdl/.
sys.dont_write_bytecode = True

import hdl21 as h  # noqa: E402
import ihp_hdl21  # noqa: E402

HDL_DIR = Path(__file__).resolve().parent

# netlist device to kit device and letter
DEVICES = {
    "sg13_lv_pmos": ("sg13_lv_pmos", "P"),
    "sg13_lv_nmos": ("sg13_lv_nmos", "N"),
}
DEVICE_PARAMS = ("w", "l", "ng", "m")

# Refuse only absurd sizes here, because the stick step checks the real bounds.
LENGTH_MIN = Decimal("1e-9")
LENGTH_MAX = Decimal("1e-3")

# Read "M" as mega, because vlsirtools writes the mega prefix as "M", which SPICE reads as milli.
SUFFIX_EXPONENT = {
    "a": -18, "f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "": 0,
    "K": 3, "M": 6, "G": 9, "T": 12, "P": 15,
}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([A-Za-z]*)$")
TOKEN = re.compile(r"\S+?='[^']*'|\S+")
PIN_CLASS = {
    h.PortDir.INPUT: "I",
    h.PortDir.OUTPUT: "O",
    h.PortDir.INOUT: "B",
    h.PortDir.NONE: "B",
}


class ExportError(Exception):
    pass


def load_cell(cell):
    source = HDL_DIR / f"{cell}.py"
    if not source.is_file():
        raise ExportError(f"no source hdl/{cell}.py")
    spec = importlib.util.spec_from_file_location(f"wisket_cell_{cell}", source)
    pymod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(pymod)
    module = getattr(pymod, cell, None)
    if not isinstance(module, h.Module):
        raise ExportError(f"hdl/{cell}.py defines no Hdl21 module named {cell}")
    return module


def hdl21_netlist(module):
    ihp_hdl21.compile(module)
    text = io.StringIO()
    h.netlist(module, text, fmt="spice")
    return text.getvalue()


def statements(text):
    result = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not result:
                raise ExportError("netlist starts with a continuation line")
            result[-1] += " " + line[1:].strip()
        else:
            result.append(line)
    return [TOKEN.findall(s) for s in result]


def parse_netlist(text):
    subckts = []
    current = None
    for tokens in statements(text):
        head = tokens[0]
        if head.upper() == ".SUBCKT":
            if current is not None:
                raise ExportError("nested .SUBCKT in the netlist")
            if len(tokens) < 2 or any("=" in t for t in tokens[2:]):
                raise ExportError(f"cannot read subcircuit header: {' '.join(tokens)}")
            current = (tokens[1], tokens[2:], [])
        elif head.upper() == ".ENDS":
            if current is None:
                raise ExportError(".ENDS without .SUBCKT in the netlist")
            subckts.append(current)
            current = None
        elif head[0] in "xX":
            if current is None:
                raise ExportError(f"instance outside a subcircuit: {head}")
            positional = [t for t in tokens if "=" not in t]
            if tokens[: len(positional)] != positional or len(positional) < 3:
                raise ExportError(f"cannot read instance: {' '.join(tokens)}")
            params = {}
            for t in tokens[len(positional):]:
                key, value = t.split("=", 1)
                params[key] = value.strip("'\"")
            current[2].append((head[1:], positional[1:-1], positional[-1], params))
        else:
            raise ExportError(f"unexpected netlist statement: {' '.join(tokens)}")

    if current is not None:
        raise ExportError("unterminated .SUBCKT in the netlist")
    if len(subckts) != 1:
        names = ", ".join(s[0] for s in subckts) or "none"
        raise ExportError(f"expected one flat subcircuit in the netlist, got: {names}")
    return subckts[0]


def value_of(text, what):
    match = NUMBER.match(text)
    if not match or match.group(2) not in SUFFIX_EXPONENT:
        raise ExportError(f"cannot read {what} value '{text}' (expressions are not exported)")
    return Decimal(match.group(1)).scaleb(SUFFIX_EXPONENT[match.group(2)])


def format_length(value):
    # 6.72u from 1 um up, else 130.00n
    scaled, unit = (value.scaleb(6), "u") if value >= Decimal("1e-6") else (value.scaleb(9), "n")
    two = scaled.quantize(Decimal("0.01"))
    shown = two if two == scaled else scaled.normalize()
    return f"{shown:f}{unit}"


def format_count(value, what):
    if value != value.to_integral_value() or value < 1:
        raise ExportError(f"{what} = {value} is not a positive whole number")
    return str(int(value))


def convert(cell, module, text):
    name, ports, instances = parse_netlist(text)
    if name != cell:
        raise ExportError(f"netlist subcircuit is {name}, expected {cell}")

    # pin classes
    directions = {pname: port.direction for pname, port in module.ports.items()}
    if sorted(directions) != sorted(ports):
        raise ExportError(f"netlist ports {ports} differ from the module's {sorted(directions)}")
    classes = {p: PIN_CLASS[directions[p]] for p in ports}
    pininfo = [f"{p}:{c}" for c in "IOB" for p in ports if classes[p] == c]

    lines = [f".SUBCKT {cell} {' '.join(ports)}", "*.PININFO " + " ".join(pininfo)]

    # devices in netlist order
    counts = {}
    for inst, nodes, device, params in instances:
        if device not in DEVICES:
            raise ExportError(f"instance {inst}: no CDL mapping for device {device}")
        kit_name, letter = DEVICES[device]
        cdl_name = f"M{letter}{counts.get(letter, 0)}"
        counts[letter] = counts.get(letter, 0) + 1
        where = f"device {cdl_name} (Hdl21 instance {inst}, {device})"
        if len(nodes) != 4:
            raise ExportError(f"{where}: {len(nodes)} terminals, expected d g s b")
        if sorted(params) != sorted(DEVICE_PARAMS):
            raise ExportError(f"{where}: parameters {sorted(params)}, expected {list(DEVICE_PARAMS)}")

        # sizes and counts
        sizes = {}
        for key in ("w", "l"):
            value = value_of(params[key], f"{where} {key}")
            if not LENGTH_MIN <= value <= LENGTH_MAX:
                raise ExportError(
                    f"{where}: {key} = {params[key]} is {value:e} m, outside the sanity range "
                    f"1 nm .. 1 mm (a size given without the µ prefix is read as metres)"
                )
            sizes[key] = format_length(value)
        m = format_count(value_of(params["m"], f"{where} m"), f"{where} m")
        ng = format_count(value_of(params["ng"], f"{where} ng"), f"{where} ng")

        lines.append(
            f"{cdl_name} {' '.join(nodes)} {kit_name} m={m} w={sizes['w']} l={sizes['l']} ng={ng}"
        )
    if not counts:
        raise ExportError("the netlist has no devices")
    lines.append(".ENDS")
    return lines


def main(argv):
    if len(argv) != 3:
        print("usage: .venv-hdl21/bin/python hdl/export.py CELL OUT.cdl", file=sys.stderr)
        return 2
    cell, out = argv[1], Path(argv[2])
    try:
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", cell):
            raise ExportError("cell name must be a Python identifier")
        module = load_cell(cell)
        lines = convert(cell, module, hdl21_netlist(module))
    except ExportError as error:
        print(f"export.py: {cell}: {error}; nothing written", file=sys.stderr)
        return 1

    # write beside the target, then rename
    header = f"* Generated by hdl/export.py from hdl/{cell}.py; do not edit."
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    with open(partial, "w", encoding="ascii", newline="\n") as handle:
        handle.write("\n".join([header, *lines]) + "\n")
    os.replace(partial, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
