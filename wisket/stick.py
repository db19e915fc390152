import argparse
import json
import math
import sys
import time
import tomllib
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path
from random import Random

from wisket.geometry import Geometry, GeometryError, snap_up
from wisket.netlist import NetlistError, read_cdl
from wisket.rules import RuleTableError

SUPPLY = {"p": "VDD", "n": "VSS"}

# weights by which the placement search trades one part of its cost against another while it is hot
EXCESS_WEIGHT = 30.0
SITE_WEIGHT = 4.0
EDGE_WEIGHT = 2.0
LENGTH_WEIGHT = 0.2
WIRE_WEIGHT = 0.05
TEMPERATURE = 8.0
COOLED = 0.1
MOST_RUN = 4


class StickError(Exception):
    pass


@dataclass(frozen=True)
class Finger:
    device: str
    gate: str
    left: str
    right: str
    width: float
    length: float

    def flipped(self):
        return Finger(self.device, self.gate, self.right, self.left, self.width, self.length)


def strip_width(geometry, kind):
    r = geometry.rules
    if kind == "n":
        return round(r.nmos_top - r.nmos_bottom, 6)
    return round(r.pmos_top - r.pmos_bottom, 6)


def finger_width(geometry, width, fingers):
    r = geometry.rules
    step = r.narrow_finger_step if width / fingers < r.narrow_finger else r.finger_step
    return snap_up(width / fingers, step)


def check_bounds(cell, geometry):
    r = geometry.rules
    for device in cell.devices:
        where = f"{cell.name}: device {device.name}"
        if device.length < r.gate_length - 1e-9:
            raise StickError(f"{where}: length {device.length:g} um is below {r.gate_length} um")
        if abs(device.length / r.grid - round(device.length / r.grid)) > 1e-6:
            raise StickError(f"{where}: length {device.length:g} um is off the {r.grid} um grid and cannot be drawn")
        if device.width < r.activ_width - 1e-9:
            raise StickError(f"{where}: width {device.width:g} um is below {r.activ_width} um")
        fingers = max(device.fingers, math.ceil(round(device.width / strip_width(geometry, device.kind), 6)))
        if fingers > r.most_fingers:
            raise StickError(
                f"{where}: width {device.width:g} um needs {fingers} fingers, "
                f"more than {int(r.most_fingers)}"
            )


def fold(cell, geometry, stages):
    r = geometry.rules
    counts = {}
    for device in cell.devices:
        counts[device.name] = max(
            device.fingers, math.ceil(round(device.width / strip_width(geometry, device.kind), 6))
        )

    def within(width, drawn):
        return drawn <= width * (1 + r.width_tolerance) + 1e-9

    # a P and an N device on one gate net share a finger count only where every finger still takes a contact
    # and no width is rounded past the tolerance
    def shares(device, count):
        width = finger_width(geometry, device.width, count)
        return width >= geometry.contact_diffusion - 1e-9 and within(device.width, count * width)

    by_gate = {}
    for device in cell.devices:
        by_gate.setdefault((stages[device.name], device.gate), []).append(device)
    for group in by_gate.values():
        if sorted(d.kind for d in group) != ["n", "p"]:
            continue
        most = max(counts[d.name] for d in group)
        if all(shares(d, most) for d in group):
            for d in group:
                counts[d.name] = most

    fingers = {}
    for device in cell.devices:
        count = counts[device.name]
        width = finger_width(geometry, device.width, count)
        where = f"{cell.name}: device {device.name}"
        if width > strip_width(geometry, device.kind) + 1e-9:
            raise StickError(f"{where}: finger of {width} um does not fit its strip")
        if width < r.activ_width - 1e-9:
            raise StickError(f"{where}: finger of {width} um is too narrow")
        drawn = round(count * width, 6)
        if not within(device.width, drawn):
            raise StickError(
                f"{where}: width {device.width:g} um folds into {fingers_of(count, width)}, "
                f"{drawn:g} um in all, more than {r.width_tolerance:.0%} over"
            )
        fingers[device.name] = (count, width)
    return fingers


def fingers_of(count, width):
    return f"{count} finger{'s' if count > 1 else ''} of {width:g} um"


def roundings(stick):
    lines = []
    for name, device in stick["devices"].items():
        drawn = round(device["fingers"] * device["finger_width"], 6)
        if abs(drawn - device["width"]) > 1e-9:
            lines.append(
                f"{stick['cell']}: device {name}: netlist width {device['width']:g} um, drawn {drawn:g} um "
                f"in {fingers_of(device['fingers'], device['finger_width'])}"
            )
    return lines


def check_netlist(cell):
    if not cell.devices:
        raise StickError(f"{cell.name}: the subcircuit holds no device")
    seen = set()
    for device in cell.devices:
        if device.name in seen:
            raise StickError(f"{cell.name}: device {device.name}: the name stands twice")
        seen.add(device.name)

    # one well and one substrate in the row template
    for device in cell.devices:
        if device.bulk != SUPPLY[device.kind]:
            kind = "PMOS" if device.kind == "p" else "NMOS"
            raise StickError(
                f"{cell.name}: device {device.name}: {kind} body on {device.bulk}, "
                f"but the row template ties it to {SUPPLY[device.kind]}"
            )

    driven = set(cell.ports) | {net for d in cell.devices for net in (d.drain, d.source)}
    for device in cell.devices:
        if device.gate not in driven:
            raise StickError(
                f"{cell.name}: device {device.name}: gate net {device.gate} floats, "
                f"being neither a port nor a channel net of any device"
            )


def stage_of(cell):
    parent = {d.name: d.name for d in cell.devices}

    def find(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    by_net = {}
    for device in cell.devices:
        for net in (device.drain, device.source):
            if net not in SUPPLY.values():
                by_net.setdefault(net, []).append(device.name)
    for names in by_net.values():
        for name in names[1:]:
            parent[find(name)] = find(names[0])

    order = []
    for device in cell.devices:
        root = find(device.name)
        if root not in order:
            order.append(root)
    return {d.name: order.index(find(d.name)) for d in cell.devices}


def pair_columns(devices, fingers):
    sides = {"p": {}, "n": {}}
    for device in devices:
        count, width = fingers[device.name]
        for _ in range(count):
            sides[device.kind].setdefault(device.gate, []).append(
                Finger(device.name, device.gate, device.drain, device.source, width, device.length)
            )

    columns = []
    for gate in list(sides["p"]):
        while sides["p"][gate] and sides["n"].get(gate):
            columns.append((sides["p"][gate].pop(0), sides["n"][gate].pop(0)))

    # split gate columns pay for their strap contacts, so only a run of two or more is split, the longest first
    while True:
        pairs = [(min(len(p_rest), len(n_rest)), p_gate, n_gate)
                 for p_gate, p_rest in sides["p"].items() for n_gate, n_rest in sides["n"].items()]
        longest = max(pairs, key=lambda pair: pair[0], default=(0, None, None))
        if longest[0] < 2:
            break
        p_rest, n_rest = sides["p"][longest[1]], sides["n"][longest[2]]
        while p_rest and n_rest:
            columns.append((p_rest.pop(0), n_rest.pop(0)))
    columns += [(f, None) for rest in sides["p"].values() for f in rest]
    columns += [(None, f) for rest in sides["n"].values() for f in rest]
    return columns


def orientations(column):
    p, n = column
    for fp in (p, p.flipped()) if p else (None,):
        for fn in (n, n.flipped()) if n else (None,):
            yield (fp, fn)
        if p and p.left == p.right:
            break


def order_stage(columns, score=None, most=1):
    kinds = []
    for column in columns:
        if column not in kinds:
            kinds.append(column)
    start = tuple(columns.count(k) for k in kinds)

    def matches(end, finger):
        return finger is None or end is None or end == finger.left

    def end_cost(p, n):
        return (p is not None and p != SUPPLY["p"]) + (n is not None and n != SUPPLY["n"])

    def choices(counts, p_end, n_end):
        for index, count in enumerate(counts):
            if not count:
                continue
            rest = counts[:index] + (count - 1,) + counts[index + 1:]
            for fp, fn in orientations(kinds[index]):
                joined = matches(p_end, fp) and matches(n_end, fn)
                yield (fp, fn), joined, rest, least(rest, fp.right if fp else None, fn.right if fn else None)

    @lru_cache(maxsize=None)
    def least(counts, p_end, n_end):
        if not any(counts):
            return end_cost(p_end, n_end)
        return min((0 if joined else 100) + cost for _, joined, _, cost in choices(counts, p_end, n_end))

    # every order of fewest breaks, up to a count, in the order of the search
    found = []

    def walk(counts, p_end, n_end, prefix):
        if len(found) >= most:
            return
        if not any(counts):
            found.append(prefix)
            return
        target = least(counts, p_end, n_end)
        for (fp, fn), joined, rest, cost in choices(counts, p_end, n_end):
            if (0 if joined else 100) + cost == target:
                walk(rest, fp.right if fp else None, fn.right if fn else None, prefix + [((fp, fn), joined)])

    openings = []
    for (fp, fn), _, rest, cost in choices(start, None, None):
        openings.append((cost + end_cost(fp.left if fp else None, fn.left if fn else None), (fp, fn), rest))
    lowest = min(cost for cost, _, _ in openings)
    for cost, (fp, fn), rest in openings:
        if cost == lowest:
            walk(rest, fp.right if fp else None, fn.right if fn else None, [((fp, fn), True)])
    least.cache_clear()

    chosen = found[0]
    if score is not None and len(found) > 1:
        chosen = min(found, key=lambda order: score([c for c, _ in order], [j for _, j in order]))
    return [column for column, _ in chosen], [joined for _, joined in chosen], lowest // 100


def left_nets(sequence):
    p, n = sequence[0]
    return (p.left if p else None, n.left if n else None)


def right_nets(sequence):
    p, n = sequence[-1]
    return (p.right if p else None, n.right if n else None)


def reverse(sequence):
    return [(p.flipped() if p else None, n.flipped() if n else None) for p, n in reversed(sequence)]


def fits(right, left):
    return all(a is None or b is None or a == b for a, b in zip(right, left))


def orient_stages(ordered):
    ends = [
        {False: (left_nets(seq), right_nets(seq)), True: (right_nets(seq), left_nets(seq))}
        for seq, _ in ordered
    ]
    cost = {False: 0, True: 0}
    choice = [{False: None, True: None}]
    for index in range(1, len(ordered)):
        step_cost, step_choice = {}, {}
        for flip in (False, True):
            options = [
                (cost[before] + (not fits(ends[index - 1][before][1], ends[index][flip][0])), before)
                for before in (False, True)
            ]
            step_cost[flip], step_choice[flip] = min(options)
        cost = step_cost
        choice.append(step_choice)
    flip = min((False, True), key=lambda f: (cost[f], f))
    flips = [flip]
    for index in range(len(ordered) - 1, 0, -1):
        flip = choice[index][flip]
        flips.append(flip)
    return list(enumerate(reversed(flips)))


def closed_edge(nets, column, inputs):
    gates = {finger.gate for finger in column if finger}
    p, n = nets
    return int(bool(gates & inputs) and p not in (None, SUPPLY["p"]) and n not in (None, SUPPLY["n"]))


def stage_nets(sequence):
    nets = set()
    for column in sequence:
        for finger in column:
            if finger:
                nets |= {finger.gate, finger.left, finger.right}
    return nets - set(SUPPLY.values())


def arrange(ordered, most, inputs=frozenset()):
    count = len(ordered)
    if count > most:
        return orient_stages(ordered)

    # nets that must pass the boundary after the placed stages, which depends on the set placed and not its order
    users = {}
    for index, (sequence, _) in enumerate(ordered):
        for net in stage_nets(sequence):
            users[net] = users.get(net, 0) | (1 << index)

    @lru_cache(maxsize=None)
    def passing(mask):
        return sum(1 for used in users.values() if used & mask and used & ~mask)

    ends = [
        {False: (left_nets(seq), right_nets(seq)), True: (right_nets(seq), left_nets(seq))}
        for seq, _ in ordered
    ]
    outer = [{False: (seq[0], seq[-1]), True: (seq[-1], seq[0])} for seq, _ in ordered]

    def edge(index, flip, end):
        return closed_edge(ends[index][flip][end], outer[index][flip][end], inputs)

    # fewest breaks first, then the least routing demand between stages, then inputs kept from an edge closed by
    # two signal contacts, then the netlist order
    best = {}
    for index in range(count):
        for flip in (False, True):
            best[(1 << index, index, flip)] = ((0, passing(1 << index), edge(index, flip, 0), index, int(flip)), None)
    for size in range(1, count):
        for (mask, last, flip), (cost, _) in [item for item in best.items() if bin(item[0][0]).count("1") == size]:
            for following in range(count):
                if mask & (1 << following):
                    continue
                for turn in (False, True):
                    joined = fits(ends[last][flip][1], ends[following][turn][0])
                    grown = mask | (1 << following)
                    step = (cost[0] + (not joined), cost[1] + passing(grown), cost[2],
                            cost[3] + abs(size - following), cost[4] + int(turn))
                    key = (grown, following, turn)
                    if key not in best or step < best[key][0]:
                        best[key] = (step, (mask, last, flip))
    full = (1 << count) - 1

    def total(key):
        cost = best[key][0]
        return (cost[0], cost[1], cost[2] + edge(key[1], key[2], 1), cost[3], cost[4], key[1], key[2])

    key = min((k for k in best if k[0] == full), key=total)
    order = []
    while key:
        order.append((key[1], key[2]))
        key = best[key][1]
    return list(reversed(order))


def place_stages(ordered, placement):
    slots = []
    breaks = 0
    for index, flip in placement:
        sequence, joined = ordered[index]
        if flip:
            sequence, joined = reverse(sequence), [True] + list(reversed(joined[1:]))
        breaks += add_stage(slots, sequence, joined, index)
    return slots, breaks


def net_lengths(slots, geometry, nets):
    columns, gates = geometry.place(slots)
    spans = {}
    column_x, gate_x = iter(columns), iter(gates)
    for slot in slots:
        if slot["type"] == "diffusion":
            x = next(column_x)
            found = {slot["p"], slot["n"]}
        elif slot["type"] == "gate":
            place = next(gate_x)
            x = place["left"] + place["length"] / 2
            found = {slot[side]["gate"] for side in ("p", "n") if slot[side]}
        else:
            continue
        for net in found & nets:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
    return {net: round(high - low, 6) for net, (low, high) in spans.items()}, columns


@dataclass(frozen=True, order=True)
class Cost:
    excess: int
    sites: int
    edges: int
    enable: float
    wire: float
    width: float = field(compare=False)

    def weight(self, site):
        return (EXCESS_WEIGHT * self.excess + SITE_WEIGHT * self.width / site + EDGE_WEIGHT * self.edges
                + LENGTH_WEIGHT * self.enable + WIRE_WEIGHT * self.wire)


class Placer:
    def __init__(self, ordered, geometry, ports, inputs, enable):
        self.ordered = ordered
        self.geometry = geometry
        self.ports = ports
        self.enable = set(enable)
        self.supplies = set(SUPPLY.values())
        self.nets = {net for sequence, _ in ordered for net in stage_nets(sequence)}

        # each stage is placed once in each flip, and a placement joins the pieces
        self.pieces = {}
        for index, (sequence, joined) in enumerate(ordered):
            for flip in (False, True):
                if flip:
                    sequence, joined = reverse(sequence), [True] + list(reversed(joined[1:]))
                slots = []
                add_stage(slots, sequence, joined, index)
                columns, gates = geometry.place(slots)
                places = iter(columns)
                centres = iter(place["left"] + place["length"] / 2 for place in gates)
                xs = [next(places) if slot["type"] == "diffusion" else next(centres) if slot["type"] == "gate" else None
                      for slot in slots]
                edges = (closed_edge(left_nets(sequence), sequence[0], inputs),
                         closed_edge(right_nets(sequence), sequence[-1], inputs))
                self.pieces[(index, flip)] = (slots, xs, edges)

    def cost(self, placement):
        # the pieces' own positions stand for those of the joined row, which may differ by the room that a
        # neighbour's higher finger asks beside a shared column
        slots, xs = [], []
        for key in placement:
            local, local_x, _ = self.pieces[tuple(key)]
            if slots and fits((slots[-1]["p"], slots[-1]["n"]), (local[0]["p"], local[0]["n"])):
                shared = dict(slots[-1])
                for side in ("p", "n"):
                    if shared[side] is None:
                        shared[side] = local[0][side]
                slots[-1] = shared
                base = xs[-1]
                local, local_x = local[1:], local_x[1:]
            elif slots:
                base = xs[-1] + self.geometry.pitch
                slots.append({"type": "break"})
                xs.append(None)
            else:
                base = 0.0
            slots += local
            xs += [None if x is None else base + x for x in local_x]

        spans = {}
        for slot, x in zip(slots, xs):
            if slot["type"] == "diffusion":
                found = (slot["p"], slot["n"])
            elif slot["type"] == "gate":
                found = [slot[side]["gate"] for side in ("p", "n") if slot[side]]
            else:
                continue
            for net in found:
                if net not in self.supplies:
                    low, high = spans.get(net, (x, x))
                    spans[net] = (min(low, x), max(high, x))
        edges = self.pieces[tuple(placement[0])][2][0] + self.pieces[tuple(placement[-1])][2][1]
        return Cost(excess(routing_demand(slots, self.geometry, self.ports)),
                    self.geometry.sites_for(self.geometry.first_column, xs[-1]), edges,
                    round(sum(high - low for net, (low, high) in spans.items() if net in self.enable), 6),
                    round(sum(high - low for low, high in spans.values()), 6), xs[-1])

    def least_sites(self):
        # every stage end that fits no end of another stage breaks the diffusion, unless it stands at an edge
        ends = [(index, self.pieces[(index, False)][0][k]) for index in range(len(self.ordered)) for k in (0, -1)]
        lonely = sum(1 for index, end in ends if not any(
            other != index and fits((end["p"], end["n"]), (slot["p"], slot["n"])) for other, slot in ends))
        width = sum(self.pieces[(index, False)][1][-1] for index in range(len(self.ordered)))
        breaks = -(-max(0, lonely - 2) // 2)
        return self.geometry.sites_for(self.geometry.first_column, width + breaks * self.geometry.pitch)

    def exact(self, placement):
        slots, _ = place_stages(self.ordered, placement)
        lengths, columns = net_lengths(slots, self.geometry, self.nets)
        edges = self.pieces[tuple(placement[0])][2][0] + self.pieces[tuple(placement[-1])][2][1]
        return Cost(excess(routing_demand(slots, self.geometry, self.ports)),
                    self.geometry.sites_for(self.geometry.first_column, columns[-1]), edges,
                    round(sum(length for net, length in lengths.items() if net in self.enable), 6),
                    round(sum(lengths.values()), 6), columns[-1])


def neighbour(placement, random):
    # a move flips one stage, or takes out a run of stages and puts it back elsewhere, as it was or reversed
    candidate = list(placement)
    kind = random.randrange(3)
    first = random.randrange(len(candidate))
    if kind == 0:
        index, flip = candidate[first]
        candidate[first] = (index, not flip)
        return candidate
    last = min(len(candidate), first + 1 + random.randrange(MOST_RUN))
    run = candidate[first:last]
    del candidate[first:last]
    if kind == 2:
        run = [(index, not flip) for index, flip in reversed(run)]
    place = random.randrange(len(candidate) + 1)
    candidate[place:place] = run
    return candidate


def search_placement(start, cost_of, seed, moves, site):
    # annealing that cools geometrically over a fixed count of moves, from a fixed seed
    random = Random(seed)
    placement, cost = list(start), cost_of(start)
    best, lowest = placement, cost
    if len(start) < 2:
        return best, lowest
    for move in range(moves):
        candidate = neighbour(placement, random)
        found = cost_of(candidate)
        rise = found.weight(site) - cost.weight(site)
        heat = TEMPERATURE * (COOLED / TEMPERATURE) ** (move / moves)
        if rise <= 0 or random.random() < math.exp(-rise / heat):
            placement, cost = candidate, found
            if found < lowest:
                best, lowest = candidate, found
    return best, lowest


def add_stage(slots, sequence, joined, index):
    share = bool(slots) and fits((slots[-1]["p"], slots[-1]["n"]), left_nets(sequence))
    added = 0
    if slots and not share:
        slots.append({"type": "break"})
        added = 1
    for position, column in enumerate(sequence):
        if position and not joined[position]:
            slots.append({"type": "break"})
        if (position == 0 and not share) or (position and not joined[position]):
            slots.append(diffusion(*left_nets([column])))

        # a side left empty by a one-sided column takes the net of the finger that follows
        for side, net in zip(("p", "n"), left_nets([column])):
            if slots[-1][side] is None:
                slots[-1][side] = net
        slots.append(gate(column, index))
        slots.append(diffusion(*right_nets([column])))
    return added


def stage_score(sequence, joined, geometry, ports):
    # tracks short at the columns of the stage drawn alone, then the most nets that pass one of its columns
    slots = []
    add_stage(slots, sequence, joined, 0)
    demand = routing_demand(slots, geometry, ports)
    return (excess(demand), max((need for need, _ in demand.values()), default=0))


def routing_demand(slots, geometry, ports):
    # slot indices stand for x, since only the order of columns and gates decides what passes
    supplies = set(SUPPLY.values())
    diffusions = [index for index, slot in enumerate(slots) if slot["type"] == "diffusion"]

    # a supply net in the other strip is routed to the columns that tie it to its rail
    crossed = {slots[index][side] for index in diffusions for side in ("p", "n")
               if slots[index][side] in supplies and slots[index][side] != SUPPLY[side]}
    spans = {}
    for index in diffusions:
        for side in ("p", "n"):
            net = slots[index][side]
            if net and (net not in supplies or net in crossed):
                spans.setdefault(net, []).append([index, index])

    # adjacent gates of one net are joined by poly, so their run is one span
    last = {}
    for index, slot in enumerate(slots):
        if slot["type"] != "gate":
            if slot["type"] == "break":
                last = {}
            continue
        following = {}
        for net in {slot[side]["gate"] for side in ("p", "n") if slot[side]}:
            if net in last:
                last[net][1] = index
            else:
                last[net] = [index, index]
                spans.setdefault(net, []).append(last[net])
            following[net] = last[net]
        last = following
    routed = {net for net, found in spans.items() if len(found) > 1 or net in ports}

    # a net passes a column between the end of its first span and the start of its last, unless one of its gate
    # runs covers the column
    passing = [0] * (len(slots) + 1)
    covered = set()
    bounds = {}
    for net in routed:
        found = spans[net]
        low, high = min(end for _, end in found), max(start for start, _ in found)
        if high - low < 2:
            continue
        bounds[net] = (low, high)
        passing[low + 1] += 1
        passing[high] -= 1
        for start, end in found:
            for index in range(max(start, low) + 1, min(end, high)):
                if slots[index]["type"] == "diffusion":
                    covered.add((net, index))
                    passing[index] -= 1
                    passing[index + 1] += 1

    # nets that pass each diffusion column in metal, and the tracks that cross it there, where a column with one
    # net in both strips joins them through the gap in Metal1 and so leaves the gap tracks no way across
    demand = {}
    count = 0
    position = 0
    rows = int(geometry.rules.metal2_rows)
    most = int(geometry.rules.most_tracks)
    for index in diffusions:
        while position <= index:
            count += passing[position]
            position += 1
        slot = slots[index]
        own = 0
        for net in {slot["p"], slot["n"]}:
            if net in bounds and bounds[net][0] < index < bounds[net][1] and (net, index) not in covered:
                own += 1
        linked = slot["p"] == slot["n"] and slot["p"] in routed
        free = sum(1 for side in ("p", "n") if slot[side] in (None, SUPPLY[side]) or slot[side] not in routed)
        demand[index] = (count - own, min(most, (0 if linked else len(geometry.gap_tracks)) + free + rows))
    return demand


def excess(demand):
    return sum(max(0, need - tracks) for need, tracks in demand.values())


def diffusion(p, n):
    return {"type": "diffusion", "p": p, "n": n}


def gate(column, stage):
    p, n = column
    entry = {"type": "gate", "stage": stage}
    for side, finger in (("p", p), ("n", n)):
        entry[side] = (
            {"device": finger.device, "gate": finger.gate, "width": finger.width, "length": finger.length}
            if finger else None
        )
    entry["split"] = bool(p and n and p.gate != n.gate)
    return entry


def check_connections(stick):
    cell = stick.get("cell", "?")
    try:
        devices = stick["devices"]
        slots = stick["slots"]
        found = {name: 0 for name in devices}
        for index, slot in enumerate(slots):
            kind = slot["type"]
            if kind == "diffusion":
                for side in ("p", "n"):
                    beside = [slots[k][side] for k in (index - 1, index + 1)
                              if 0 <= k < len(slots) and slots[k]["type"] == "gate"]
                    if slot[side] is not None and not any(beside):
                        raise StickError(
                            f"{cell}: diffusion column at slot {index} carries {side} net {slot[side]} "
                            f"with no {side} finger beside it"
                        )
                continue
            if kind == "break":
                continue
            if kind != "gate":
                raise StickError(f"{cell}: slot {index} is of unknown type {kind!r}")
            if not (0 < index < len(slots) - 1) or not all(
                slots[k]["type"] == "diffusion" for k in (index - 1, index + 1)
            ):
                raise StickError(f"{cell}: gate column at slot {index} has no diffusion column on each side")
            if not slot["p"] and not slot["n"]:
                raise StickError(f"{cell}: gate column at slot {index} holds no finger")
            for side in ("p", "n"):
                finger = slot[side]
                if not finger:
                    continue
                name = finger["device"]
                if name not in devices:
                    raise StickError(f"{cell}: slot {index} holds device {name}, which is not in the netlist")
                device = devices[name]
                channel = {slots[index - 1][side], slots[index + 1][side]}
                if device["kind"] != side:
                    raise StickError(f"{cell}: device {name} stands in the {side} strip but is of kind {device['kind']}")
                if finger["gate"] != device["gate"]:
                    raise StickError(
                        f"{cell}: device {name}: the stick diagram drives its gate from {finger['gate']}, "
                        f"the netlist from {device['gate']}"
                    )
                if channel != {device["drain"], device["source"]}:
                    shown = ", ".join(net or "nothing" for net in sorted(channel, key=str))
                    raise StickError(
                        f"{cell}: device {name}: the stick diagram joins its channel to {shown}, "
                        f"the netlist to {device['drain']}, {device['source']}"
                    )
                found[name] += 1
        for slot in slots:
            for side in ("p", "n"):
                finger = slot.get(side) if slot["type"] == "gate" else None
                if finger and abs(finger["length"] - devices[finger["device"]]["length"]) > 1e-9:
                    raise StickError(
                        f"{cell}: device {finger['device']}: the stick diagram has length {finger['length']:g} um, "
                        f"the netlist {devices[finger['device']]['length']:g} um"
                    )
        for name, device in devices.items():
            if found[name] != device["fingers"]:
                raise StickError(
                    f"{cell}: device {name}: the stick diagram holds {found[name]} fingers, "
                    f"the folding {device['fingers']}"
                )
    except (KeyError, TypeError, AttributeError) as error:
        raise StickError(f"{cell}: the stick diagram cannot be read: {error!r}") from None


def build(cell, geometry, enable=(), labels=(), margin=0):
    for port in SUPPLY.values():
        if port not in cell.ports:
            raise StickError(f"{cell.name}: the port {port} is missing")
    check_netlist(cell)
    check_bounds(cell, geometry)
    stages = stage_of(cell)
    fingers = fold(cell, geometry, stages)
    count = max(stages.values()) + 1

    # fewest sites before any search, since ordering a stage is exponential
    least = geometry.sites_for(geometry.first_column, (sum(n for n, _ in fingers.values()) // 2) * geometry.pitch)
    if least > geometry.rules.most_sites:
        raise StickError(f"{cell.name}: at least {least} sites, more than {int(geometry.rules.most_sites)}")

    ordered = []
    breaks = 0
    for index in range(count):
        devices = [d for d in cell.devices if stages[d.name] == index]
        columns = pair_columns(devices, fingers)
        kinds = len(set(columns))
        if kinds > geometry.rules.most_stage_kinds:
            raise StickError(
                f"{cell.name}: stage of {', '.join(d.name for d in devices)} has {kinds} kinds of "
                f"gate column, more than {int(geometry.rules.most_stage_kinds)}"
            )
        sequence, joined, inner = order_stage(columns, lambda order, joined: stage_score(order, joined, geometry, cell.ports),
                                              int(geometry.rules.most_order_candidates))
        breaks += inner
        ordered.append((sequence, joined))

    inputs = {d.gate for d in cell.devices} & set(cell.ports)
    inputs -= {net for d in cell.devices for net in (d.drain, d.source)}
    missing = sorted(set(enable) - {net for d in cell.devices for net in (d.gate, d.drain, d.source)})
    if missing:
        raise StickError(f"{cell.name}: the enable nets {', '.join(missing)} are not in the netlist")

    # the exhaustive order of a short cell, or the netlist order of a long one, is where the search starts
    r = geometry.rules
    start = arrange(ordered, r.most_ordered_stages, inputs)

    placer = Placer(ordered, geometry, cell.ports, inputs, enable)
    least = placer.least_sites()
    if least > r.most_sites:
        raise StickError(f"{cell.name}: {least} sites at least, more than {int(r.most_sites)}")
    placement, _ = search_placement(start, placer.cost, int(r.placement_seed), int(r.placement_moves), geometry.site)
    before, after = placer.exact(start), placer.exact(placement)
    if after.excess:
        raise StickError(
            f"{cell.name}: {after.excess} passing nets more than the tracks that cross their columns, "
            f"in the best order after {int(r.placement_moves)} moves"
        )
    slots, added = place_stages(ordered, placement)
    breaks += added
    lengths, columns = net_lengths(slots, geometry, set(enable))
    devices = geometry.sites_for(geometry.first_column, columns[-1])
    sites = devices + margin
    if sites > r.most_sites:
        raise StickError(f"{cell.name}: {sites} sites, more than {int(r.most_sites)}")

    stick = {
        "cell": cell.name,
        "ports": cell.ports,
        "supplies": SUPPLY,
        "devices": {
            d.name: {
                "kind": d.kind, "drain": d.drain, "gate": d.gate, "source": d.source,
                "width": d.width, "length": d.length,
                "fingers": fingers[d.name][0], "finger_width": fingers[d.name][1],
                "stage": stages[d.name],
            }
            for d in cell.devices
        },
        "slots": slots,
        "diffusion_columns": len(columns),
        "gate_columns": sum(1 for s in slots if s["type"] == "gate"),
        "breaks": breaks,
        "pitch": geometry.pitch,
        "device_sites": devices,
        "margin_sites": margin,
        "predicted_sites": sites,
        "predicted_width": round(sites * geometry.site, 6),
        "placement": {
            "before": vars(before),
            "after": vars(after),
            "enable": {net: lengths[net] for net in enable},
        },
        "labels": list(labels),
    }
    check_connections(stick)
    return stick


def cell_entry(path, name):
    if path is None:
        return (), (), 0
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StickError(f"cannot read the cell table {path}: {error}") from None
    entry = table.get(name, {})
    found = []
    for key in ("enable", "labels"):
        nets = entry.get(key, [])
        if not isinstance(nets, list) or not all(isinstance(net, str) for net in nets):
            raise StickError(f"{path}: {key} of {name} is not a list of net names")
        found.append(tuple(nets))
    margin = entry.get("margin", 0)
    if not isinstance(margin, int) or isinstance(margin, bool) or margin < 0:
        raise StickError(f"{path}: margin of {name} is not a whole number of sites")
    return found[0], found[1], margin


def svg(stick, geometry):
    r = geometry.rules
    scale = 100
    width = stick["predicted_width"] * scale
    height = r.row_height * scale
    x = geometry.first_column
    out = [
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{width:.0f}" height="{height + 40:.0f}" '
        f'font-family="sans-serif" font-size="11">',
        f'<rect x="0" y="20" width="{width:.0f}" height="{height:.0f}" fill="none" stroke="black"/>',
    ]

    def y(value):
        return 20 + (r.row_height - value) * scale

    for top, bottom, colour in ((r.pmos_top, r.pmos_bottom, "#e8c8c8"), (r.nmos_top, r.nmos_bottom, "#c8e8c8")):
        out.append(
            f'<rect x="0" y="{y(top):.1f}" width="{width:.0f}" height="{(top - bottom) * scale:.1f}" fill="{colour}"/>'
        )
    for slot in stick["slots"]:
        if slot["type"] == "diffusion":
            for side, level in (("p", (r.pmos_top + r.pmos_bottom) / 2), ("n", (r.nmos_top + r.nmos_bottom) / 2)):
                if slot[side]:
                    out.append(
                        f'<text x="{x * scale:.1f}" y="{y(level):.1f}" text-anchor="middle">{slot[side]}</text>'
                    )
            x += geometry.pitch / 2
        elif slot["type"] == "gate":
            for side, top, bottom in (("p", r.pmos_top, (r.nmos_top + r.pmos_bottom) / 2),
                                      ("n", (r.nmos_top + r.pmos_bottom) / 2, r.nmos_bottom)):
                if slot[side]:
                    out.append(
                        f'<line x1="{x * scale:.1f}" y1="{y(top):.1f}" x2="{x * scale:.1f}" y2="{y(bottom):.1f}" '
                        f'stroke="#c00000" stroke-width="4"/>'
                    )
            label = "/".join(dict.fromkeys(slot[side]["gate"] for side in ("p", "n") if slot[side]))
            out.append(
                f'<text x="{x * scale:.1f}" y="{y((r.nmos_top + r.pmos_bottom) / 2) + 4:.1f}" '
                f'text-anchor="middle" fill="#c00000">{label}</text>'
            )
            x += geometry.pitch / 2
        else:
            x += geometry.pitch / 2
    out.append(
        f'<text x="4" y="14">{stick["cell"]}: {stick["gate_columns"]} gate columns, '
        f'{stick["predicted_sites"]} sites</text>'
    )
    out.append("</svg>")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wisket.stick")
    parser.add_argument("cdl")
    parser.add_argument("cell")
    parser.add_argument("json")
    parser.add_argument("svg")
    parser.add_argument("--table", help="cell table whose entry for the cell may name enable nets and labels")
    args = parser.parse_args(argv)

    start = time.perf_counter()
    try:
        geometry = Geometry()
        cells = read_cdl(args.cdl)
        if args.cell not in cells:
            raise StickError(f"{args.cdl} has no subcircuit {args.cell}")
        enable, labels, margin = cell_entry(args.table, args.cell)
        stick = build(cells[args.cell], geometry, enable, labels, margin)
    except (StickError, NetlistError, GeometryError, RuleTableError) as error:
        print(f"wisket.stick: {error}", file=sys.stderr)
        return 1

    Path(args.json).parent.mkdir(parents=True, exist_ok=True)
    Path(args.json).write_text(json.dumps(stick, indent=1) + "\n")
    Path(args.svg).write_text(svg(stick, geometry))
    for line in roundings(stick):
        print(line)
    for when in ("before", "after"):
        cost = stick["placement"][when]
        print(f"{args.cell}: placement cost {when} the search: {cost['excess']} passing nets over the tracks, "
              f"{cost['sites']} sites, {cost['edges']} input edges closed, {cost['enable']:g} um of enable nets")
    for net, length in stick["placement"]["enable"].items():
        print(f"{args.cell}: enable net {net} spans {length:g} um")
    print(f"{args.cell}: {stick['gate_columns']} gate columns, {stick['predicted_sites']} sites predicted "
          f"({stick['device_sites']} of devices and {stick['margin_sites']} of margin), "
          f"in {time.perf_counter() - start:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
