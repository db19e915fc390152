import heapq
from collections import deque

import klayout.db as db
import numpy as np

from wisket.shapes import Box, DrawError, nm

STEP = 40
VIA_COST = 1000


class RouteError(DrawError):
    def __init__(self, message, net):
        super().__init__(message)
        self.net = net


class Run:
    def __init__(self, net, kind, gates):
        self.net = net
        self.kind = kind
        self.gates = gates


class Terminal:
    def __init__(self, name, fixed=None, options=None, pin=False):
        self.name = name
        self.fixed = fixed or []
        self.options = options or []
        self.pin = pin


def runs_of(plan):
    parts = []
    for index, gate in enumerate(plan.gates):
        if gate["p"] and gate["n"] and not gate["split"]:
            keys = [("full", gate["p"]["gate"])]
        elif gate["p"] and gate["n"]:
            keys = [("p", gate["p"]["gate"]), ("n", gate["n"]["gate"])]
        elif gate["p"]:
            keys = [("p alone", gate["p"]["gate"])]
        else:
            keys = [("n alone", gate["n"]["gate"])]
        parts.append(keys)

    runs = []
    open_runs = {}
    for index, keys in enumerate(parts):
        adjacent = index > 0 and plan.gates[index]["column"] == plan.gates[index - 1]["column"] + 1
        following = {}
        for key in keys:
            if adjacent and key in open_runs:
                open_runs[key].gates.append(plan.gates[index])
                following[key] = open_runs[key]
            else:
                run = Run(key[1], key[0], [plan.gates[index]])
                runs.append(run)
                following[key] = run
        open_runs = following
    return runs


def strap_band(plan, run):
    g = plan.g
    if run.kind == "n":
        return nm(g.low_strap[0]), nm(g.low_strap[1])
    if run.kind == "p":
        return nm(g.high_strap[0]), nm(g.high_strap[1])
    middle = (nm(g.gate_contact[0]) + nm(g.gate_contact[1])) // 2
    half = nm(plan.r.gate_length) // 2
    return middle - half, middle + half


def run_extent(run):
    side = "n" if run.kind.startswith("n") else "p"
    lefts, rights = [], []
    for gate in run.gates:
        sides = ("p", "n") if run.kind == "full" else (side,)
        for each in sides:
            length = nm(gate[each]["length"])
            left = gate["edge"] + (gate["length"] - length) // 2
            lefts.append(left)
            rights.append(left + length)
    return min(lefts), max(rights)


def draw_straps(plan, runs):
    for run in runs:
        if len(run.gates) < 2 and run.kind != "n" and run.kind != "p":
            continue
        left, right = run_extent(run)
        bottom, top = strap_band(plan, run)
        plan.add("gatpoly", run.net, Box(left, bottom, right, top))


def pad_options(plan, run):
    r, g = plan.r, plan.g
    pad = nm(g.poly_pad) // 2
    contact = nm(r.cont_size) // 2
    endcap = nm(r.metal1_cont_endcap)
    levels = {"n": ["low"], "p": ["high"]}.get(run.kind, ["low", "middle", "high"])
    left, right = run_extent(run)
    reach = 2 * nm(g.pitch)
    band = strap_band(plan, run)
    options = []
    places = set(range((left - reach) // STEP * STEP, right + reach + 1, STEP))

    # the widened end column of a split run leaves no slack, so its exact places are tried too
    space = nm(r.poly_space)
    places |= {left - space - pad, right + space + pad}
    for x in sorted(places):
        for level in levels:
            low, high = (nm(v) for v in g.contact_levels[level])
            middle = (low + high) // 2
            pad_box = Box(x - pad, middle - pad, x + pad, middle + pad)
            shapes = [("gatpoly", pad_box)]
            if x + pad < left or x - pad > right or run.kind in ("n", "p"):
                bottom, top = band if run.kind in ("n", "p") else (pad_box.bottom, pad_box.top)
                shapes.append(("gatpoly", Box(min(x, left), bottom, max(x, right), top)))
            shapes.append(("cont", Box(x - contact, low, x + contact, high)))
            shapes.append(("metal1", Box(x - contact, low - endcap, x + contact, high + endcap)))
            options.append(shapes)
    return options


def pin_options(plan):
    r, g = plan.r, plan.g
    half = nm(g.landing_half)
    end = nm(g.landing_end)
    space = nm(r.metal1_space)
    lowest = nm(r.vss_rail_top) + space
    highest = nm(r.vdd_rail_bottom) - space
    tracks = [k * nm(r.metal1_pitch) for k in range(int(r.row_height / r.metal1_pitch) + 1)]
    pairs = [(a, b) for a, b in zip(tracks, tracks[1:]) if a - end >= lowest and b + end <= highest]
    options = []
    for k in range(1, plan.sites):
        x = k * nm(r.metal2_pitch)
        for a, b in pairs:
            options.append([("metal1", Box(x - half, a - end, x + half, b + end))])
    return options


class Router:
    def __init__(self, plan, marks=()):
        self.plan = plan
        r = plan.r
        self.half = nm(r.metal1_width) // 2
        self.space = {"metal1": nm(r.metal1_space), "gatpoly": nm(r.poly_space)}
        keep = nm(r.edge_keepout)
        lowest, highest = keep + self.half, plan.width - keep - self.half
        marks = set(marks) | {column["x"] for column in plan.columns}
        marks |= {k * nm(r.metal2_pitch) for k in range(1, plan.sites)}
        xs = set(range(-(-lowest // STEP) * STEP, highest + 1, STEP))
        xs |= {x for x in marks if lowest <= x <= highest}
        self.xs = np.array(sorted(xs))
        self.ys = np.arange(0, nm(r.row_height) + 1, STEP)
        self.nx, self.ny = len(self.xs), len(self.ys)
        self.metal2_half = nm(r.metal2_width) // 2
        self.space["metal2"] = nm(r.metal2_space)
        self.space["via1"] = nm(r.via1_space)
        via = nm(r.via1_size) // 2
        self.via = via
        self.landing1 = (via + nm(r.metal1_via1_enclosure), via + nm(r.metal1_via1_endcap))
        self.landing2 = (via + nm(r.metal2_via_enclosure), via + nm(r.metal2_via1_endcap))

    def blocked(self, net, layer="metal1", half_x=None, half_y=None, shapes=None):
        grid = np.zeros((self.ny, self.nx), dtype=bool)
        space = self.space[layer]
        half_x = self.half if half_x is None else half_x
        half_y = half_x if half_y is None else half_y
        for other, box in (self.plan.shapes[layer] if shapes is None else shapes):
            if other == net and layer != "via1":
                continue
            columns = np.nonzero((self.xs > box.left - space - half_x) & (self.xs < box.right + space + half_x))[0]
            rows = np.nonzero((self.ys > box.bottom - space - half_y) & (self.ys < box.top + space + half_y))[0]
            if not len(columns) or not len(rows):
                continue
            xs, ys = self.xs[columns], self.ys[rows]
            dx = np.maximum(np.maximum(box.left - (xs + half_x), (xs - half_x) - box.right), 0)
            dy = np.maximum(np.maximum(box.bottom - (ys + half_y), (ys - half_y) - box.top), 0)
            near = dy[:, None] ** 2 + dx[None, :] ** 2 < space ** 2
            grid[rows[0]:rows[-1] + 1, columns[0]:columns[-1] + 1] |= near
        return grid.ravel()

    def second_layer(self, net):
        r = self.plan.r
        keep = nm(r.edge_keepout)
        inside = np.zeros((self.ny, self.nx), dtype=bool)
        inside[:, (self.xs - self.metal2_half >= keep) & (self.xs + self.metal2_half <= self.plan.width - keep)] = True
        inside = inside.ravel()
        pins = [(owner, box) for owner, boxes in self.plan.pins.items() for box in boxes if owner != net]
        free2 = inside & ~self.blocked(net, "metal2", self.metal2_half)
        free2 &= ~self.blocked(net, "metal2", self.metal2_half, shapes=pins)
        vias = inside & ~self.blocked(net, "metal1", *self.landing1)
        vias &= ~self.blocked(net, "metal2", *self.landing2)
        vias &= ~self.blocked(net, "via1", self.via)
        vias &= ~self.blocked(net, "metal2", *self.landing2, shapes=pins)
        return free2, vias

    def search_two(self, free, free2, vias, sources, targets):
        count = self.nx * self.ny
        nx = self.nx
        distance = {index: 0 for index in sources}
        parent = {index: None for index in sources}
        heap = [(0, index) for index in sources]
        heapq.heapify(heap)
        while heap:
            cost, node = heapq.heappop(heap)
            if cost > distance[node]:
                continue
            if node < count and node in targets:
                path = [node]
                while parent[path[-1]] is not None:
                    path.append(parent[path[-1]])
                return path
            layer, index = divmod(node, count)
            open_map = free if layer == 0 else free2
            row, column = divmod(index, nx)
            steps = [(index + 1, column + 1 < nx), (index - 1, column > 0),
                     (index + nx, row + 1 < self.ny), (index - nx, row > 0)]
            moves = [(layer * count + i, 1) for i, ok in steps if ok and open_map[i]]
            if vias[index] and free[index] and free2[index] and self.far_from_via(parent, node):
                moves.append(((1 - layer) * count + index, VIA_COST))
            for following, step in moves:
                total = cost + step
                if total < distance.get(following, total + 1):
                    distance[following] = total
                    parent[following] = node
                    heapq.heappush(heap, (total, following))
        return None

    def touching(self, boxes, free):
        # a wire joins a shape only with its full width, so that no neck narrower than a wire is left
        found = set()
        half = self.half
        for box in boxes:
            within_x = (self.xs - half >= box.left) & (self.xs + half <= box.right)
            across_x = (self.xs - half < box.right) & (self.xs + half > box.left)
            within_y = (self.ys - half >= box.bottom) & (self.ys + half <= box.top)
            across_y = (self.ys - half < box.top) & (self.ys + half > box.bottom)
            join = (within_y[:, None] & across_x[None, :]) | (across_y[:, None] & within_x[None, :])
            for index in np.nonzero(join.ravel() & free)[0]:
                found.add(int(index))
        return found

    def feasible(self, net, shapes):
        plan = self.plan
        for layer, box in shapes:
            if layer == "cont":
                continue
            if not plan.inside(box) or plan.conflict(layer, net, box, self.space[layer] / 1000):
                return False
        return True

    def search(self, free, sources, targets):
        parent = {index: None for index in sources}
        queue = deque(sources)
        nx = self.nx
        while queue:
            index = queue.popleft()
            if index in targets:
                path = [index]
                while parent[path[-1]] is not None:
                    path.append(parent[path[-1]])
                return path
            row, column = divmod(index, nx)
            for step, ok in ((1, column + 1 < nx), (-1, column > 0), (nx, row + 1 < self.ny), (-nx, row > 0)):
                following = index + step
                if ok and free[following] and following not in parent:
                    parent[following] = index
                    queue.append(following)
        return None

    def far_from_via(self, parent, node):
        count = self.nx * self.ny
        step = node
        while parent[step] is not None and parent[step] // count == node // count:
            step = parent[step]
        if parent[step] is None:
            return True
        here, there = node % count, step % count
        dx = int(self.xs[here % self.nx]) - int(self.xs[there % self.nx])
        dy = int(self.ys[here // self.nx]) - int(self.ys[there // self.nx])
        return dx * dx + dy * dy >= (2 * self.via + self.space["via1"]) ** 2

    def wire(self, net, path):
        count = self.nx * self.ny
        pieces, layer = [[]], path[0] // count
        for node in path:
            if node // count != layer:
                self.via_at(net, node % count)
                pieces.append([])
                layer = node // count
            pieces[-1].append((layer, node % count))
        for piece in pieces:
            name = "metal1" if piece[0][0] == 0 else "metal2"
            self.segments(net, [index for _, index in piece], name)

    def via_at(self, net, index):
        x, y = int(self.xs[index % self.nx]), int(self.ys[index // self.nx])
        via = self.via
        self.plan.add("via1", net, Box(x - via, y - via, x + via, y + via))
        self.plan.add("metal1", net, Box(x - self.landing1[0], y - self.landing1[1], x + self.landing1[0], y + self.landing1[1]))
        self.plan.add("metal2", net, Box(x - self.landing2[0], y - self.landing2[1], x + self.landing2[0], y + self.landing2[1]))

    def segments(self, net, path, layer):
        half = self.half if layer == "metal1" else self.metal2_half
        points = [(int(self.xs[i % self.nx]), int(self.ys[i // self.nx])) for i in path]
        start = 0
        for end in range(1, len(points) + 1):
            if end == len(points) or (
                points[end][0] != points[start][0] and points[end][1] != points[start][1]
            ):
                run = points[start:end]
                xs = [p[0] for p in run]
                ys = [p[1] for p in run]
                self.plan.add(layer, net, Box(min(xs) - half, min(ys) - half, max(xs) + half, max(ys) + half))
                start = end - 1
        if len(points) == 1:
            x, y = points[0]
            self.plan.add(layer, net, Box(x - half, y - half, x + half, y + half))

    def commit(self, net, terminal, shapes):
        for layer, box in shapes:
            self.plan.add(layer, net, box)
        if terminal.pin:
            self.plan.pins[net] = [box for layer, box in shapes if layer == "metal1"]

    def route_net(self, net, terminals):
        free = ~self.blocked(net)
        choices = []
        for terminal in terminals:
            if terminal.fixed:
                nodes = self.touching([box for _, box in terminal.fixed], free)
                if not nodes:
                    raise RouteError(f"{self.plan.stick['cell']}: {terminal.name} of {net} has no free access", net)
                choices.append([(None, nodes)])
            else:
                options = []
                for shapes in terminal.options:
                    if self.feasible(net, shapes):
                        nodes = self.touching([box for layer, box in shapes if layer == "metal1"], free)
                        if nodes:
                            options.append((shapes, nodes))
                if not options:
                    raise RouteError(f"{self.plan.stick['cell']}: no room for {terminal.name} of {net}", net)
                choices.append(options)

        order = sorted(range(len(terminals)), key=lambda k: bool(terminals[k].options))
        first = order[0]
        start = {}
        for option, (_, nodes) in enumerate(choices[first]):
            for node in nodes:
                start.setdefault(node, option)
        tree = set(start)
        second = None
        started = choices[first][0][0] is None
        pending = set(order[1:])
        while pending:
            targets = {}
            for k in pending:
                for option, (_, nodes) in enumerate(choices[k]):
                    for node in nodes:
                        targets.setdefault(node, (k, option))
            path = self.search(free, list(tree), targets)
            if path is None:
                if second is None:
                    second = self.second_layer(net)
                path = self.search_two(free, *second, list(tree), targets)
            if path is None:
                names = ", ".join(terminals[k].name for k in sorted(pending))
                raise RouteError(f"{self.plan.stick['cell']}: Metal1 and Metal2 cannot join {names} of {net}", net)
            if not started:
                shapes, nodes = choices[first][start[path[-1]]]
                self.commit(net, terminals[first], shapes)
                tree = set(nodes)
                started = True
            k, option = targets[path[0]]
            shapes, nodes = choices[k][option]
            if shapes is not None:
                self.commit(net, terminals[k], shapes)
            self.wire(net, path)
            if any(node >= self.nx * self.ny for node in path):
                second = None
            tree |= nodes | {node for node in path if node < self.nx * self.ny}
            pending.discard(k)
        if not started:
            self.commit(net, terminals[first], choices[first][0][0])


def close_gaps(plan, layer, space):
    nets = {}
    for net, box in plan.shapes[layer]:
        nets.setdefault(net, db.Region()).insert(box.db())
    half = space // 2
    for net, region in nets.items():
        if net is None:
            continue
        region.merge()
        filled = region.sized(half, half, 2).sized(-half, -half, 2) - region
        for polygon in filled.each():
            for part in polygon.decompose_trapezoids(db.Polygon.TD_simple):
                box = part.bbox()
                plan.add(layer, net, Box(box.left, box.bottom, box.right, box.top))


def grow_small(plan, layer, width, area):
    least = area * 1e6
    nets = {}
    for net, box in plan.shapes[layer]:
        nets.setdefault(net, db.Region()).insert(box.db())
    for net, region in nets.items():
        for polygon in region.merged().each():
            if polygon.area() >= least - 1e-6:
                continue

            # a short piece is lengthened along its longer side, which keeps it one wire wide
            box = polygon.bbox()
            if box.height() >= box.width():
                need = -(-int(least - polygon.area()) // (10 * box.width())) * 10
                grown = Box(box.left, box.bottom - need // 2, box.right, box.top + need // 2)
            else:
                need = -(-int(least - polygon.area()) // (10 * box.height())) * 10
                grown = Box(box.left - need // 2, box.bottom, box.right + need // 2, box.top)
            plan.add(layer, net, grown)


def check_layer(plan, layer, space, width):
    cell = plan.stick["cell"]
    nets = {}
    for net, box in plan.shapes[layer]:
        nets.setdefault(net, db.Region()).insert(box.db())
    merged = db.Region()
    for region in nets.values():
        merged += region
    merged.merge()
    for polygon in merged.each():
        owners = [net for net, region in nets.items()
                  if not region.interacting(db.Region(polygon)).is_empty()]
        if len(owners) > 1:
            raise DrawError(f"{cell}: {layer} joins the nets {sorted(map(str, owners))}")
    if not merged.space_check(space).is_empty():
        box = merged.space_check(space).bbox()
        raise DrawError(f"{cell}: {layer} shapes nearer than {space} nm near {box}")
    if not merged.width_check(width).is_empty():
        box = merged.width_check(width).bbox()
        raise DrawError(f"{cell}: {layer} narrower than {width} nm near {box}")
    return merged


def terminals_of(plan, straps):
    runs = runs_of(plan)
    draw_straps(plan, runs)

    cell = plan.stick["cell"]
    ports = plan.stick["ports"]
    supplies = set(plan.stick["supplies"].values())
    terminals = {}
    for run in runs:
        if run.net in supplies:
            raise DrawError(f"{cell}: a gate on {run.net} is not drawn yet")
        terminals.setdefault(run.net, []).append(
            Terminal(f"the gates at x = {run.gates[0]['x'] / 1000:g} um", options=pad_options(plan, run))
        )
    for net, boxes in straps.items():
        for box in boxes:
            terminals.setdefault(net, []).append(
                Terminal(f"the column at x = {(box.left + box.right) / 2000:g} um", fixed=[("metal1", box)])
            )
    for net in terminals:
        if net in ports:
            terminals[net].append(Terminal("the pin", options=pin_options(plan), pin=True))
    for port in ports:
        if port not in supplies and port not in terminals:
            raise DrawError(f"{cell}: the port {port} reaches no device")
    return terminals


def first_order(plan, terminals):
    ports = plan.stick["ports"]
    return sorted(terminals, key=lambda net: (net not in ports, -len(terminals[net])))


def route(plan, terminals, order, early=()):
    r = plan.r
    marks = {(box.left + box.right) // 2 for options in terminals.values() for terminal in options
             for shapes in terminal.options for layer, box in shapes if layer == "metal1"}
    router = Router(plan, marks)

    # pins have many places, so nets are joined before pins are placed, except a net that failed before
    for net in order:
        if net in early and len(terminals[net]) > 1:
            router.route_net(net, terminals[net])
    for net in order:
        inner = [t for t in terminals[net] if not t.pin]
        if net not in early and len(inner) > 1:
            router.route_net(net, inner)
    for net in order:
        pins = [t for t in terminals[net] if t.pin]
        if net in early:
            continue
        if not pins:
            continue
        inner = [t for t in terminals[net] if not t.pin]
        if len(inner) > 1:
            drawn = [("metal1", box) for owner, box in plan.shapes["metal1"] if owner == net]
            inner = [Terminal(f"the drawn {net}", fixed=drawn)]
        router.route_net(net, inner + pins)

    close_gaps(plan, "metal1", nm(r.metal1_space))
    close_gaps(plan, "metal2", nm(r.metal2_space))
    close_gaps(plan, "gatpoly", nm(r.poly_space))
    grow_small(plan, "metal2", nm(r.metal2_width), r.metal2_area)
    grow_small(plan, "metal1", nm(r.metal1_width), r.metal1_area)
    check_layer(plan, "metal1", nm(r.metal1_space), nm(r.metal1_width))
    check_layer(plan, "metal2", nm(r.metal2_space), nm(r.metal2_width))
    check_layer(plan, "via1", nm(r.via1_space), nm(r.via1_size))
    check_layer(plan, "gatpoly", nm(r.poly_space), nm(r.gate_length))
