import re
from dataclasses import dataclass
from pathlib import Path

from wisket.netlist import SCALE

KINDS = {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos"}

# Unlike the stick step's reader, refuse letters after the scale, so that a garbled value stops the testbench.
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.I)


class ProbeError(Exception):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float
    multiplier: float
    fingers: int

    @property
    def channel(self):
        return frozenset((self.drain.lower(), self.source.lower()))


@dataclass(frozen=True)
class Subcircuit:
    name: str
    path: Path
    ports: tuple
    instances: tuple


@dataclass(frozen=True)
class Device:
    cell: str
    kind: str
    channel: tuple
    fingers: tuple
    width: float
    gate: str

    @property
    def names(self):
        return tuple(finger.name for finger in self.fingers)

    @property
    def finger_count(self):
        return round(sum(finger.fingers * finger.multiplier for finger in self.fingers))

    def __str__(self):
        return describe(self.cell, self.kind, self.channel)


def describe(cell, kind, channel):
    return f"{cell}: the {kind} on {' and '.join(channel)}"


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def logical_lines(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ProbeError(f"the netlist is missing: {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ProbeError(f"cannot read {path}: {error}") from None

    lines = []
    for row, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ProbeError(f"{path}:{row}: a continuation line with nothing to continue")
            lines[-1][1] += " " + line[1:].strip()
            continue
        lines.append([row, line])
    return lines


def parse_instance(path, row, line):
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    positional = [token for token in tokens if "=" not in token]
    if len(positional) != 6 or any("=" in token for token in tokens[:6]):
        raise ProbeError(f"{path}:{row}: expected a name, drain, gate, source, bulk and model: {line}")
    name, drain, gate, source, bulk, model = positional
    kind = KINDS.get(model.lower())
    if kind is None:
        raise ProbeError(f"{path}:{row}: {name} is a {model}, not one of {', '.join(KINDS)}")

    parameters = {}
    for token in tokens[6:]:
        key, _, value = token.partition("=")
        try:
            parameters[key.lower()] = number(value)
        except ValueError:
            raise ProbeError(f"{path}:{row}: cannot read {key} = {value!r} of {name}") from None
    missing = [key for key in ("w", "l") if key not in parameters]
    if missing:
        raise ProbeError(f"{path}:{row}: {name} has no {' or '.join(missing)}")
    multiplier, fingers = parameters.get("m", 1.0), parameters.get("ng", 1.0)
    if parameters["w"] <= 0 or parameters["l"] <= 0 or multiplier <= 0:
        raise ProbeError(f"{path}:{row}: {name} has a size that is not positive: {line}")
    if fingers < 1 or fingers != int(fingers):
        raise ProbeError(f"{path}:{row}: {name} has ng = {fingers:g}, not a whole number from 1")

    # w is the width of all ng fingers together, as the kit's model takes it
    width = parameters["w"] * 1e6 * multiplier
    return Instance(name, kind, drain, gate, source, bulk, width, parameters["l"] * 1e6, multiplier, int(fingers))


def parse_capacitor(path, row, line):
    tokens = line.split()
    try:
        if len(tokens) != 4:
            raise ValueError(line)
        number(tokens[3])
    except ValueError:
        raise ProbeError(f"{path}:{row}: expected a name, two nets and a value: {line}") from None


# Lines of other subcircuits are only scanned for their ends, because a kit library holds
# devices (antenna diodes) that no probe reads.
def read(path, cell):
    path = Path(path)
    ports = None
    instances = []
    inside = None
    for row, line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                raise ProbeError(f"{path}:{row}: .subckt inside the subcircuit {inside}")
            if len(words) < 2:
                raise ProbeError(f"{path}:{row}: .subckt without a name")
            inside = words[1]
            if inside.lower() == cell.lower():
                if ports is not None:
                    raise ProbeError(f"{path}:{row}: a second subcircuit {cell}")
                ports = tuple(words[2:])
            continue
        if keyword == ".ends":
            if inside is None:
                raise ProbeError(f"{path}:{row}: .ends outside a subcircuit")
            inside = None
            continue
        if inside is None or inside.lower() != cell.lower():
            continue

        letter = keyword[0]
        if letter in "mx":
            instances.append(parse_instance(path, row, line))
        elif letter == "c":
            parse_capacitor(path, row, line)
        else:
            raise ProbeError(f"{path}:{row}: cannot read this line of {cell}: {line}")

    if inside is not None:
        raise ProbeError(f"{path}: the subcircuit {inside} has no .ends")
    if ports is None:
        raise ProbeError(f"{path} has no subcircuit {cell}")
    names = [instance.name.lower() for instance in instances]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ProbeError(f"{path}: {cell} names {', '.join(repeated)} more than once")
    return Subcircuit(cell, path, ports, tuple(instances))


def find(netlist, cell, kind, channel, width=None, tolerance=0.01):
    if kind not in KINDS.values():
        raise ProbeError(f"{cell}: the kind {kind!r} is not one of {', '.join(KINDS.values())}")
    channel = tuple(channel)
    if len(channel) != 2 or channel[0].lower() == channel[1].lower():
        raise ProbeError(f"{cell}: a channel is two different nets, not {channel!r}")
    name = describe(cell, kind, channel)
    try:
        subcircuit = read(netlist, cell)
    except ProbeError as error:
        raise ProbeError(f"{name}: {error}") from None

    wanted = frozenset(net.lower() for net in channel)
    fingers = tuple(instance for instance in subcircuit.instances if instance.kind == kind and instance.channel == wanted)
    if not fingers:
        raise ProbeError(f"{name}: no such device in {netlist}")

    gates = sorted({finger.gate for finger in fingers}, key=str.lower)
    if len({gate.lower() for gate in gates}) > 1:
        raise ProbeError(f"{name}: its fingers have the gate nets {', '.join(gates)} in {netlist}")

    device = Device(cell, kind, channel, fingers, sum(finger.width for finger in fingers), gates[0])
    if width is not None and abs(device.width - width) > tolerance * width:
        raise ProbeError(
            f"{name}: {device.finger_count} fingers of {device.width:.4g} um in all in {netlist}, "
            f"against {width:.4g} um in the schematic"
        )
    return device


# The PSP instance sits inside the kit's model subcircuit. Its ids is the channel current alone,
# positive in either direction and for either kind, whichever terminal the netlist writes first.
def channel_current(path, finger, kind):
    instance = f"{path}.{finger}" if path else finger
    return f"@n.{instance}.nsg13_lv_{kind}[ids]".lower()
