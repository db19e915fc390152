import argparse
import copy
import json
import sys
import time
from pathlib import Path

import klayout.db as db

from wisket import route as tracks
from wisket.geometry import Geometry, GeometryError
from wisket.rules import RuleTableError
from wisket.shapes import Box, DrawError, nm
from wisket.stick import StickError, check_connections


MOST_ATTEMPTS = 8


class Plan:
    def __init__(self, geometry, stick, first_column):
        self.g = geometry
        self.r = geometry.rules
        self.stick = stick
        self.shapes = {"metal1": [], "gatpoly": [], "activ": [], "cont": [], "via1": [], "metal2": []}
        self.pins = {}
        self.rail_straps = {}
        self.first_column = first_column
        self.place_columns()
        self.width = nm(self.sites * geometry.site)
        self.add_rails()

    def place_columns(self):
        offsets, places = self.g.place(self.stick["slots"])
        heights = self.g.column_heights(self.stick["slots"])
        self.sites = self.g.sites_for(self.first_column, offsets[-1])
        self.columns, self.gates = [], []
        for index, slot in enumerate(self.stick["slots"]):
            if slot["type"] == "diffusion":
                self.columns.append(dict(slot, x=nm(self.first_column + offsets[len(self.columns)]),
                                         height=heights[index]))
            elif slot["type"] == "gate":
                place = places[len(self.gates)]
                self.gates.append(dict(slot, column=len(self.columns) - 1,
                                       edge=nm(self.first_column + place["left"]), length=nm(place["length"])))

        # a gate sits midway between its diffusion columns
        for gate in self.gates:
            gate["left"] = self.columns[gate["column"]]
            gate["right"] = self.columns[gate["column"] + 1]
            gate["x"] = gate["edge"] + gate["length"] // 2

    def add_rails(self):
        r = self.r
        for net, bottom, top in (("VSS", r.vss_rail_bottom, r.vss_rail_top), ("VDD", r.vdd_rail_bottom, r.vdd_rail_top)):
            box = Box(0, nm(bottom), self.width, nm(top))
            self.add("metal1", net, box)
            self.pins[net] = [box]

    def add(self, layer, net, box):
        self.shapes[layer].append((net, box))

    def conflict(self, layer, net, box, space):
        for other, shape in self.shapes[layer]:
            if other == net:
                continue
            if box.gap(shape) < nm(space):
                return True
        return False

    def inside(self, box):
        keep = nm(self.r.edge_keepout)
        return box.left >= keep and box.right <= self.width - keep

    def plain(self):
        # a supply net in the other strip must reach its rail, which only the track router draws
        wrong_side = any(column[side] in self.stick["supplies"].values() and column[side] != supply(self.stick, side)
                         for column in self.columns for side in ("p", "n"))
        return not wrong_side and all(
            gate["p"] and gate["n"] and not gate["split"]
            and nm(gate["p"]["length"]) == nm(gate["n"]["length"]) == nm(self.r.gate_length)
            for gate in self.gates
        )


def supply(stick, side):
    return stick["supplies"][side]


def nets_of(plan):
    nets = {}
    for column in plan.columns:
        for side in ("p", "n"):
            net = column[side]
            if net and net != supply(plan.stick, side):
                nets.setdefault(net, {"p": [], "n": [], "gates": []})[side].append(column["x"])
    for gate in plan.gates:
        for net in {gate[side]["gate"] for side in ("p", "n") if gate[side]}:
            nets.setdefault(net, {"p": [], "n": [], "gates": []})["gates"].append(gate["x"])
    return nets


def draw_template(plan, cell, layers):
    r = plan.r
    width = plan.width
    rect = lambda layer, l, b, rt, t: cell.shapes(layers[layer]).insert(db.Box(l, b, rt, t))

    rect("activ", 0, nm(r.ptap_bottom), width, nm(r.ptap_top))
    rect("activ", 0, nm(r.ntap_bottom), width, nm(r.ntap_top))
    half = nm(r.cont_size) // 2
    x = nm(r.tap_cont_offset)
    while x + half <= width:
        for bottom, top in ((r.ptap_bottom, r.ptap_top), (r.ntap_bottom, r.ntap_top)):
            middle = (nm(bottom) + nm(top)) // 2
            rect("cont", x - half, middle - half, x + half, middle + half)
        x += nm(r.tap_cont_pitch)

    rect("nwell", -nm(r.nwell_overhang), nm(r.nwell_bottom), width + nm(r.nwell_overhang), nm(r.nwell_top))
    rect("psd", -nm(r.psd_overhang), nm(r.psd_tap_bottom), width + nm(r.psd_overhang), nm(r.psd_tap_top))
    rect("psd", -nm(r.psd_overhang), nm(r.psd_bottom), width + nm(r.psd_overhang), nm(r.psd_top))
    rect("boundary", 0, 0, width, nm(r.row_height))


def strip_edges(plan, side, width):
    r = plan.r
    if side == "n":
        return nm(r.nmos_bottom), nm(r.nmos_bottom) + nm(width)
    return nm(r.pmos_top) - nm(width), nm(r.pmos_top)


def half_edges(gate, side):
    length = nm(gate[side]["length"])
    left = gate["edge"] + (gate["length"] - length) // 2
    return left, left + length


def draw_devices(plan):
    r, g = plan.r, plan.g
    half_diffusion = nm(g.diffusion_half)
    bottom_end = nm(r.nmos_bottom) - nm(r.poly_endcap)
    top_end = nm(r.pmos_top) + nm(r.poly_endcap)
    middle = (nm(g.gate_contact[0]) + nm(g.gate_contact[1])) // 2

    # a column beside a finger narrower than a contact widens to take one
    for column in plan.columns:
        for side in ("p", "n"):
            if column["height"][side]:
                bottom, top = strip_edges(plan, side, column["height"][side])
                plan.add("activ", None, Box(column["x"] - half_diffusion, bottom, column["x"] + half_diffusion, top))

    for gate in plan.gates:
        for side in ("p", "n"):
            if gate[side]:
                bottom, top = strip_edges(plan, side, gate[side]["width"])
                plan.add("activ", None, Box(gate["left"]["x"] - half_diffusion, bottom,
                                            gate["right"]["x"] + half_diffusion, top))

        # each half runs to the far end of the gap, to its strap or to the other half
        if gate["p"] and gate["n"] and not gate["split"] and half_edges(gate, "p") == half_edges(gate, "n"):
            left, right = half_edges(gate, "p")
            plan.add("gatpoly", gate["p"]["gate"], Box(left, bottom_end, right, top_end))
            continue
        if gate["p"] and gate["n"] and not gate["split"]:
            n_reach, p_reach = middle, middle
        elif gate["p"] and gate["n"]:
            n_reach, p_reach = nm(g.low_strap[1]), nm(g.high_strap[0])
        else:
            n_reach, p_reach = nm(g.high_strap[1]), nm(g.low_strap[0])
        if gate["n"]:
            left, right = half_edges(gate, "n")
            plan.add("gatpoly", gate["n"]["gate"], Box(left, bottom_end, right, n_reach))
        if gate["p"]:
            left, right = half_edges(gate, "p")
            plan.add("gatpoly", gate["p"]["gate"], Box(left, p_reach, right, top_end))


def draw_contacts(plan, nets, bars=True):
    r, g = plan.r, plan.g
    straps = {}
    half = nm(r.cont_size) // 2
    endcap = nm(r.metal1_cont_endcap)
    for column in plan.columns:
        for side in ("p", "n"):
            net = column[side]
            if not net:
                continue
            bottom, top = strip_edges(plan, side, column["height"][side])
            is_supply = net == supply(plan.stick, side)
            if not is_supply and not needs_contact(nets[net]):
                continue
            rows = g.supply_rows[side] if is_supply else g.rows[side]
            rows = [row for row in rows
                    if nm(row[0]) - nm(r.activ_cont_enclosure) >= bottom
                    and nm(row[1]) + nm(r.activ_cont_enclosure) <= top]
            if not rows:
                raise DrawError(f"{plan.stick['cell']}: no contact fits the {side} column of {net}")
            for low, high in rows:
                plan.add("cont", net, Box(column["x"] - half, nm(low), column["x"] + half, nm(high)))
            low = min(nm(row[0]) for row in rows) - endcap
            high = max(nm(row[1]) for row in rows) + endcap
            if is_supply and side == "n":
                low = nm(r.vss_rail_bottom)
            elif is_supply:
                high = nm(r.vdd_rail_top)
            elif bars and side == "n":
                high = max(high, nm(g.bar["n"][1]))
            elif bars:
                low = min(low, nm(g.bar["p"][0]))
            box = Box(column["x"] - half, low, column["x"] + half, high)
            plan.add("metal1", net, box)
            if not is_supply:
                straps.setdefault(net, []).append(box)
            else:
                plan.rail_straps.setdefault(net, []).append(box)
    return straps


def needs_contact(info):
    return len(info["p"]) + len(info["n"]) > 1 or bool(info["gates"]) or info.get("port", False)


def candidates(plan, middle):
    step = nm(plan.g.grid)
    span = plan.width
    for offset in range(0, span, step):
        for x in (middle + offset, middle - offset) if offset else (middle,):
            if 0 < x < plan.width:
                yield x


def try_net(plan, net, info, spine, pin=None):
    r, g = plan.r, plan.g
    half = nm(r.metal1_width) // 2
    shapes = []

    # vertical link or pin
    if pin is not None:
        shapes.append(("metal1", Box(*pin)))
    if spine is not None and (info["p"] and info["n"] or info["gates"] or pin is None):
        low = nm(g.link[0]) if info["n"] else nm(g.strap[0])
        high = nm(g.link[1]) if info["p"] else nm(g.strap[1])
        if pin is None or info["p"] or info["n"]:
            shapes.append(("metal1", Box(spine - half, low, spine + half, high)))

    # bars in each strip
    for side in ("p", "n"):
        xs = info[side]
        if not xs:
            continue
        points = xs + ([spine] if spine is not None else [])
        if len(points) > 1:
            bottom, top = g.bar[side]
            shapes.append(("metal1", Box(min(points) - half, nm(bottom), max(points) + half, nm(top))))

    # gate strap and its contact
    if info["gates"]:
        pad = nm(g.poly_pad_half)
        gate_half = nm(r.gate_length) // 2
        left = min(spine - pad, min(info["gates"]) - gate_half)
        right = max(spine + pad, max(info["gates"]) + gate_half + nm(r.gate_length) % 2)
        shapes.append(("gatpoly", Box(left, nm(g.strap[0]), right, nm(g.strap[1]))))
        contact = nm(r.cont_size) // 2
        shapes.append(("cont", Box(spine - contact, nm(g.gate_contact[0]),
                                   spine + contact, nm(g.gate_contact[1]))))
        shapes.append(("metal1", Box(spine - contact - nm(r.metal1_cont_endcap), nm(g.gate_contact[0]),
                                     spine + contact + nm(r.metal1_cont_endcap), nm(g.gate_contact[1]))))

    for layer, box in shapes:
        if layer == "cont":
            continue
        space = r.metal1_space if layer == "metal1" else r.poly_space
        if not plan.inside(box) or plan.conflict(layer, net, box, space):
            return None
    return shapes


def commit(plan, net, shapes):
    for layer, box in shapes:
        plan.add(layer, net, box)


def route(plan, nets):
    r, g = plan.r, plan.g
    ports = plan.stick["ports"]
    inputs = [n for n in nets if n in ports and not nets[n]["p"] and not nets[n]["n"]]
    outputs = [n for n in nets if n in ports and n not in inputs]
    inner = [n for n in nets if n not in ports]
    tracks = [k * nm(r.metal2_pitch) for k in range(1, plan.sites)]
    landing = nm(g.landing_half)

    for net in inputs:
        info = nets[net]
        first = min(info["gates"])
        for track in sorted(tracks, key=lambda t: (t > first, abs(t - first))):
            pin = (track - landing, nm(g.input_pin[0]), track + landing, nm(g.input_pin[1]))
            shapes = try_net(plan, net, info, track, pin)
            if shapes:
                commit(plan, net, shapes)
                plan.pins[net] = [Box(*pin)]
                break
        else:
            raise DrawError(f"{plan.stick['cell']}: no track for the input pin {net}")

    for net in inner:
        info = nets[net]
        if not needs_contact(info):
            continue
        middle = min(info["gates"]) if info["gates"] else min(info["p"] + info["n"])
        for x in candidates(plan, middle):
            shapes = try_net(plan, net, info, x)
            if shapes:
                commit(plan, net, shapes)
                break
        else:
            raise DrawError(f"{plan.stick['cell']}: no room to join the net {net}")

    for net in outputs:
        info = nets[net]
        half = nm(r.metal1_width) // 2
        placed = False
        columns = sorted(set(info["p"]) & set(info["n"])) or sorted(info["p"] + info["n"])
        for track in tracks:
            for x in columns:
                if abs(track - x) > half + landing:
                    continue
                pin = (min(x - half, track - landing), nm(g.link[0]),
                       max(x + half, track + landing), nm(g.link[1]))
                shapes = try_net(plan, net, info, x, pin)
                if shapes:
                    commit(plan, net, shapes)
                    plan.pins[net] = [Box(*pin)]
                    placed = True
                    break
            if placed:
                break
        if not placed:
            raise DrawError(f"{plan.stick['cell']}: no track for the output pin {net}")


def plan_cell(stick, geometry):
    check_connections(stick)
    step = geometry.grid
    start = geometry.first_column
    tried = []
    for index in range(int(round(geometry.site / step)) + 1):
        first = round(start + index * step, 6)
        plan = Plan(geometry, stick, first)
        if not plan.plain():
            break
        nets = nets_of(plan)
        for net in nets:
            nets[net]["port"] = net in stick["ports"]
        try:
            draw_devices(plan)
            draw_contacts(plan, nets)
            route(plan, nets)
        except DrawError as error:
            tried.append(str(error))
            continue
        return plan

    # cells that the bar routing cannot close go to the track router at the predicted width, the first column
    # moving where the routing fails near an edge, and a site of room going in where it fails further in
    stick = copy.deepcopy(stick)
    steps = range(0, int(round(geometry.site / step)) + 1, nm(geometry.rules.first_column_step) // nm(step))
    shifts = [round(start + index * step, 6) for index in steps]
    least = min(Plan(geometry, stick, first).sites for first in shifts)
    shift = 0
    for _ in range(MOST_ATTEMPTS):
        plan = Plan(geometry, stick, shifts[shift])
        try:
            terminals = track_terminals(plan)
            plan.negotiation = tracks.route(plan, terminals, tracks.first_order(plan, terminals))
            return plan
        except tracks.RouteError as error:
            tried.append(str(error))
            places = error.places
        except DrawError as error:
            tried.append(str(error))
            places = []
        edge = nm(2 * geometry.site)
        inner = [x for x in places if edge < x < plan.width - edge]
        following = [index for index in range(shift + 1, len(shifts))
                     if Plan(geometry, stick, shifts[index]).sites == least]
        if following and len(inner) * 2 <= len(places):
            shift = following[0]
        elif places:
            add_room(stick, geometry, [(x - nm(plan.first_column)) / 1000 for x in inner or places])
            least = min(Plan(geometry, stick, first).sites for first in shifts)
            shift = 0
        else:
            break
    raise DrawError(tried[-1] if tried else f"{stick['cell']}: nothing to draw")


def add_room(stick, geometry, places):
    offsets, _ = geometry.place(stick["slots"])
    diffusions = [index for index, slot in enumerate(stick["slots"]) if slot["type"] == "diffusion"]

    # the room goes beside the column where most of the shared places lie
    count = {}
    for place in places:
        left = [k for k, x in enumerate(offsets) if x <= place + 1e-9] or [0]
        count[left[-1]] = count.get(left[-1], 0) + 1
    column = max(sorted(count), key=lambda k: count[k])

    # room after the last column would widen nothing between columns, so it goes before it
    column = max(0, min(column, len(offsets) - 2))
    slot = stick["slots"][diffusions[column]]
    slot["room"] = round(slot.get("room", 0.0) + geometry.site, 6)
    stick.setdefault("added_room", []).append(round(offsets[column], 6))


def track_terminals(plan):
    nets = nets_of(plan)
    for net in nets:
        nets[net]["port"] = net in plan.stick["ports"]
    draw_devices(plan)
    straps = draw_contacts(plan, nets, bars=False)
    return tracks.terminals_of(plan, straps)


def write(plan, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(plan.stick["cell"])
    layers = {name: layout.layer(*r_layer) for name, r_layer in
              ((n, plan.r.layer(n)) for n in
               ("activ", "gatpoly", "cont", "psd", "nwell", "metal1", "metal1_pin", "metal1_text",
                "via1", "metal2", "boundary"))}

    draw_template(plan, cell, layers)
    for layer in ("activ", "gatpoly", "metal1", "cont", "via1", "metal2"):
        region = db.Region()
        for _, box in plan.shapes[layer]:
            region.insert(box.db())
        if layer not in ("cont", "via1"):
            region.merge()
        cell.shapes(layers[layer]).insert(region)
    for net, boxes in plan.pins.items():
        for box in boxes:
            cell.shapes(layers["metal1_pin"]).insert(box.db())
        box = boxes[0]
        cell.shapes(layers["metal1_text"]).insert(
            db.Text(net, db.Trans((box.left + box.right) // 2, (box.bottom + box.top) // 2))
        )

    # inner nets that the benches read are named by a label on their largest piece of Metal1
    for net in plan.stick.get("labels", []):
        boxes = [box for owner, box in plan.shapes["metal1"] if owner == net]
        if not boxes:
            raise DrawError(f"{plan.stick['cell']}: the labelled net {net} has no Metal1")
        box = max(boxes, key=lambda box: ((box.right - box.left) * (box.top - box.bottom), -box.left))
        cell.shapes(layers["metal1_text"]).insert(
            db.Text(net, db.Trans((box.left + box.right) // 2, (box.bottom + box.top) // 2))
        )
    merged = db.Region(cell.shapes(layers["metal1"])).merged()
    cell.shapes(layers["metal1"]).clear()
    cell.shapes(layers["metal1"]).insert(merged)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wisket.draw")
    parser.add_argument("stick")
    parser.add_argument("gds")
    args = parser.parse_args(argv)

    start = time.perf_counter()
    try:
        geometry = Geometry()
        stick = json.loads(Path(args.stick).read_text())
        plan = plan_cell(stick, geometry)
        write(plan, args.gds)
    except (DrawError, StickError, GeometryError, RuleTableError, OSError, json.JSONDecodeError) as error:
        print(f"wisket.draw: {error}", file=sys.stderr)
        return 1
    for x in plan.stick.get("added_room", []):
        print(f"{stick['cell']}: a site of room added beside the column at x = {x + plan.first_column:g} um, "
              f"where the routing failed")
    rounds = f", routed in {plan.negotiation.rounds_taken} rounds" if hasattr(plan, "negotiation") else ""
    print(f"{stick['cell']}: {plan.sites} sites, first column at {plan.first_column} um{rounds}, "
          f"in {time.perf_counter() - start:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
