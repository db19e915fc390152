import heapq

import klayout.db as db
import numpy as np

from wisket.shapes import Box, DrawError, nm

STEP = 40
VIA_COST = 100
TURN_COST = 8


class RouteError(DrawError):
    def __init__(self, message, net, terminal=None):
        super().__init__(message)
        self.net = net
        self.terminal = terminal


class Run:
    def __init__(self, net, kind, gates):
        self.net = net
        self.kind = kind
        self.gates = gates


class Terminal:
    def __init__(self, name, fixed=None, options=None, pin=False, centre=0):
        self.name = name
        self.centre = centre
        self.fixed = fixed or []
        self.options = options or []
        self.pin = pin


def runs_of(plan):
    parts = []
    for gate in plan.gates:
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
        if len(run.gates) < 2 and run.kind not in ("n", "p"):
            continue
        left, right = run_extent(run)
        bottom, top = strap_band(plan, run)
        plan.add("gatpoly", run.net, Box(left, bottom, right, top))


def pad_shapes(plan, run, x, level):
    r, g = plan.r, plan.g
    pad = nm(g.poly_pad) // 2
    contact = nm(r.cont_size) // 2
    endcap = nm(r.metal1_cont_endcap)
    left, right = run_extent(run)
    low, high = (nm(v) for v in g.contact_levels[level])
    middle = (low + high) // 2
    pad_box = Box(x - pad, middle - pad, x + pad, middle + pad)
    shapes = [("gatpoly", pad_box)]
    if x + pad < left or x - pad > right or run.kind in ("n", "p"):
        bottom, top = strap_band(plan, run) if run.kind in ("n", "p") else (pad_box.bottom, pad_box.top)
        shapes.append(("gatpoly", Box(min(x, left), bottom, max(x, right), top)))
    shapes.append(("cont", Box(x - contact, low, x + contact, high)))
    shapes.append(("metal1", Box(x - contact, low - endcap, x + contact, high + endcap)))
    return shapes


def split_ends(plan, run):
    pad = nm(plan.g.poly_pad) // 2
    space = nm(plan.r.poly_space)
    left, right = run_extent(run)
    return left - space - pad, right + space + pad


def pad_options(plan, run):
    levels = {"n": ["low"], "p": ["high"]}.get(run.kind, ["low", "middle", "high"])
    left, right = run_extent(run)
    reach = 2 * nm(plan.g.pitch)
    places = set(range((left - reach) // STEP * STEP, right + reach + 1, STEP))
    return [pad_shapes(plan, run, x, level) for x in sorted(places) for level in levels]


def place_split_pads(plan, runs, straps):
    # the two straps of a split run take their contacts at opposite ends, each at the end nearer its own net
    placed = {}
    halves = {}
    for run in runs:
        if run.kind in ("n", "p"):
            halves.setdefault(tuple(gate["x"] for gate in run.gates), {})[run.kind] = run
    for pair in halves.values():
        if set(pair) != {"n", "p"}:
            raise DrawError(f"{plan.stick['cell']}: a split run lacks one of its straps")

        def reach(run, x):
            points = [(box.left + box.right) // 2 for box in straps.get(run.net, [])]
            points += [gate["x"] for other in runs if other.net == run.net and other is not run for gate in other.gates]
            return min((abs(point - x) for point in points), default=0)

        ends = split_ends(plan, pair["n"])
        assignments = [(ends[0], ends[1]), (ends[1], ends[0])]
        n_x, p_x = min(assignments, key=lambda a: reach(pair["n"], a[0]) + reach(pair["p"], a[1]))
        for run, x, level in ((pair["n"], n_x, "low"), (pair["p"], p_x, "high")):
            shapes = pad_shapes(plan, run, x, level)
            for layer, box in shapes:
                plan.add(layer, run.net, box)
            placed[id(run)] = [(layer, box) for layer, box in shapes if layer == "metal1"]
    return placed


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
        self.space = {"metal1": nm(r.metal1_space), "gatpoly": nm(r.poly_space),
                      "metal2": nm(r.metal2_space), "via1": nm(r.via1_space)}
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
            columns = np.nonzero((self.xs > box.left - space - half_x) & (self.xs < box.right + space + half_x))[0]
            rows = np.nonzero((self.ys > box.bottom - space - half_y) & (self.ys < box.top + space + half_y))[0]
            if not len(columns) or not len(rows):
                continue
            xs, ys = self.xs[columns], self.ys[rows]
            gap_x = np.maximum(box.left - (xs + half_x), (xs - half_x) - box.right)[None, :]
            gap_y = np.maximum(box.bottom - (ys + half_y), (ys - half_y) - box.top)[:, None]
            near = np.maximum(gap_y, 0) ** 2 + np.maximum(gap_x, 0) ** 2 < space ** 2
            if other == net and layer != "via1":
                # a piece of the own net is met with the full width of a wire or kept a space away, so that
                # closing the gap between them leaves no neck
                within_x = (((xs - half_x >= box.left) & (xs + half_x <= box.right))
                            | ((box.left >= xs - half_x) & (box.right <= xs + half_x)))[None, :]
                within_y = (((ys - half_y >= box.bottom) & (ys + half_y <= box.top))
                            | ((box.bottom >= ys - half_y) & (box.top <= ys + half_y)))[:, None]
                meets = (gap_x <= 0) & (gap_y <= 0)
                aligned = ((gap_x > 0) & (gap_y <= 0) & within_y) | ((gap_y > 0) & (gap_x <= 0) & within_x)
                near = (meets & ~(within_x | within_y)) | (near & ~meets & ~aligned)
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
                # contacts of one net keep Cnt.b too, since touching contacts would form a bar
                space = nm(plan.r.cont_space)
                if any(box.gap(other) < space for _, other in plan.shapes["cont"]):
                    return False
                continue
            if not plan.inside(box) or plan.conflict(layer, net, box, self.space[layer] / 1000):
                return False
        return True

    def reachable(self, free, sources, targets):
        seen = set(sources)
        frontier = list(sources)
        nx, ny = self.nx, self.ny
        while frontier:
            following = []
            for index in frontier:
                if index in targets:
                    return True
                row, column = divmod(index, nx)
                for step, ok in ((1, column + 1 < nx), (-1, column > 0), (nx, row + 1 < ny), (-nx, row > 0)):
                    other = index + step
                    if ok and free[other] and other not in seen:
                        seen.add(other)
                        following.append(other)
            frontier = following
        return False

    def search(self, free, sources, targets, free2=None, vias=None):
        # a turn costs as much as several steps, so wires run straight and leave no staircase
        count = self.nx * self.ny
        nx, ny = self.nx, self.ny
        maps = (free, free2)
        reach = (2 * self.via + self.space["via1"]) ** 2
        xs, ys = self.xs.tolist(), self.ys.tolist()
        distance = {}
        parent = {}
        origin = {}
        heap = []

        # the grid steps to the box around all targets never overestimate the cost, so the search is A*
        rows = [index // nx for index in targets]
        columns = [index % nx for index in targets]
        low_row, high_row, low_column, high_column = min(rows), max(rows), min(columns), max(columns)

        def estimate(index):
            row, column = divmod(index % count, nx)
            return (max(low_row - row, row - high_row, 0) + max(low_column - column, column - high_column, 0))

        for index in sources:
            state = index * 5 + 4
            distance[state] = 0
            parent[state] = None
            origin[state] = None
            heap.append((estimate(index), state))
        heapq.heapify(heap)
        while heap:
            guess, state = heapq.heappop(heap)
            cost = distance[state]
            node, direction = divmod(state, 5)
            if guess > cost + estimate(node):
                continue
            if node < count and node in targets:
                path = [node]
                while parent[state] is not None:
                    state = parent[state]
                    path.append(state // 5)
                return path
            layer, index = divmod(node, count)
            row, column = divmod(index, nx)
            open_map = maps[layer]
            moves = []
            for way, following, ok in ((0, index + 1, column + 1 < nx), (1, index - 1, column > 0),
                                       (2, index + nx, row + 1 < ny), (3, index - nx, row > 0)):
                if ok and open_map[following]:
                    step = 1 if direction in (4, way) else 1 + TURN_COST
                    moves.append(((layer * count + following) * 5 + way, step, origin[state]))
            if free2 is not None and vias[index] and free[index] and free2[index]:
                last = origin[state]
                if last is None or (xs[index % nx] - xs[last % nx]) ** 2 + (ys[index // nx] - ys[last // nx]) ** 2 >= reach:
                    moves.append((((1 - layer) * count + index) * 5 + 4, VIA_COST, index))
            for following, step, start in moves:
                total = cost + step
                if total < distance.get(following, total + 1):
                    distance[following] = total
                    parent[following] = state
                    origin[following] = start
                    heapq.heappush(heap, (total + estimate(following // 5), following))
        return None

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
                    raise RouteError(f"{self.plan.stick['cell']}: no room for {terminal.name} of {net}", net, terminal)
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
            path = None
            if self.reachable(free, tree, targets):
                path = self.search(free, list(tree), targets)
            if path is None:
                if second is None:
                    second = self.second_layer(net)
                path = self.search(free, list(tree), targets, *second)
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


def grow_small(plan, layer, space, area):
    least = area * 1e6
    nets = {}
    for net, box in plan.shapes[layer]:
        nets.setdefault(net, db.Region()).insert(box.db())
    for net, region in nets.items():
        for polygon in region.merged().each():
            if polygon.area() >= least - 1e-6:
                continue

            # a short piece is lengthened along one side, to whichever end keeps clear of other nets
            box = polygon.bbox()
            vertical = -(-int(least - polygon.area()) // (10 * box.width())) * 10
            across = -(-int(least - polygon.area()) // (10 * box.height())) * 10
            options = []
            for step in range(0, vertical + 1, 10):
                options.append(Box(box.left, box.bottom - step, box.right, box.top + vertical - step))
            for step in range(0, across + 1, 10):
                options.append(Box(box.left - step, box.bottom, box.right + across - step, box.top))
            for grown in options:
                if plan.inside(grown) and not plan.conflict(layer, net, grown, space / 1000):
                    plan.add(layer, net, grown)
                    break
            else:
                raise DrawError(f"{plan.stick['cell']}: a piece of {layer} on {net} is below its least area "
                                f"and cannot grow at x = {box.center().x / 1000:g} um")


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
    for found, what in ((merged.space_check(space), f"shapes nearer than {space} nm"),
                        (merged.width_check(width), f"narrower than {width} nm")):
        for pair in found.each():
            box = pair.bbox()
            raise DrawError(f"{cell}: {layer} {what} at x = {box.center().x / 1000:g} um, y = {box.center().y / 1000:g} um")
    return merged


def terminals_of(plan, straps):
    runs = runs_of(plan)
    draw_straps(plan, runs)

    cell = plan.stick["cell"]
    ports = plan.stick["ports"]
    supplies = set(plan.stick["supplies"].values())
    terminals = {}
    placed = place_split_pads(plan, runs, straps)
    for run in runs:
        if run.net in supplies:
            raise DrawError(f"{cell}: a gate on {run.net} is not drawn yet")
        name = f"the gates at x = {run.gates[0]['x'] / 1000:g} um"
        if id(run) in placed:
            terminals.setdefault(run.net, []).append(Terminal(name, fixed=placed[id(run)]))
        else:
            left, right = run_extent(run)
            terminals.setdefault(run.net, []).append(
                Terminal(name, options=pad_options(plan, run), centre=(left + right) // 2)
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


def reserve(plan, router, terminals, reserved):
    middle = (nm(plan.g.gate_contact[0]) + nm(plan.g.gate_contact[1])) // 2
    chosen = {}
    for net, group in terminals.items():
        for terminal in group:
            if not any(terminal is other for other in reserved):
                continue
            best = None
            for shapes in terminal.options:
                box = next(box for layer, box in shapes if layer == "cont")
                key = (abs((box.left + box.right) // 2 - terminal.centre), abs((box.bottom + box.top) // 2 - middle))
                if (best is None or key < best[0]) and router.feasible(net, shapes):
                    best = (key, shapes)
            if best is None:
                raise DrawError(f"{plan.stick['cell']}: no room for {terminal.name} of {net} in an empty cell")
            router.commit(net, terminal, best[1])
            chosen[id(terminal)] = Terminal(terminal.name, fixed=[item for item in best[1] if item[0] == "metal1"])
    return {net: [chosen.get(id(terminal), terminal) for terminal in group] for net, group in terminals.items()}


def route(plan, terminals, order, early=(), reserved=()):
    r = plan.r
    marks = {(box.left + box.right) // 2 for options in terminals.values() for terminal in options
             for shapes in terminal.options for layer, box in shapes if layer == "metal1"}
    router = Router(plan, marks)

    # a gate run that found no room for its contact before takes it before any wire is drawn
    terminals = reserve(plan, router, terminals, reserved)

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
    grow_small(plan, "metal2", nm(r.metal2_space), r.metal2_area)
    grow_small(plan, "metal1", nm(r.metal1_space), r.metal1_area)
    check_layer(plan, "metal1", nm(r.metal1_space), nm(r.metal1_width))
    check_layer(plan, "metal2", nm(r.metal2_space), nm(r.metal2_width))
    check_layer(plan, "via1", nm(r.via1_space), nm(r.via1_size))
    check_layer(plan, "gatpoly", nm(r.poly_space), nm(r.gate_length))
