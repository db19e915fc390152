import json
from pathlib import Path

import klayout.db as db
import pytest

import numpy as np

from wisket import route as router
from wisket.draw import Plan, add_room, plan_cell, track_terminals
from wisket.draw import main as draw_main
from wisket.geometry import Geometry
from wisket.netlist import read_cdl
from wisket.shapes import Box, DrawError, nm
from wisket.stick import build

FIXTURES = Path(__file__).resolve().parent / "fixtures"
CASES = Path(__file__).resolve().parent / "cases" / "topology"
CASE_INPUTS = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def geometry():
    return Geometry()


@pytest.fixture
def plan(geometry):
    stick = build(read_cdl(FIXTURES / "NAND3_X1.cdl")["NAND3_X1"], geometry)
    plan = Plan(geometry, stick, geometry.first_column)
    plan.shapes = {layer: [] for layer in plan.shapes}
    return plan


def merged_area(plan, layer, net):
    region = db.Region()
    for owner, box in plan.shapes[layer]:
        if owner == net:
            region.insert(box.db())
    return [polygon.area() for polygon in region.merged().each()]


# own layout checks

@pytest.mark.parametrize("gap, passes", [(175, False), (180, True)])
def test_spacing_between_nets(plan, gap, passes):
    plan.add("metal1", "A", Box(500, 1000, 660, 2000))
    plan.add("metal1", "B", Box(660 + gap, 1000, 820 + gap, 2000))
    if passes:
        router.check_layer(plan, "metal1", 180, 160)
    else:
        with pytest.raises(DrawError, match=r"^NAND3_X1: metal1 shapes nearer than 180 nm at x = 0.7475? um, y = 1.5 um"):
            router.check_layer(plan, "metal1", 180, 160)


@pytest.mark.parametrize("width, passes", [(155, False), (160, True)])
def test_width_of_a_wire(plan, width, passes):
    plan.add("metal1", "A", Box(500, 1000, 500 + width, 2000))
    if passes:
        router.check_layer(plan, "metal1", 180, 160)
    else:
        with pytest.raises(DrawError, match="narrower than 160 nm"):
            router.check_layer(plan, "metal1", 180, 160)


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_two_nets_that_touch_are_a_short(plan, first, second):
    plan.add("metal1", first, Box(500, 1000, 660, 2000))
    plan.add("metal1", second, Box(660, 1000, 820, 2000))
    with pytest.raises(DrawError, match=r"metal1 joins the nets \['A', 'B'\]"):
        router.check_layer(plan, "metal1", 180, 160)


def test_gap_within_a_net_is_closed(plan):
    plan.add("metal1", "A", Box(500, 1000, 660, 2000))
    plan.add("metal1", "A", Box(760, 1000, 920, 2000))
    router.close_gaps(plan, "metal1", 180)
    assert merged_area(plan, "metal1", "A") == [420 * 1000]
    router.check_layer(plan, "metal1", 180, 160)


def test_short_piece_grows_to_the_least_area(plan):
    plan.add("metal1", "A", Box(1000, 1500, 1160, 1760))
    plan.add("metal1", "B", Box(800, 1940, 1400, 2100))
    router.grow_small(plan, "metal1", 180, plan.r.metal1_area)
    assert merged_area(plan, "metal1", "A")[0] >= 90000
    router.check_layer(plan, "metal1", 180, 160)


def test_short_piece_with_no_room_fails(plan):
    plan.add("metal1", "A", Box(1000, 1500, 1160, 1760))
    plan.add("metal1", "B", Box(400, 1940, 1800, 2100))
    plan.add("metal1", "B", Box(400, 1160, 1800, 1320))
    plan.add("metal1", "B", Box(580, 1320, 820, 1940))
    plan.add("metal1", "B", Box(1340, 1320, 1580, 1940))
    with pytest.raises(DrawError, match=r"a piece of metal1 on A is below its least area and cannot grow"):
        router.grow_small(plan, "metal1", 180, plan.r.metal1_area)


# the track router

def node(tracks, x, y):
    column = int(abs(tracks.xs - x).argmin())
    row = int(abs(tracks.ys - y).argmin())
    return row * tracks.nx + column


def test_own_net_is_overlapped_or_kept_a_space_away(plan):
    tracks = router.Tracks(plan)
    strap = [("A", Box(1020, 610, 1180, 1210))]
    own = tracks.grid_blocked("A", strap, "metal1", 80)
    other = tracks.grid_blocked("B", strap, "metal1", 80)
    inside = node(tracks, 1100, 1080)
    assert not own[inside] and other[inside]
    assert not own[node(tracks, 1100, 1550)]
    near = next(int(x) for x in tracks.xs if 1180 < x - 80 < 1180 + 180)
    assert not own[node(tracks, near, 1080)] and other[node(tracks, near, 1080)]
    assert own[node(tracks, near, 1260)]


def test_corner_to_corner_joint_is_blocked(plan):
    tracks = router.Tracks(plan)
    x, y = int(tracks.xs[3]), int(tracks.ys[5])
    corner = [("A", Box(x + 80, y + 80, x + 400, y + 400))]
    assert tracks.grid_blocked("A", corner, "metal1", 80)[node(tracks, x, y)]


@pytest.fixture
def negotiation(geometry):
    stick = build(read_cdl(FIXTURES / "AOI21_X1.cdl")["AOI21_X1"], geometry)
    plan = Plan(geometry, stick, geometry.first_column)
    terminals = track_terminals(plan)
    return router.Negotiation(plan, terminals, router.first_order(plan, terminals))


def route_on(*resources):
    route = router.Route()
    route.resources = set(resources)
    return route


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_two_nets_on_one_track_are_shared_in_either_order(negotiation, first, second):
    tracks = negotiation.tracks
    here = node(tracks, 1440, 1550)
    routes = {first: route_on(here), second: route_on(here)}
    found = negotiation.shared(routes)
    assert {net for net, _ in found} == {"A", "B"}


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_wires_a_space_apart_are_not_shared(negotiation, first, second):
    tracks = negotiation.tracks
    routes = {first: route_on(node(tracks, 1440, 740)), second: route_on(node(tracks, 1440, 1080))}
    assert negotiation.shared(routes) == []
    routes = {first: route_on(node(tracks, 1440, 840)), second: route_on(node(tracks, 1440, 1080))}
    assert {net for net, _ in negotiation.shared(routes)} == {"A", "B"}


def test_two_vias_of_one_net_nearer_than_their_space_are_found(negotiation):
    tracks = negotiation.tracks
    route = route_on()
    lanes = np.nonzero(tracks.second[:tracks.nx])[0]
    low, high = node(tracks, int(tracks.xs[lanes[1]]), 740), node(tracks, int(tracks.xs[lanes[1]]), 1080)
    route.vias = {low: 2 * tracks.count + low, high: 2 * tracks.count + high}
    assert [net for net, _ in negotiation.shared({"A": route})] == ["A", "A"]
    route.vias = {low: 2 * tracks.count + low}
    assert negotiation.shared({"A": route}) == []


@pytest.mark.parametrize("backwards", [False, True])
def test_over_full_cell_stops_naming_the_net(geometry, backwards):
    # the transmission-gate multiplexer without the room that its stick diagram gives it, its nets routed in
    # either order
    stick = build(read_cdl(CASES / "TGMUX2.cdl")["TGMUX2"], geometry)
    for slot in stick["slots"]:
        slot.pop("room", None)
    plan = Plan(geometry, stick, geometry.first_column)
    terminals = track_terminals(plan)
    order = router.first_order(plan, terminals)
    with pytest.raises(router.RouteError, match=r"^TGMUX2: \w+ still shares (metal1|metal2|gatpoly) with [\w, ]+ at "
                                              r"x = [\d.]+ um, y = [\d.]+ um after 100 rounds$") as error:
        router.route(plan, terminals, order[::-1] if backwards else order)
    assert error.value.net in stick["ports"] + ["s_b"]
    assert error.value.places


def test_negotiation_of_a_small_cell_ends_within_its_rounds(negotiation):
    routes = negotiation.run()
    assert 1 <= negotiation.rounds_taken <= router.ROUNDS
    assert negotiation.shared(routes) == []


# pin landings kept clear

def keep_out(shapes):
    return next(box for layer, box in shapes if layer == "metal2_keep")


def test_pin_options_keep_a_metal2_column_of_the_least_area(plan):
    r = plan.r
    half, step = nm(r.metal2_width) // 2, nm(r.grid)
    options, _ = router.pin_options(plan, 0, plan.width)
    for shapes in options:
        landing = next(box for layer, box in shapes if layer == "metal1")
        keep = keep_out(shapes)
        x = (landing.left + landing.right) // 2
        assert x % nm(r.metal2_pitch) == 0 and (keep.left, keep.right) == (x - half, x + half)
        assert (keep.right - keep.left) * (keep.top - keep.bottom) >= round(r.metal2_area * 1e6)
        assert keep.bottom <= landing.bottom and keep.top >= landing.top
        assert keep.bottom % step == 0 and keep.top % step == 0


def test_keep_out_conflicts_with_other_metal2_nearer_than_its_space(negotiation):
    tracks = negotiation.tracks
    pin = next(resource for net, group in negotiation.terminals.items() for terminal, choices in group
               if terminal.pin for resource, _, _ in choices[len(choices) // 2:])
    keep = keep_out(tracks.resource_shapes(pin))
    wires = [tracks.count + node for node in np.nonzero(tracks.second)[0].tolist()]
    near = {wire for wire in wires if keep.gap(tracks.resource_shapes(wire)[0][1]) < 210}
    assert near and near != set(wires)
    assert set(tracks.keep_conflict.getrow(pin).indices.tolist()) & set(wires) == near
    assert not set(tracks.conflict.getrow(pin).indices.tolist()) & near


def test_negotiation_of_a_small_cell_clears_its_pins_and_draws_no_keep_out(negotiation):
    plan = negotiation.plan
    routes = negotiation.run()
    assert negotiation.covered == [] and negotiation.shared(routes, keep=True) == []
    negotiation.draw(routes)
    kept = {(box.left, box.bottom, box.right, box.top) for _, _, box in negotiation.keep_outs}
    assert len(kept) == len([net for net in plan.pins if net not in ("VDD", "VSS")])
    assert not kept & {(box.left, box.bottom, box.right, box.top) for _, box in plan.shapes["metal2"]}
    assert "metal2_keep" not in plan.shapes


@pytest.mark.parametrize("gap, passes", [(210, True), (205, False)])
def test_other_metal2_a_space_from_a_keep_out(plan, gap, passes):
    keep_outs = [("metal2", "A", Box(860, 1110, 1060, 1830))]
    plan.add("metal2", "B", Box(1060 + gap, 1000, 1260 + gap, 2000))
    if passes:
        router.check_keep_outs(plan, keep_outs, {"metal2": 210})
    else:
        with pytest.raises(router.RouteError, match=r"^NAND3_X1: metal2 of B comes nearer than 210 nm to the "
                                                    r"landings of the pin A at x = 0.96 um$"):
            router.check_keep_outs(plan, keep_outs, {"metal2": 210})


def test_short_piece_grows_clear_of_a_keep_out(plan):
    # the piece of B would grow down over the landings of A, since C leaves it too little room above
    keep_outs = [("metal2", "A", Box(900, 1000, 1100, 1720))]
    plan.add("metal2", "B", Box(900, 1930, 1100, 2130))
    plan.add("metal2", "C", Box(700, 2440, 1300, 2640))
    plain = Plan(plan.g, plan.stick, plan.first_column)
    plain.shapes = {layer: list(shapes) for layer, shapes in plan.shapes.items()}
    router.grow_small(plain, "metal2", 210, plan.r.metal2_area)
    assert any(net == "B" and box.bottom < 1930 for net, box in plain.shapes["metal2"])
    router.grow_small(plan, "metal2", 210, plan.r.metal2_area, keep_outs)
    assert merged_area(plan, "metal2", "B")[0] >= 144000
    router.check_keep_outs(plan, keep_outs, {"metal2": 210})


# room for a cell that the tracks cannot hold

@pytest.mark.parametrize("places, column, nets", [
    ([0.6, 0.7, 1.6], 1, ("VDD", "n2")),
    ([1.6, 0.7, 0.6], 1, ("VDD", "n2")),
    ([1.6, 0.6, 1.7], 2, ("n1", "Y")),
    ([0.6, 1.7, 1.6], 2, ("n1", "Y")),
])
def test_room_goes_beside_the_column_of_most_shared_places(geometry, places, column, nets):
    stick = build(read_cdl(FIXTURES / "AOI21_X1.cdl")["AOI21_X1"], geometry)
    offsets, _ = geometry.place(stick["slots"])
    add_room(stick, geometry, places)
    rooms = [(slot["p"], slot["n"], slot["room"]) for slot in stick["slots"] if slot.get("room")]
    assert rooms == [nets + (geometry.site,)]
    assert stick["added_room"] == [offsets[column]]
    assert geometry.place(stick["slots"])[0][-1] == pytest.approx(offsets[-1] + geometry.site)


# broken stick diagrams

@pytest.mark.parametrize("damage", ["truncated", "unknown slot", "no slots"])
def test_broken_stick_diagram_fails(geometry, tmp_path, capsys, damage):
    stick = build(read_cdl(FIXTURES / "AOI21_X1.cdl")["AOI21_X1"], geometry)
    text = json.dumps(stick)
    if damage == "truncated":
        text = text[:len(text) // 2]
    elif damage == "unknown slot":
        stick["slots"][3]["type"] = "wire"
        text = json.dumps(stick)
    else:
        del stick["slots"]
        text = json.dumps(stick)
    (tmp_path / "cell.json").write_text(text)
    assert draw_main([str(tmp_path / "cell.json"), str(tmp_path / "cell.gds")]) == 1
    assert capsys.readouterr().err.startswith("wisket.draw: ")
    assert not (tmp_path / "cell.gds").exists()


# supply nets in the other strip

def test_supply_in_the_other_strip_keeps_its_rail_as_pin(geometry):
    stick = build(read_cdl(CASE_INPUTS / "supply_strip.cdl")["TIEINV"], geometry)
    plan = plan_cell(stick, geometry)
    rails = {net: [(box.left, box.bottom, box.right, box.top) for box in boxes] for net, boxes in plan.pins.items()}
    assert rails["VDD"] == [(0, 3560, plan.width, 4000)]
    assert rails["VSS"] == [(0, -220, plan.width, 220)]


def test_supply_in_the_other_strip_without_a_rail_column_fails(geometry):
    stick = build(read_cdl(CASE_INPUTS / "supply_strip.cdl")["NFOLLOW"], geometry)
    with pytest.raises(DrawError, match="^NFOLLOW: VDD stands in the other strip but no column ties it to its rail$"):
        plan_cell(stick, geometry)


# split runs and pins

def test_one_sided_gate_joins_the_split_strap_of_its_net(geometry):
    stick = build(read_cdl(CASE_INPUTS / "split_lone.cdl")["SPLIT_LONE"], geometry)
    plan = Plan(geometry, stick, geometry.first_column)
    runs = router.runs_of(plan)
    assert sorted((run.kind, run.net, len(run.gates)) for run in runs) == [("n", "NG", 2), ("p", "PG", 3)]
    assert plan_cell(stick, geometry).sites == stick["predicted_sites"]


def test_pin_beyond_its_terminals_pays_for_the_wire(geometry):
    plan = Plan(geometry, build(read_cdl(FIXTURES / "BUF3.cdl")["BUF3"], geometry), geometry.first_column)
    pitch = round(geometry.rules.metal2_pitch * 1000)
    options, costs = router.pin_options(plan, 4 * pitch, 6 * pitch)
    by_x = {}
    for shapes, cost in zip(options, costs):
        box = shapes[0][1]
        by_x[(box.left + box.right) // 2] = cost
    assert by_x[3 * pitch] == by_x[7 * pitch] == 0
    assert by_x[2 * pitch] == by_x[8 * pitch] == pitch
    assert by_x[1 * pitch] == 2 * pitch
