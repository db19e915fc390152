from pathlib import Path

import klayout.db as db
import pytest

from wisket import route as maze
from wisket.draw import Plan
from wisket.geometry import Geometry
from wisket.netlist import read_cdl
from wisket.shapes import Box, DrawError
from wisket.stick import build

FIXTURES = Path(__file__).resolve().parent / "fixtures"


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
        maze.check_layer(plan, "metal1", 180, 160)
    else:
        with pytest.raises(DrawError, match=r"^NAND3_X1: metal1 shapes nearer than 180 nm at x = 0.7475? um, y = 1.5 um"):
            maze.check_layer(plan, "metal1", 180, 160)


@pytest.mark.parametrize("width, passes", [(155, False), (160, True)])
def test_width_of_a_wire(plan, width, passes):
    plan.add("metal1", "A", Box(500, 1000, 500 + width, 2000))
    if passes:
        maze.check_layer(plan, "metal1", 180, 160)
    else:
        with pytest.raises(DrawError, match="narrower than 160 nm"):
            maze.check_layer(plan, "metal1", 180, 160)


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_two_nets_that_touch_are_a_short(plan, first, second):
    plan.add("metal1", first, Box(500, 1000, 660, 2000))
    plan.add("metal1", second, Box(660, 1000, 820, 2000))
    with pytest.raises(DrawError, match=r"metal1 joins the nets \['A', 'B'\]"):
        maze.check_layer(plan, "metal1", 180, 160)


def test_gap_within_a_net_is_closed(plan):
    plan.add("metal1", "A", Box(500, 1000, 660, 2000))
    plan.add("metal1", "A", Box(760, 1000, 920, 2000))
    maze.close_gaps(plan, "metal1", 180)
    assert merged_area(plan, "metal1", "A") == [420 * 1000]
    maze.check_layer(plan, "metal1", 180, 160)


def test_short_piece_grows_to_the_least_area(plan):
    plan.add("metal1", "A", Box(1000, 1500, 1160, 1760))
    plan.add("metal1", "B", Box(800, 1940, 1400, 2100))
    maze.grow_small(plan, "metal1", 180, plan.r.metal1_area)
    assert merged_area(plan, "metal1", "A")[0] >= 90000
    maze.check_layer(plan, "metal1", 180, 160)


def test_short_piece_with_no_room_fails(plan):
    plan.add("metal1", "A", Box(1000, 1500, 1160, 1760))
    plan.add("metal1", "B", Box(400, 1940, 1800, 2100))
    plan.add("metal1", "B", Box(400, 1160, 1800, 1320))
    plan.add("metal1", "B", Box(580, 1320, 820, 1940))
    plan.add("metal1", "B", Box(1340, 1320, 1580, 1940))
    with pytest.raises(DrawError, match=r"a piece of metal1 on A is below its least area and cannot grow"):
        maze.grow_small(plan, "metal1", 180, plan.r.metal1_area)


# the router's grid

def nodes_near(router, x, y):
    column = int(abs(router.xs - x).argmin())
    row = int(abs(router.ys - y).argmin())
    return row * router.nx + column


def test_own_net_is_met_square_on_or_kept_a_space_away(plan):
    plan.add("metal1", "A", Box(1000, 1000, 1160, 1500))
    router = maze.Router(plan)
    blocked = router.blocked("A")
    assert not blocked[nodes_near(router, 1080, 1600)]
    assert not blocked[nodes_near(router, 1280, 1200)]
    assert blocked[nodes_near(router, 1280, 1600)]
    assert router.blocked("B")[nodes_near(router, 1080, 1600)]


def test_path_on_an_empty_grid_turns_once(plan):
    router = maze.Router(plan)
    free = ~router.blocked("A")
    start, end = nodes_near(router, 400, 1000), nodes_near(router, 1600, 2400)
    path = router.search(free, [start], {end})
    rows = [node // router.nx for node in path]
    turns = sum(1 for a, b, c in zip(rows, rows[1:], rows[2:]) if (a == b) != (b == c))
    assert path[0] == end and path[-1] == start
    assert turns == 1


def test_path_over_a_wall_takes_metal2_with_vias_apart(plan):
    plan.add("metal1", "wall", Box(1200, -300, 1360, 4100))
    router = maze.Router(plan)
    free = ~router.blocked("A")
    start, end = nodes_near(router, 600, 1800), nodes_near(router, 2000, 1800)
    assert router.search(free, [start], {end}) is None
    path = router.search(free, [start], {end}, *router.second_layer("A"))
    router.wire("A", path)
    vias = [box for _, box in plan.shapes["via1"]]
    assert len(vias) == 2
    assert vias[0].gap(vias[1]) >= 220
    maze.check_layer(plan, "via1", 220, 190)
