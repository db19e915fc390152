import argparse
import json
import re
import sys
from bisect import bisect_right
from pathlib import Path

from wisket import rules as rule_table
from wisket.area import AreaError, boundary_area
from wisket.char import SLEWS_NS, drive_loads

TIMING = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ENERGY = {"rise_power": "rise_energy", "fall_power": "fall_energy"}
CAPACITANCE = ("rise_capacitance", "fall_capacitance")
STATES = ("!A", "A")


class LibertyError(Exception):
    pass


def number(value):
    return f"{value:.6g}"


def index(values):
    return '("' + ", ".join(number(value) for value in values) + '")'


def table_lines(kind, template, slews, loads, rows):
    last = len(rows) - 1
    return [
        f"{kind} ({template}) {{",
        f"  index_1 {index(slews)};",
        f"  index_2 {index(loads)};",
        "  values ( \\",
        *(f'    "{", ".join(number(value) for value in row)}"{"," if k < last else ""} \\' for k, row in enumerate(rows)),
        "  );",
        "}",
    ]


def indented(lines, depth):
    return ["  " * depth + line for line in lines]


def read_results(folder, cells):
    results = []
    for cell in cells:
        path = Path(folder) / f"{cell}.json"
        try:
            result = json.loads(path.read_text())
        except FileNotFoundError:
            raise LibertyError(f"no characterisation of {cell}: {path} is missing") from None
        except (ValueError, UnicodeDecodeError) as error:
            raise LibertyError(f"cannot read {path}: {error}") from None
        if not isinstance(result, dict) or result.get("cell") != cell:
            raise LibertyError(f"{path} does not hold the results of {cell}")
        results.append(result)
    try:
        corners = {(r["corner"], r["process"], r["vdd"], r["temp"]) for r in results}
    except KeyError as error:
        raise LibertyError(f"a result in {folder} has no {error}") from None
    if len(corners) != 1:
        raise LibertyError(f"the results in {folder} come from more than one corner")
    return results


def cell_lines(result, area):
    name = result["cell"]
    tables = result["tables"]
    slews, loads = result["slews_ns"], result["loads_pf"]
    for key in [*TIMING, *ENERGY.values(), *CAPACITANCE]:
        rows = tables.get(key)
        if not rows or len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
            raise LibertyError(f"{name}: the table {key} is not {len(slews)} by {len(loads)}")
    leakage = result["leakage_pw"]
    if sorted(leakage) != sorted(STATES):
        raise LibertyError(f"{name}: leakage states {sorted(leakage)}, expected {' and '.join(STATES)}")

    # input capacitance over the whole grid
    spread = {}
    for key in CAPACITANCE:
        values = [value for row in tables[key] for value in row]
        spread[key] = (sum(values) / len(values), min(values), max(values))
    mean = (spread["rise_capacitance"][0] + spread["fall_capacitance"][0]) / 2

    timing = [f'related_pin : "{result["input"]}";', f"timing_sense : {result['sense']};", "timing_type : combinational;"]
    for key in TIMING:
        timing += table_lines(key, "delay_template", slews, loads, tables[key])
    power = [f'related_pin : "{result["input"]}";']
    for key, source in ENERGY.items():
        power += table_lines(key, "energy_template", slews, loads, tables[source])

    lines = [
        f"cell ({name}) {{",
        f"  area : {number(area)};",
        f"  cell_leakage_power : {number(sum(leakage.values()) / len(leakage))};",
    ]
    for state in STATES:
        lines += indented(["leakage_power () {", f"  value : {number(leakage[state])};", f'  when : "{state}";', "}"], 1)
    lines += [
        f"  pin ({result['output']}) {{",
        "    direction : output;",
        f'    function : "{result["function"]}";',
        *([f"    min_capacitance : {number(result['min_capacitance_pf'])};"] if result.get("min_capacitance_pf") else []),
        f"    max_capacitance : {number(loads[-1])};",
        "    timing () {",
        *indented(timing, 3),
        "    }",
        "    internal_power () {",
        *indented(power, 3),
        "    }",
        "  }",
        f"  pin ({result['input']}) {{",
        "    direction : input;",
        f"    capacitance : {number(mean)};",
    ]
    for key in CAPACITANCE:
        value, least, most = spread[key]
        lines += [f"    {key} : {number(value)};", f"    {key}_range ({number(least)}, {number(most)});"]
    lines += [f"    max_transition : {number(slews[-1])};", "  }", "}"]
    return lines


def library_lines(name, results, areas, source):
    first = results[0]
    # each table gives its cell's own loads, and the templates those of a drive 1 cell
    unit_loads = drive_loads(1)
    corner = first["corner"]
    thresholds = []
    for edge in ("fall", "rise"):
        thresholds += [f"input_threshold_pct_{edge} : 50;", f"output_threshold_pct_{edge} : 50;"]
    for edge in ("fall", "rise"):
        thresholds += [f"slew_lower_threshold_pct_{edge} : 20;", f"slew_upper_threshold_pct_{edge} : 80;"]
    lines = [
        f"/* Generated by wisket.liberty from {source}; do not edit. */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1, pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        *indented(thresholds, 1),
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;",
        f"  nom_temperature : {number(first['temp'])};",
        f"  nom_voltage : {number(first['vdd'])};",
        f"  operating_conditions ({corner}) {{",
        "    process : 1;",
        f"    temperature : {number(first['temp'])};",
        f"    voltage : {number(first['vdd'])};",
        "  }",
        f"  default_operating_conditions : {corner};",
        f"  default_max_transition : {number(SLEWS_NS[-1])};",
        "  lu_table_template (delay_template) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 {index(SLEWS_NS)};",
        f"    index_2 {index(unit_loads)};",
        "  }",
        "  power_lut_template (energy_template) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 {index(SLEWS_NS)};",
        f"    index_2 {index(unit_loads)};",
        "  }",
    ]
    for result in results:
        lines += indented(cell_lines(result, areas[result["cell"]]), 1)
    return [*lines, "}"]


def write_library(corner, cells, results_folder, gds_pattern, out):
    results = read_results(results_folder, cells)
    if results[0]["corner"] != corner:
        raise LibertyError(f"the results in {results_folder} are of {results[0]['corner']}, not {corner}")
    rules = rule_table.load()
    areas = {cell: boundary_area(gds_pattern.format(cell=cell), cell, rules) for cell in cells}
    text = "\n".join(library_lines(f"wisket_{corner}", results, areas, results_folder)) + "\n"
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    return TOKEN.findall(text)


def parse(text):
    stream = tokens(text)
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(stream):
            raise LibertyError(f"the Liberty text ends early{', expected ' + expected if expected else ''}")
        token = stream[position]
        if expected and token != expected:
            raise LibertyError(f"expected '{expected}' but found '{token}'")
        position += 1
        return token

    def arguments():
        take("(")
        values = []
        while stream[position:position + 1] != [")"]:
            token = take()
            if token != ",":
                values.append(token.strip('"'))
        take(")")
        return values

    def group_body():
        body = []
        while True:
            word = take()
            if word == "}":
                return body
            if stream[position:position + 1] == [":"]:
                take(":")
                value = take().strip('"')
                take(";")
                body.append((word, value))
            elif stream[position:position + 1] == ["("]:
                values = arguments()
                if stream[position:position + 1] == ["{"]:
                    take("{")
                    body.append((word, {"name": values, "body": group_body()}))
                else:
                    take(";")
                    body.append((word, values))
            else:
                raise LibertyError(f"cannot read the Liberty statement at '{word}'")

    if take() != "library":
        raise LibertyError("the Liberty text does not start with a library group")
    values = arguments()
    take("{")
    library = {"name": values, "body": group_body()}
    if position != len(stream):
        raise LibertyError(f"text after the library group: '{stream[position]}'")
    return library


def read_library(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise LibertyError(f"the Liberty file is missing: {path}") from None
    except UnicodeDecodeError:
        raise LibertyError(f"{path} is not text") from None
    try:
        return parse(text)
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None


def groups(group, kind):
    return [value for key, value in group["body"] if key == kind and isinstance(value, dict)]


def attribute(group, name):
    found = [value for key, value in group["body"] if key == name and not isinstance(value, dict)]
    if len(found) != 1:
        raise LibertyError(f"{' '.join(group['name'])}: {len(found)} attributes {name}, expected one")
    return found[0]


def one(found, what):
    if len(found) != 1:
        raise LibertyError(f"{len(found)} {what}, expected one")
    return found[0]


def cell_group(library, cell):
    return one([group for group in groups(library, "cell") if group["name"] == [cell]], f"cells {cell}")


def timing_table(library, cell, kind):
    cell_found = cell_group(library, cell)
    pins = [pin for pin in groups(cell_found, "pin") if attribute(pin, "direction") == "output"]
    pin = one(pins, f"output pins of {cell}")
    timing = one(groups(pin, "timing"), f"timing groups of {cell}")
    table = one(groups(timing, kind), f"{kind} tables of {cell}")
    return Table.of(table, f"{cell} {kind}")


def index_values(group, key):
    values = attribute(group, key)
    if not isinstance(values, list) or len(values) != 1:
        raise LibertyError(f"{key} is not one quoted list")
    return [float(value) for value in values[0].split(",")]


class Table:
    def __init__(self, slews, loads, rows, name):
        self.slews, self.loads, self.rows, self.name = slews, loads, rows, name

    @classmethod
    def of(cls, group, name):
        try:
            slews, loads = (index_values(group, key) for key in ("index_1", "index_2"))
            rows = [[float(value) for value in row.split(",")] for row in attribute(group, "values")]
        except ValueError as error:
            raise LibertyError(f"{name}: a table entry is not a number: {error}") from None
        if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
            raise LibertyError(f"{name}: {len(rows)} rows for {len(slews)} by {len(loads)} indices")
        for axis in (slews, loads):
            if any(b <= a for a, b in zip(axis, axis[1:])):
                raise LibertyError(f"{name}: an index does not rise")
        return cls(slews, loads, rows, name)

    def value(self, slew, load):
        for what, at, axis in (("input transition", slew, self.slews), ("load", load, self.loads)):
            if not axis[0] <= at <= axis[-1]:
                raise LibertyError(f"{self.name}: the {what} {at:g} lies outside the table, {axis[0]:g} to {axis[-1]:g}")
        i = min(bisect_right(self.slews, slew) - 1, len(self.slews) - 2)
        j = min(bisect_right(self.loads, load) - 1, len(self.loads) - 2)
        u = (slew - self.slews[i]) / (self.slews[i + 1] - self.slews[i])
        v = (load - self.loads[j]) / (self.loads[j + 1] - self.loads[j])
        r = self.rows
        return ((1 - u) * (1 - v) * r[i][j] + u * (1 - v) * r[i + 1][j]
                + (1 - u) * v * r[i][j + 1] + u * v * r[i + 1][j + 1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wisket.liberty")
    parser.add_argument("corner")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--results", default="build/char/{corner}")
    parser.add_argument("--gds", default="build/gds/{cell}.gds")
    parser.add_argument("--out", default="build/lib/wisket_{corner}.lib")
    args = parser.parse_args(argv)
    try:
        out = write_library(args.corner, args.cells, args.results.format(corner=args.corner), args.gds,
                            args.out.format(corner=args.corner))
    except (LibertyError, AreaError, rule_table.RuleTableError) as error:
        print(f"wisket.liberty: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
