import argparse
import json
import subprocess
import sys
import tempfile
from pathlib import Path

REGISTER = "sg13g2_dfrbp_1"
REGISTER_CLOCK = "CLK"
SUPPLIES = {"VDD": "VDD", "VSS": "VSS"}


class BlockError(Exception):
    pass


def dump_database(odb_path, json_path):
    import odb

    database = odb.dbDatabase.create()
    odb.read_db(database, str(odb_path))
    chip = database.getChip()
    if chip is None or chip.getBlock() is None:
        raise SystemExit(f"{odb_path}: no block in the database")
    block = chip.getBlock()

    ports = {}
    for port in block.getBTerms():
        net = port.getNet()
        ports[port.getName()] = net.getName() if net else None

    instances = {}
    for instance in block.getInsts():
        pins = {}
        outputs = []
        for pin in instance.getITerms():
            name = pin.getMTerm().getName()
            net = pin.getNet()
            pins[name] = net.getName() if net else None
            if pin.isOutputSignal():
                outputs.append(name)
        instances[instance.getName()] = {
            "master": instance.getMaster().getName(),
            "pins": pins,
            "outputs": outputs,
        }

    design = {"top": block.getName(), "ports": ports, "instances": instances}
    Path(json_path).write_text(json.dumps(design))


def read(odb_path):
    odb_path = Path(odb_path)
    if not odb_path.is_file():
        raise BlockError(f"{odb_path}: no such routed database")

    with tempfile.TemporaryDirectory() as folder:
        json_path = Path(folder) / "design.json"
        command = ["openroad", "-python", "-exit", str(Path(__file__).resolve()),
                   "--dump", str(odb_path.resolve()), str(json_path)]
        try:
            result = subprocess.run(command, capture_output=True, text=True)
        except FileNotFoundError as error:
            raise BlockError("openroad is not on PATH") from error
        if result.returncode != 0 or not json_path.is_file():
            tail = "\n".join((result.stdout + result.stderr).splitlines()[-5:])
            raise BlockError(f"{odb_path}: openroad could not read the database\n{tail}")
        try:
            return json.loads(json_path.read_text())
        except json.JSONDecodeError as error:
            raise BlockError(f"{odb_path}: the database dump is not JSON") from error


def sinks(design, net):
    return [(name, pin) for name, instance in design["instances"].items()
            for pin, pin_net in instance["pins"].items()
            if pin_net == net and pin not in instance["outputs"]]


def drivers(design, net):
    return [(name, pin) for name, instance in design["instances"].items()
            for pin in instance["outputs"] if instance["pins"].get(pin) == net]


def clock_chain(design, cells, clock):
    if clock not in design["ports"]:
        raise BlockError(f"the block has no port {clock}")
    net = design["ports"][clock]
    chain = []
    while True:
        loads = sinks(design, net)
        masters = {design["instances"][name]["master"] for name, _ in loads}
        if loads and masters == {REGISTER}:
            return chain, net
        if len(loads) != 1 or design["instances"][loads[0][0]]["master"] not in cells:
            described = ", ".join(f"{name}/{pin}" for name, pin in loads) or "nothing"
            raise BlockError(f"clock net {net} drives {described}, "
                             "neither one library cell nor only registers")
        name = loads[0][0]
        if name in (link for link, _ in chain):
            raise BlockError(f"the clock chain loops at {name}")
        instance = design["instances"][name]
        if len(instance["outputs"]) != 1:
            raise BlockError(f"{name} has {len(instance['outputs'])} outputs, not one")
        chain.append((name, instance["master"]))
        net = instance["pins"][instance["outputs"][0]]
        if net is None:
            raise BlockError(f"the output of {name} is not connected")


def check(design, cells, registers, clock="clk"):
    problems = []
    library = {name: instance for name, instance in design["instances"].items()
               if instance["master"] in cells}

    # every cell in use
    used = {instance["master"] for instance in library.values()}
    for cell in cells:
        if cell not in used:
            problems.append(f"{cell} is not used in the block")

    # supplies of the library cells
    for name, instance in sorted(library.items()):
        for pin, net in SUPPLIES.items():
            if pin not in instance["pins"]:
                problems.append(f"{name} ({instance['master']}) has no pin {pin}")
            elif instance["pins"][pin] != net:
                problems.append(f"{name} ({instance['master']}) has {pin} on "
                                f"{instance['pins'][pin]}, not on {net}")

    # clock chain to the register
    chain = []
    register_net = None
    try:
        chain, register_net = clock_chain(design, cells, clock)
    except BlockError as error:
        problems.append(str(error))
    if register_net is not None:
        if not chain:
            problems.append(f"no library cell drives the register clock net {register_net}")
        for cell in cells:
            if cell not in {master for _, master in chain}:
                problems.append(f"{cell} is not in the clock chain")
        net_drivers = drivers(design, register_net)
        if chain and net_drivers != [(chain[-1][0], design["instances"][chain[-1][0]]["outputs"][0])]:
            described = ", ".join(f"{name}/{pin}" for name, pin in net_drivers)
            problems.append(f"register clock net {register_net} is driven by {described}, "
                            f"not by {chain[-1][0]} alone")
        clocked = [name for name, pin in sinks(design, register_net) if pin == REGISTER_CLOCK]
        all_registers = [name for name, instance in design["instances"].items()
                         if instance["master"] == REGISTER]
        if len(clocked) != registers or len(all_registers) != registers:
            problems.append(f"{len(clocked)} of {len(all_registers)} {REGISTER} are on "
                            f"{register_net}, not {registers} of {registers}")

    return chain, register_net, problems


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "--dump":
        dump_database(argv[1], argv[2])
        return 0

    parser = argparse.ArgumentParser(prog="wisket.block")
    parser.add_argument("odb")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--registers", type=int, required=True)
    parser.add_argument("--clock", default="clk")
    arguments = parser.parse_args(argv)

    try:
        design = read(arguments.odb)
    except BlockError as error:
        print(f"wisket.block: {error}", file=sys.stderr)
        return 1
    chain, register_net, problems = check(design, arguments.cells, arguments.registers,
                                          arguments.clock)

    print("| stage | instance | cell |")
    print("| --- | --- | --- |")
    for stage, (name, master) in enumerate(chain, 1):
        print(f"| {stage} | {name} | {master} |")
    if register_net is not None:
        print(f"register clock net {register_net}")
    for problem in problems:
        print(f"wisket.block: {problem}", file=sys.stderr)
    print("block connections " + ("fail" if problems else "pass"))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
