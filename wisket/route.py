import klayout.db as db
import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import dijkstra

from wisket.shapes import Box, DrawError, nm

ROUNDS = 100
PRESENT_FIRST = 0.3
PRESENT_GROWTH = 1.05
HISTORY_STEP = 1.0
KEEP_ROUNDS = 20
KEEP_STALE = 15
LOCAL_ROUNDS = 10

# costs in nm of wire
VIA_COST = 1200
TURN_COST = 250
MIDDLE_COST = 150
OPTION_COST = 1000
HISTORY_COST = 800
METAL2_ROW_FACTOR = 2

# a keep-out holds other nets' metal of its layer a space away and is not drawn
KEEP_OUT = {"metal2_keep": "metal2"}


class RouteError(DrawError):
    def __init__(self, message, net, terminal=None, x=None):
        super().__init__(message)
        self.net = net
        self.terminal = terminal
        self.x = x
        self.places = [] if x is None else [x]


class Run:
    def __init__(self, net, kind, gates):
        self.net = net
        self.kind = kind
        self.gates = gates


class Terminal:
    def __init__(self, name, fixed=None, options=None, pin=False, costs=None):
        self.name = name
        self.fixed = fixed or []
        self.options = options or []
        self.costs = costs or [0.0] * len(self.options)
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

    # a one-sided gate beside the strap of its own net in a split run joins that strap, since a pad of its own
    # would have to fit between the pads of the split runs around it
    for run in [run for run in runs if run.kind.endswith(" alone")]:
        side = run.kind.split()[0]
        columns = {gate["column"] for gate in run.gates}
        for other in runs:
            if other.kind == side and other.net == run.net and other is not run and any(
                    abs(gate["column"] - column) == 1 for gate in other.gates for column in columns):
                other.gates = sorted(other.gates + run.gates, key=lambda gate: gate["column"])
                runs.remove(run)
                break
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
    shapes.append(("metal1", Box(x - contact - endcap, low, x + contact + endcap, high)))
    return shapes


def split_ends(plan, run):
    pad = nm(plan.g.poly_pad) // 2
    space = nm(plan.r.poly_space)
    left, right = run_extent(run)
    return left - space - pad, right + space + pad


def pad_options(plan, run):
    # a pad may stand off its gate by up to one Metal2 track's reach, where the poly beside it leaves room
    levels = {"n": ["low"], "p": ["high"]}.get(run.kind, ["low", "middle", "high"])
    pitch = nm(plan.r.metal2_pitch)
    step = nm(plan.r.gate_contact_step)
    places = []
    for gate in run.gates:
        x = gate["x"]
        near = {x + k * step for k in range(-2, 3)}
        near |= {k * pitch for k in range((x - pitch // 2) // pitch, (x + pitch // 2) // pitch + 2)
                 if abs(k * pitch - x) <= 2 * step}
        places += [(place, level) for place in sorted(near) for level in levels]
    return ([pad_shapes(plan, run, x, level) for x, level in places],
            [MIDDLE_COST if level == "middle" else 0.0 for _, level in places])


def place_split_pads(plan, runs, straps):
    # the two straps of a split run take their contacts at opposite ends, each at the end nearer its own net
    placed = {}
    halves = {}
    for run in runs:
        if run.kind in ("n", "p"):
            split = tuple(gate["x"] for gate in run.gates if gate["split"])
            halves.setdefault(split, {})[run.kind] = run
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


def pin_options(plan, low, high):
    # a pin beyond the reach of its own terminals pays for the wire that takes it there, which crosses other
    # nets' columns
    r, g = plan.r, plan.g
    half = nm(g.landing_half)
    end = nm(g.landing_end)
    space = nm(r.metal1_space)
    lowest = nm(r.vss_rail_top) + space
    highest = nm(r.vdd_rail_bottom) - space
    tracks = [k * nm(r.metal1_pitch) for k in range(int(r.row_height / r.metal1_pitch) + 1)]
    pairs = [(a, b) for a, b in zip(tracks, tracks[1:]) if a - end >= lowest and b + end <= highest]

    # The block router lands a via on either track and needs a Metal2 pad of the least area there, so the two
    # landings keep one Metal2 column of that area clear of other nets.
    half2 = nm(r.metal2_width) // 2
    pad = nm(r.via1_size) // 2 + nm(r.metal2_via1_endcap)
    step = nm(r.grid)
    least = -(-round(r.metal2_area * 1e6) // (2 * half2 * step)) * step
    options, costs = [], []
    for k in range(1, plan.sites):
        x = k * nm(r.metal2_pitch)
        beyond = max(0, low - nm(r.metal2_pitch) - x, x - high - nm(r.metal2_pitch))
        for a, b in pairs:
            reach = max(b - a + 2 * pad, least)
            bottom = (a + b - reach) // (2 * step) * step
            options.append([("metal1", Box(x - half, a - end, x + half, b + end)),
                            ("metal2_keep", Box(x - half2, bottom, x + half2, bottom + reach))])
            costs.append(float(beyond))
    return options, costs


def track_rows(plan):
    r, g = plan.r, plan.g
    half, space = nm(r.metal1_width) // 2, nm(r.metal1_space)
    lowest = nm(r.vss_rail_top) + space + half
    highest = nm(r.vdd_rail_bottom) - space - half
    rows = {(nm(low) + nm(high)) // 2 for side in ("n", "p") for low, high in g.rows[side]}
    rows |= {(nm(low) + nm(high)) // 2 for low, high in list(g.bar.values()) + list(g.contact_levels.values())}
    rows |= {k * nm(r.metal1_pitch) for k in range(int(r.row_height / r.metal1_pitch) + 1)}
    rows |= {nm(y) for y in g.gap_tracks}
    return sorted(y for y in rows if lowest <= y <= highest)


class Tracks:
    def __init__(self, plan, marks=()):
        self.plan = plan
        r = plan.r
        self.half = nm(r.metal1_width) // 2
        self.half2 = nm(r.metal2_width) // 2
        self.space = {"metal1": nm(r.metal1_space), "metal2": nm(r.metal2_space), "via1": nm(r.via1_space),
                      "gatpoly": nm(r.poly_space), "cont": nm(r.cont_space)}
        keep = nm(r.edge_keepout)
        columns2 = {k * nm(r.metal2_pitch) for k in range(1, plan.sites)}
        xs = {column["x"] for column in plan.columns} | {gate["x"] for gate in plan.gates} | columns2 | set(marks)
        self.xs = np.array(sorted(x for x in xs if keep + self.half <= x <= plan.width - keep - self.half))
        self.ys = np.array(track_rows(plan))
        self.nx, self.ny = len(self.xs), len(self.ys)
        self.count = self.nx * self.ny
        # a via may also stand on the contact column of a strap or over a gate that no Metal2 column meets at
        # full width
        lanes = set(columns2)
        for x in [column["x"] for column in plan.columns] + [gate["x"] for gate in plan.gates]:
            if all(abs(x - lane) >= 2 * self.half2 for lane in lanes):
                lanes.add(x)
        second = [x in lanes and keep + self.half2 <= x <= plan.width - keep - self.half2 for x in self.xs.tolist()]
        self.second = np.tile(np.array(second, dtype=bool), self.ny)
        via = nm(r.via1_size) // 2
        self.via = via
        self.landing1 = (via + nm(r.metal1_via1_enclosure), via + nm(r.metal1_via1_endcap))
        self.landing2 = (via + nm(r.metal2_via_enclosure), via + nm(r.metal2_via1_endcap))
        self.option_base = 4 * self.count
        self.options = []
        self.option_index = {}
        self.build_edges()

    def point(self, node):
        return int(self.xs[node % self.nx]), int(self.ys[node // self.nx])

    def option(self, shapes):
        key = tuple((layer, box.left, box.bottom, box.right, box.top) for layer, box in shapes)
        if key not in self.option_index:
            self.option_index[key] = len(self.options)
            self.options.append(shapes)
        return self.option_base + self.option_index[key]

    def resource_shapes(self, resource):
        count = self.count
        if resource >= self.option_base:
            return self.options[resource - self.option_base]
        kind, node = divmod(resource, count)
        x, y = self.point(node)
        if kind == 0:
            return [("metal1", Box(x - self.half, y - self.half, x + self.half, y + self.half))]
        if kind == 1:
            return [("metal2", Box(x - self.half2, y - self.half2, x + self.half2, y + self.half2))]
        # a via's landings take their end caps along y, or along x for the second kind
        one, two, via = self.landing1, self.landing2, self.via
        if kind == 3:
            one, two = one[::-1], two[::-1]
        return [("metal1", Box(x - one[0], y - one[1], x + one[0], y + one[1])),
                ("via1", Box(x - via, y - via, x + via, y + via)),
                ("metal2", Box(x - two[0], y - two[1], x + two[0], y + two[1]))]

    def build_edges(self):
        nx, ny, count = self.nx, self.ny, self.count
        index = np.arange(count).reshape(ny, nx)
        none = -1
        parts = []

        def add(start, end, base, resource, via):
            parts.append((start, end, base, resource, via))

        # metal1 along rows and columns, with a turn cost between the two directions
        a, b = index[:, :-1].ravel(), index[:, 1:].ravel()
        length = np.tile(np.diff(self.xs), ny)
        add(a, b, length, b, np.full_like(a, none))
        add(b, a, length, a, np.full_like(a, none))
        a, b = index[:-1, :].ravel(), index[1:, :].ravel()
        length = np.repeat(np.diff(self.ys), nx)
        add(count + a, count + b, length, b, np.full_like(a, none))
        add(count + b, count + a, length, a, np.full_like(a, none))
        nodes = np.arange(count)
        turn = np.full(count, TURN_COST)
        add(nodes, count + nodes, turn, np.full(count, none), np.full(count, none))
        add(count + nodes, nodes, turn, np.full(count, none), np.full(count, none))

        # metal2 runs along its columns, and along the rows between them at a higher cost
        keep = self.second[a] & self.second[b]
        a2, b2, length2 = a[keep], b[keep], length[keep]
        add(2 * count + a2, 2 * count + b2, length2, count + b2, np.full_like(a2, none))
        add(2 * count + b2, 2 * count + a2, length2, count + a2, np.full_like(a2, none))
        columns = np.nonzero(self.second[:nx])[0]
        if len(columns) > 1:
            a2 = (np.arange(ny)[:, None] * nx + columns[None, :-1]).ravel()
            b2 = (np.arange(ny)[:, None] * nx + columns[None, 1:]).ravel()
            length2 = METAL2_ROW_FACTOR * np.tile(np.diff(self.xs[columns]), ny)
            add(2 * count + a2, 2 * count + b2, length2, count + b2, np.full_like(a2, none))
            add(2 * count + b2, 2 * count + a2, length2, count + a2, np.full_like(a2, none))

        # vias between the two layers
        up = nodes[self.second]
        cost = np.full(len(up), VIA_COST)
        for start in (up, count + up):
            add(start, 2 * count + up, cost, count + up, up)
            add(2 * count + up, start, cost, up, up)

        self.edge_from = np.concatenate([p[0] for p in parts]).astype(np.int64)
        self.edge_to = np.concatenate([p[1] for p in parts]).astype(np.int64)
        self.edge_base = np.concatenate([p[2] for p in parts]).astype(float)
        self.edge_resource = np.concatenate([p[3] for p in parts]).astype(np.int64)
        self.edge_via = np.concatenate([p[4] for p in parts]).astype(np.int64)
        self.states = 3 * count + 1
        self.source = 3 * count

    def state_resource(self, states):
        count = self.count
        return np.where(states < 2 * count, states % count, count + states % count)

    def finish_edges(self):
        # resources without a shape stand at the end, so that an edge without one indexes a free slot
        total = self.option_base + len(self.options)
        self.resources = total + 1
        self.edge_resource[self.edge_resource < 0] = total
        self.edge_origin = self.state_resource(self.edge_from)

    def grid_blocked(self, net, shapes, layer, half_x, half_y=None):
        grid = np.zeros((self.ny, self.nx), dtype=bool)
        space = self.space[layer]
        half_y = half_x if half_y is None else half_y
        for other, box in shapes:
            columns = np.nonzero((self.xs > box.left - space - half_x) & (self.xs < box.right + space + half_x))[0]
            rows = np.nonzero((self.ys > box.bottom - space - half_y) & (self.ys < box.top + space + half_y))[0]
            if not len(columns) or not len(rows):
                continue
            xs, ys = self.xs[columns], self.ys[rows]
            gap_x = np.maximum(box.left - (xs + half_x), (xs - half_x) - box.right)[None, :]
            gap_y = np.maximum(box.bottom - (ys + half_y), (ys - half_y) - box.top)[:, None]
            near = np.maximum(gap_y, 0) ** 2 + np.maximum(gap_x, 0) ** 2 < space ** 2
            if other == net and layer != "via1":
                # a piece of the own net is overlapped or kept a space away, unless the gap between them is
                # closed square on, so that no notch or corner joint is left
                within_x = (((xs - half_x >= box.left) & (xs + half_x <= box.right))
                            | ((box.left >= xs - half_x) & (box.right <= xs + half_x)))[None, :]
                within_y = (((ys - half_y >= box.bottom) & (ys + half_y <= box.top))
                            | ((box.bottom >= ys - half_y) & (box.top <= ys + half_y)))[:, None]
                corner = (gap_x == 0) & (gap_y == 0)
                meets = (gap_x <= 0) & (gap_y <= 0) & ~corner
                aligned = ((gap_x > 0) & (gap_y <= 0) & within_y) | ((gap_y > 0) & (gap_x <= 0) & within_x)
                near = corner | (near & ~meets & ~aligned)
            grid[rows[0]:rows[-1] + 1, columns[0]:columns[-1] + 1] |= near
        return grid.ravel()

    def static_blocked(self, net, fixed):
        count = self.count
        blocked = np.zeros(self.resources, dtype=bool)
        metal1 = fixed["metal1"]
        blocked[:count] = self.grid_blocked(net, metal1, "metal1", self.half)
        blocked[count:2 * count] = ~self.second | self.grid_blocked(net, fixed["metal2"], "metal2", self.half2)
        for kind, turn in ((2, 1), (3, -1)):
            vias = ~self.second | self.grid_blocked(net, metal1, "metal1", *self.landing1[::turn])
            vias |= self.grid_blocked(net, fixed["metal2"], "metal2", *self.landing2[::turn])
            vias |= self.grid_blocked(net, fixed["via1"], "via1", self.via)
            blocked[kind * count:(kind + 1) * count] = vias
        return blocked

    def touching(self, boxes, free):
        # a wire joins a shape only with its full width, so that no neck narrower than a wire is left
        found = []
        half = self.half
        for box in boxes:
            within_x = (self.xs - half >= box.left) & (self.xs + half <= box.right)
            across_x = (self.xs - half < box.right) & (self.xs + half > box.left)
            within_y = (self.ys - half >= box.bottom) & (self.ys + half <= box.top)
            across_y = (self.ys - half < box.top) & (self.ys + half > box.bottom)
            join = (within_y[:, None] & across_x[None, :]) | (across_y[:, None] & within_x[None, :])
            found.append(np.nonzero(join.ravel() & free)[0])
        return np.unique(np.concatenate(found)) if found else np.zeros(0, dtype=np.int64)

    def conflicts(self):
        by_layer = {}
        for resource in range(self.option_base + len(self.options)):
            kind, node = divmod(resource, self.count)
            if kind in (1, 2, 3) and not self.second[node]:
                continue
            for layer, box in self.resource_shapes(resource):
                by_layer.setdefault(KEEP_OUT.get(layer, layer), []).append(
                    (resource, box.left, box.bottom, box.right, box.top, layer in KEEP_OUT))
        rows, columns = [np.arange(self.resources)], [np.arange(self.resources)]
        keeps = ([np.zeros(0, dtype=np.int64)], [np.zeros(0, dtype=np.int64)])
        contacts = ([], [])
        for layer, items in by_layer.items():
            space = self.space[layer]
            table = np.array(items, dtype=np.int64)
            table = table[np.argsort(table[:, 1], kind="stable")]
            owner, left, bottom, right, top, keep = table.T
            reach = np.searchsorted(left, right + space, side="left")
            for k in range(len(table)):
                others = np.arange(k + 1, reach[k])
                if not len(others):
                    continue
                dx = np.maximum(np.maximum(left[others] - right[k], left[k] - right[others]), 0)
                dy = np.maximum(np.maximum(bottom[others] - top[k], bottom[k] - top[others]), 0)
                near = dx * dx + dy * dy < space * space
                near &= owner[others] != owner[k]
                covering = near & ((keep[others] > 0) | (keep[k] > 0))
                hits = owner[others[covering]]
                keeps[0].extend([np.full(len(hits), owner[k]), hits])
                keeps[1].extend([hits, np.full(len(hits), owner[k])])
                near &= ~covering
                hits = owner[others[near]]
                rows += [np.full(len(hits), owner[k]), hits]
                columns += [hits, np.full(len(hits), owner[k])]
                if layer == "gatpoly":
                    hits = owner[others[near & ((dx > 0) | (dy > 0))]]
                if layer in ("cont", "via1", "gatpoly"):
                    contacts[0].extend([int(owner[k])] * len(hits))
                    contacts[1].extend(hits.tolist())
        self.conflict = self.pairs(rows, columns)
        self.keep_conflict = self.pairs(*keeps)

        # contacts and vias keep Cnt.b and V1.b within a net too, and poly pads overlap or keep Gat.b
        self.contact_conflict = {}
        for one, two in zip(*contacts):
            self.contact_conflict.setdefault(one, set()).add(two)
            self.contact_conflict.setdefault(two, set()).add(one)

    def pairs(self, rows, columns):
        rows, columns = np.concatenate(rows), np.concatenate(columns)
        matrix = coo_matrix((np.ones(len(rows)), (rows, columns)), shape=(self.resources, self.resources)).tocsr()
        matrix.data[:] = 1.0
        return matrix


class Route:
    def __init__(self):
        self.paths = []
        self.chosen = {}
        self.vias = {}
        self.resources = set()


class Negotiation:
    def __init__(self, plan, terminals, order, rounds=ROUNDS):
        self.plan = plan
        self.cell = plan.stick["cell"]
        self.rounds = rounds
        self.order = [net for net in order if len(terminals[net]) > 1]
        marks = {(box.left + box.right) // 2 for group in terminals.values() for terminal in group
                 for shapes in terminal.options + [terminal.fixed] for layer, box in shapes if layer == "metal1"}
        self.tracks = tracks = Tracks(plan, marks)

        # terminals as lists of options, each a resource with the nodes that reach it
        self.terminals = {}
        options = {net: [[tracks.option(shapes) for shapes in terminal.options] for terminal in group]
                   for net, group in terminals.items()}
        tracks.finish_edges()
        tracks.conflicts()
        fixed = {layer: list(plan.shapes[layer]) for layer in ("metal1", "metal2", "via1", "gatpoly", "cont")}
        self.blocked = {}
        for net in self.order:
            blocked = tracks.static_blocked(net, fixed)
            free = ~blocked[:tracks.count]
            group = []
            for terminal, resources in zip(terminals[net], options[net]):
                if terminal.fixed:
                    nodes = tracks.touching([box for layer, box in terminal.fixed if layer == "metal1"], free)
                    if not len(nodes):
                        box = terminal.fixed[0][1]
                        raise RouteError(f"{self.cell}: {terminal.name} of {net} has no free access", net,
                                         x=(box.left + box.right) // 2)
                    group.append((terminal, [(None, nodes, 0.0)]))
                    continue
                choices = []
                for resource, shapes, cost in zip(resources, terminal.options, terminal.costs):
                    if not self.feasible(net, shapes, fixed):
                        blocked[resource] = True
                        continue
                    nodes = tracks.touching([box for layer, box in shapes if layer == "metal1"], free)
                    if len(nodes):
                        choices.append((resource, nodes, cost))
                if not choices:
                    box = next(box for layer, box in terminal.options[0] if layer == "metal1")
                    raise RouteError(f"{self.cell}: no room for {terminal.name} of {net}", net, terminal,
                                     x=None if terminal.pin else (box.left + box.right) // 2)
                group.append((terminal, choices))
            self.terminals[net] = group
            self.blocked[net] = blocked

    def feasible(self, net, shapes, fixed):
        plan = self.plan
        for layer, box in shapes:
            if layer == "cont":
                # contacts of one net keep Cnt.b too, since touching contacts would form a bar
                if any(box.gap(other) < self.tracks.space["cont"] for _, other in fixed["cont"]):
                    return False
                continue
            if not plan.inside(box):
                return False
            layer = KEEP_OUT.get(layer, layer)
            # poly of the own net is overlapped or kept a space away, since filling the gap can leave a neck
            space = self.tracks.space[layer]
            for other, shape in fixed[layer]:
                gap = box.gap(shape)
                if gap < space and (other != net or (layer == "gatpoly" and gap > 0)):
                    return False
        return True

    def weights(self, net, pressure, history, factor):
        tracks = self.tracks
        blocked = self.blocked[net]
        resource = tracks.edge_resource

        # each node takes the kind of via that costs less for this net
        count = tracks.count
        along = 2 * count + np.arange(count)
        across = along + count

        def price(kind):
            return np.where(blocked[kind], np.inf, history[kind] + pressure[kind])

        self.via_choice = np.where(price(across) < price(along), across, along)
        via = np.where(tracks.edge_via >= 0, self.via_choice[np.maximum(tracks.edge_via, 0)], tracks.resources - 1)
        open_edges = ~blocked[resource] & ~blocked[via] & ~blocked[tracks.edge_origin]
        crowd = 1.0 + factor * (pressure[resource] + pressure[via])
        weight = (tracks.edge_base + HISTORY_COST * (history[resource] + history[via])) * crowd
        return tracks.edge_from[open_edges], tracks.edge_to[open_edges], weight[open_edges], {}

    def search(self, graph, sources):
        tracks = self.tracks
        origin, target, weight, cache = graph
        starts = np.array([state for state, _ in sources], dtype=np.int64)
        costs = np.array([cost for _, cost in sources], dtype=float)
        if not costs.any():
            if "matrix" not in cache:
                cache["matrix"] = coo_matrix((weight, (origin, target)), shape=(tracks.states, tracks.states)).tocsr()
            distance, parent, _ = dijkstra(cache["matrix"], directed=True, indices=starts, min_only=True,
                                           return_predecessors=True)
            return distance, parent

        # sources at unequal costs hang from one extra state
        matrix = coo_matrix(
            (np.concatenate([weight, costs]),
             (np.concatenate([origin, np.full(len(starts), tracks.source)]), np.concatenate([target, starts]))),
            shape=(tracks.states, tracks.states),
        ).tocsr()
        distance, parent = dijkstra(matrix, directed=True, indices=tracks.source, return_predecessors=True)
        parent[starts] = -9999
        return distance, parent

    def option_cost(self, resource, cost, pressure, history, factor):
        if resource is None:
            return 0.0
        return (cost + HISTORY_COST * history[resource]) * (1.0 + factor * pressure[resource]) + \
            OPTION_COST * factor * pressure[resource]

    def route_net(self, net, pressure, history, factor, pin_costs=True):
        tracks = self.tracks
        count = tracks.count
        graph = self.weights(net, pressure, history, factor)
        group = self.terminals[net]
        route = Route()

        # start from a fixed terminal where there is one, else from the options of a gate run
        order = sorted(range(len(group)), key=lambda k: (group[k][0].pin, not group[k][0].fixed))
        first = order[0]
        starts = {}
        blocked = self.blocked[net]
        for resource, nodes, cost in group[first][1]:
            if resource is not None and blocked[resource]:
                continue
            price = self.option_cost(resource, cost, pressure, history, factor)
            for node in nodes.tolist():
                if node not in starts or price < starts[node][1]:
                    starts[node] = (resource, price)
        if not starts:
            raise RouteError(f"{self.cell}: no free place for {group[first][0].name} of {net}", net)
        tree = None
        if group[first][1][0][0] is None:
            tree = {state for node in starts for state in (node, count + node)}
        pending = set(order[1:])
        while pending:
            if tree is not None:
                sources = [(state, 0.0) for state in tree]
            else:
                sources = [(state, price) for node, (_, price) in starts.items()
                           for state in (node, count + node)]
            distance, parent = self.search(graph, sources)

            excluded = set()
            for chosen in route.chosen.values():
                excluded |= tracks.contact_conflict.get(chosen, set())
            candidates = []
            for k in pending:
                for resource, nodes, cost in group[k][1]:
                    if resource in excluded or resource is not None and blocked[resource]:
                        continue
                    if group[k][0].pin and not pin_costs:
                        cost = 0.0
                    price = self.option_cost(resource, cost, pressure, history, factor)
                    reach = np.minimum(distance[nodes], distance[count + nodes])
                    at = int(np.argmin(reach))
                    if np.isfinite(reach[at]):
                        candidates.append((reach[at] + price, k, len(candidates), resource, nodes, int(nodes[at])))

            # the nearest terminal, with a start whose contact keeps its space from the terminal's
            found = None
            for _, k, _, resource, nodes, node in sorted(candidates):
                state = node if distance[node] <= distance[count + node] else count + node
                path = []
                while state >= 0:
                    path.append(state)
                    state = int(parent[state])
                path.reverse()
                start = route.chosen.get(first) if tree is not None else starts[path[0] % count][0]
                if resource is None or resource not in tracks.contact_conflict.get(start, ()):
                    found = (k, resource, nodes, path, start)
                    break
            if found is None:
                names = ", ".join(group[k][0].name for k in sorted(pending))
                raise RouteError(f"{self.cell}: Metal1 and Metal2 cannot join {names} of {net}", net,
                                 x=int(tracks.point(min(tree) % count)[0]) if tree else None)
            k, resource, nodes, path, start = found
            if tree is None:
                route.chosen[first] = start
                tree = set()
                for option, reached, _ in group[first][1]:
                    if option == start:
                        tree |= {state for n in reached.tolist() for state in (n, count + n)}
            if resource is not None:
                route.chosen[k] = resource
            steps = [(0 if state < 2 * count else 1, state % count) for state in path]
            for (layer, node), (other, _) in zip(steps, steps[1:]):
                if other != layer:
                    route.vias[node] = int(self.via_choice[node])
            route.paths.append(steps)
            tree |= {state for layer, n in steps for state in ((n, count + n) if layer == 0 else (2 * count + n,))}
            tree |= {state for n in nodes.tolist() for state in (n, count + n)}
            pending.discard(k)

        for resource in route.chosen.values():
            if resource is not None:
                route.resources.add(resource)
        for steps in route.paths:
            for layer, node in steps:
                route.resources.add(node + layer * count)
        route.resources |= set(route.vias.values())
        return route

    def shared(self, routes, keep=False):
        tracks = self.tracks
        use = {net: np.zeros(tracks.resources) for net in routes}
        for net, route in routes.items():
            use[net][list(route.resources)] = 1.0
        total = sum(use.values(), np.zeros(tracks.resources))
        found = []
        for net in routes:
            crowd = (tracks.keep_conflict if keep else tracks.conflict) @ (total - use[net])
            for resource in np.nonzero((use[net] > 0) & (crowd > 0))[0].tolist():
                found.append((net, resource))
            if keep:
                continue
            vias = set(routes[net].vias.values())
            for via in sorted(vias):
                if tracks.contact_conflict.get(via, set()) & vias:
                    found.append((net, via))
        return found

    def run(self):
        tracks = self.tracks
        history = np.zeros(tracks.resources)
        routes = {}
        use = {net: np.zeros(tracks.resources) for net in self.order}
        total = np.zeros(tracks.resources)
        factor = PRESENT_FIRST
        kept, settled, stale = None, None, 0

        # the rounds for the landings follow the settled round, even where it is the last of the routing rounds
        for round_number in range(self.rounds + KEEP_ROUNDS):
            if not settled and round_number == self.rounds:
                break
            # every net is ripped up and routed again against the present use of the others
            for net in self.order:
                total -= use[net]
                pressure = tracks.conflict @ total
                if settled:
                    pressure = pressure + tracks.keep_conflict @ total

                # once settled, a pin may leave the reach of its terminals for a place whose landings are clear
                routes[net] = self.route_net(net, pressure, history, factor, pin_costs=not settled)
                use[net] = np.zeros(tracks.resources)
                use[net][list(routes[net].resources)] = 1.0
                total += use[net]
            found = self.shared(routes)

            # Once no resource is shared, the landings of the pins count too for a few more rounds, and the
            # routing that covers the fewest pins is kept, so that the landings never make a settled routing fail.
            if not found:
                settled = settled or round_number + 1
                covered = self.covered_pins(routes)
                if kept is None or len(covered) < len(kept[1]):
                    kept, stale = (dict(routes), covered, round_number + 1), 0
                else:
                    stale += 1
            if settled:
                if not kept[1] or stale == KEEP_STALE or round_number + 1 >= settled + KEEP_ROUNDS:
                    break
                found += self.shared(routes, keep=True)
            for _, resource in found:
                history[resource] += HISTORY_STEP
            factor *= PRESENT_GROWTH
        if settled:
            routes, _, self.rounds_taken = kept
            self.clear_landings(routes, history, factor)
            return routes
        net, resource = found[0]
        error = self.sharing(net, resource, routes)
        error.places = sorted({(box.left + box.right) // 2 for _, resource in found
                               for box in [tracks.resource_shapes(resource)[0][1]]})
        raise error

    def pin_choice(self, net, route):
        return next((resource for k, resource in route.chosen.items() if self.terminals[net][k][0].pin), None)

    def covered_pins(self, routes):
        return sorted({net for net, resource in self.shared(routes, keep=True)
                       if resource == self.pin_choice(net, routes[net])})

    def clear_landings(self, routes, history, factor):
        # The net of a covered pin and the nets over it are routed again among themselves, with the landings
        # counting as conflicts and all other nets held where they are. Where they settle, the pin is clear, and
        # where they do not, the routing stays as it was.
        tracks = self.tracks
        for net in self.covered_pins(routes):
            pin = self.pin_choice(net, routes[net])
            row = set(tracks.keep_conflict.getrow(pin).indices.tolist())
            covering = sorted(other for other, route in routes.items() if other != net and route.resources & row)
            if not covering:
                continue

            # a pin that is covered near its own terminals may move to any track, at no cost for the distance
            moved = self.settle([net] + covering, routes, history.copy(), factor)
            if moved is not None:
                routes.update(moved)
        self.covered = self.covered_pins(routes)

    def settle(self, nets, routes, history, factor):
        tracks = self.tracks
        held = np.zeros(tracks.resources)
        for other, route in routes.items():
            if other not in nets:
                held[list(route.resources)] += 1.0
        crowd = tracks.conflict @ held + tracks.keep_conflict @ held
        saved = {net: self.blocked[net] for net in nets}
        for net in nets:
            self.blocked[net] = saved[net] | (crowd > 0)
        trial = {net: routes[net] for net in nets}
        try:
            for _ in range(LOCAL_ROUNDS):
                for net in nets:
                    total = np.zeros(tracks.resources)
                    for other in nets:
                        if other != net:
                            total[list(trial[other].resources)] += 1.0
                    pressure = tracks.conflict @ total + tracks.keep_conflict @ total
                    trial[net] = self.route_net(net, pressure, history, factor, pin_costs=False)
                found = self.shared(trial) + self.shared(trial, keep=True)
                if not found:
                    break
                for _, resource in found:
                    history[resource] += HISTORY_STEP
                factor *= PRESENT_GROWTH
            else:
                return None
        except RouteError:
            return None
        finally:
            self.blocked.update(saved)
        if any(crowd[list(route.resources)].any() for route in trial.values()):
            return None
        return trial

    def sharing(self, net, resource, routes):
        tracks = self.tracks
        row = set(tracks.conflict.getrow(resource).indices.tolist())
        others = sorted(other for other, route in routes.items() if other != net and route.resources & row)
        if not others:
            layer, box = tracks.resource_shapes(resource)[1]
            x = (box.left + box.right) // 2
            message = (f"{self.cell}: {net} still has two vias nearer than their space at x = {x / 1000:g} um, "
                       f"y = {(box.bottom + box.top) / 2000:g} um after {self.rounds} rounds")
            return RouteError(message, net, x=x)
        layer, box = tracks.resource_shapes(resource)[0]
        for other in others:
            for near in sorted(routes[other].resources & row):
                for one, mine in tracks.resource_shapes(resource):
                    for two, theirs in tracks.resource_shapes(near):
                        if one == two and one not in KEEP_OUT and mine.gap(theirs) < tracks.space[one]:
                            layer, box = one, mine
        x = (box.left + box.right) // 2
        message = (f"{self.cell}: {net} still shares {layer} with {', '.join(others)} at x = {x / 1000:g} um, "
                   f"y = {(box.bottom + box.top) / 2000:g} um after {self.rounds} rounds")
        return RouteError(message, net, x=x)

    def draw(self, routes):
        plan, tracks = self.plan, self.tracks
        count = tracks.count
        self.keep_outs = []
        for net, route in routes.items():
            for k, resource in route.chosen.items():
                if resource is None:
                    continue
                shapes = tracks.resource_shapes(resource)
                for layer, box in shapes:
                    if layer in KEEP_OUT:
                        if net not in self.covered:
                            self.keep_outs.append((KEEP_OUT[layer], net, box))
                    else:
                        plan.add(layer, net, box)
                if self.terminals[net][k][0].pin:
                    plan.pins[net] = [box for layer, box in shapes if layer == "metal1"]
            for steps in route.paths:
                pieces = [[steps[0]]]
                for step in steps[1:]:
                    if step[0] != pieces[-1][-1][0]:
                        for layer, box in tracks.resource_shapes(route.vias[step[1]]):
                            plan.add(layer, net, box)
                        pieces.append([])
                    if not pieces[-1] or pieces[-1][-1] != step:
                        pieces[-1].append(step)
                for piece in pieces:
                    self.segments(net, piece)

    def segments(self, net, piece):
        layer = "metal1" if piece[0][0] == 0 else "metal2"
        half = self.tracks.half if layer == "metal1" else self.tracks.half2
        points = [self.tracks.point(node) for _, node in piece]
        start = 0
        for end in range(1, len(points) + 1):
            if end == len(points) or (points[end][0] != points[start][0] and points[end][1] != points[start][1]):
                xs = [p[0] for p in points[start:end]]
                ys = [p[1] for p in points[start:end]]
                self.plan.add(layer, net, Box(min(xs) - half, min(ys) - half, max(xs) + half, max(ys) + half))
                start = end - 1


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


def grow_small(plan, layer, space, area, keep_outs=()):
    least = area * 1e6
    nets = {}
    for net, box in plan.shapes[layer]:
        nets.setdefault(net, db.Region()).insert(box.db())
    for net, region in nets.items():
        for polygon in region.merged().each():
            if polygon.area() >= least - 1e-6:
                continue

            # a short piece is lengthened along one side, to whichever end keeps clear of other nets, and
            # failing that one of its parts is
            box = polygon.bbox()
            piece = db.Region(polygon)
            parts = [box] + sorted((shape.db() for owner, shape in plan.shapes[layer] if owner == net
                                    and not piece.interacting(db.Region(shape.db())).is_empty()),
                                   key=lambda b: -b.area())
            options = []
            for part in parts:
                vertical = -(-int(least - polygon.area()) // (10 * part.width())) * 10
                across = -(-int(least - polygon.area()) // (10 * part.height())) * 10
                for step in range(0, vertical + 1, 10):
                    options.append(Box(part.left, part.bottom - step, part.right, part.top + vertical - step))
                for step in range(0, across + 1, 10):
                    options.append(Box(part.left - step, part.bottom, part.right + across - step, part.top))
            for grown in options:
                if not plan.inside(grown) or plan.conflict(layer, net, grown, space / 1000):
                    continue
                if any(kept == layer and other != net and grown.gap(box) < space for kept, other, box in keep_outs):
                    continue
                if (piece + db.Region(grown.db())).merged().area() >= least - 1e-6:
                    plan.add(layer, net, grown)
                    break
            else:
                raise RouteError(f"{plan.stick['cell']}: a piece of {layer} on {net} is below its least area "
                                 f"and cannot grow at x = {box.center().x / 1000:g} um", net, x=box.center().x)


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
            raise RouteError(f"{cell}: {layer} joins the nets {sorted(map(str, owners))}", None,
                             x=polygon.bbox().center().x)
    for found, what in ((merged.space_check(space), f"shapes nearer than {space} nm"),
                        (merged.width_check(width), f"narrower than {width} nm")):
        for pair in found.each():
            box = pair.bbox()
            raise RouteError(f"{cell}: {layer} {what} at x = {box.center().x / 1000:g} um, "
                             f"y = {box.center().y / 1000:g} um", None, x=box.center().x)
    return merged


def check_keep_outs(plan, keep_outs, spaces):
    for layer, net, box in keep_outs:
        for other, shape in plan.shapes[layer]:
            if other != net and box.gap(shape) < spaces[layer]:
                x = (box.left + box.right) // 2
                raise RouteError(f"{plan.stick['cell']}: {layer} of {other} comes nearer than {spaces[layer]} nm to "
                                 f"the landings of the pin {net} at x = {x / 1000:g} um", other, x=x)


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
            options, costs = pad_options(plan, run)
            terminals.setdefault(run.net, []).append(Terminal(name, options=options, costs=costs))
    for net, boxes in straps.items():
        for box in boxes:
            terminals.setdefault(net, []).append(
                Terminal(f"the column at x = {(box.left + box.right) / 2000:g} um", fixed=[("metal1", box)])
            )

    # a supply net in the other strip reaches its rail through the columns that tie it there, and has no pin
    for net in terminals:
        if net in supplies:
            if not plan.rail_straps.get(net):
                raise DrawError(f"{cell}: {net} stands in the other strip but no column ties it to its rail")
            terminals[net] += [Terminal(f"the rail column at x = {(box.left + box.right) / 2000:g} um",
                                        fixed=[("metal1", box)]) for box in plan.rail_straps[net]]
        elif net in ports:
            xs = [(box.left + box.right) // 2 for terminal in terminals[net]
                  for shapes in terminal.options + [terminal.fixed] for layer, box in shapes if layer == "metal1"]
            options, costs = pin_options(plan, min(xs), max(xs))
            terminals[net].append(Terminal("the pin", options=options, costs=costs, pin=True))
    for port in ports:
        if port not in supplies and port not in terminals:
            raise DrawError(f"{cell}: the port {port} reaches no device")
    return terminals


def first_order(plan, terminals):
    ports = plan.stick["ports"]
    return sorted(terminals, key=lambda net: (net not in ports, -len(terminals[net])))




def route(plan, terminals, order, rounds=ROUNDS):
    r = plan.r
    negotiation = Negotiation(plan, terminals, order, rounds)
    negotiation.draw(negotiation.run())

    close_gaps(plan, "metal1", nm(r.metal1_space))
    close_gaps(plan, "metal2", nm(r.metal2_space))
    close_gaps(plan, "gatpoly", nm(r.poly_space))
    grow_small(plan, "metal2", nm(r.metal2_space), r.metal2_area, negotiation.keep_outs)
    grow_small(plan, "metal1", nm(r.metal1_space), r.metal1_area)
    check_keep_outs(plan, negotiation.keep_outs, negotiation.tracks.space)
    check_layer(plan, "metal1", nm(r.metal1_space), nm(r.metal1_width))
    check_layer(plan, "metal2", nm(r.metal2_space), nm(r.metal2_width))
    check_layer(plan, "via1", nm(r.via1_space), nm(r.via1_size))
    check_layer(plan, "gatpoly", nm(r.poly_space), nm(r.gate_length))
    return negotiation
