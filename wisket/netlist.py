import re
from dataclasses import dataclass, field

SCALE = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)

DEVICE_KIND = {"sg13_lv_pmos": "p", "sg13_lv_nmos": "n"}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float
    fingers: int = 1

    def channel(self):
        return frozenset((self.drain, self.source))


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)


def metres(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"cannot read the value '{text}'")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SCALE.get(suffix, 1.0)


def microns(text):
    return metres(text) * 1e6


def read_cdl(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise NetlistError(f"the netlist is missing: {path}") from None

    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    cells = {}
    cell = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if cell is not None:
                raise NetlistError(f"{path}: .SUBCKT {words[1]} inside {cell.name}")
            cell = Cell(words[1], words[2:])
        elif head == ".ends":
            if cell is None:
                raise NetlistError(f"{path}: .ENDS without .SUBCKT")
            cells[cell.name] = cell
            cell = None
        elif cell is None:
            raise NetlistError(f"{path}: a line outside any subcircuit: {line}")
        elif head[0] in "mx":
            cell.devices.append(_device(path, cell.name, words))
        else:
            raise NetlistError(f"{path}: {cell.name}: cannot read the line: {line}")
    if cell is not None:
        raise NetlistError(f"{path}: .SUBCKT {cell.name} has no .ENDS")
    if not cells:
        raise NetlistError(f"{path}: no subcircuit")
    return cells


def _device(path, cell, words):
    name = words[0]
    nets = [w for w in words[1:] if "=" not in w]
    params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
    if len(nets) != 5:
        raise NetlistError(f"{path}: {cell}: device {name} needs four nets and a model")
    model = nets[4].lower()
    if model not in DEVICE_KIND:
        raise NetlistError(f"{path}: {cell}: device {name} has the unknown model {nets[4]}")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{path}: {cell}: device {name} has no {key}")
    try:
        multiplier = metres(params.get("m", "1"))
        fingers = metres(params.get("ng", "1"))
        width, length = round(microns(params["w"]), 6), round(microns(params["l"]), 6)
    except NetlistError as error:
        raise NetlistError(f"{path}: {cell}: device {name}: {error}") from None
    if multiplier != 1:
        raise NetlistError(f"{path}: {cell}: device {name} has m other than 1")
    if fingers != int(fingers) or fingers < 1:
        raise NetlistError(f"{path}: {cell}: device {name} has ng = {fingers:g}, not a whole count")
    return Device(
        name=name,
        kind=DEVICE_KIND[model],
        drain=nets[0],
        gate=nets[1],
        source=nets[2],
        bulk=nets[3],
        width=width,
        length=length,
        fingers=int(fingers),
    )
