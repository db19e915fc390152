import copy
import itertools
import json
import subprocess
import sys
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from wisket.geometry import Geometry
from wisket.netlist import NetlistError, read_cdl
from wisket.stick import (
    SUPPLY, Finger, Placer, StickError, arrange, build, cell_entry, check_connections, closed_edge, excess,
    finger_width, main, order_stage, pair_columns, routing_demand, search_placement, strip_width,
)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BUILT = ROOT / "build" / "cdl"


@pytest.fixture(scope="module")
def geometry():
    return Geometry()


def cell_of(case, name=None):
    cells = read_cdl(CASES / case)
    return cells[name] if name else next(iter(cells.values()))


def check_trail(stick, cell):
    devices = {d.name: d for d in cell.devices}
    slots = stick["slots"]
    used = []
    for index, slot in enumerate(slots):
        if slot["type"] != "gate":
            continue
        left, right = slots[index - 1], slots[index + 1]
        assert left["type"] == right["type"] == "diffusion"
        assert slot["p"]["gate"] == slot["n"]["gate"], index
        for side in ("p", "n"):
            device = devices[slot[side]["device"]]
            assert {device.drain, device.source} == {left[side], right[side]}, (index, side)
            used.append(device.name)
    assert sorted(used) == sorted(devices)


def fewest_breaks(cell):
    ends = {(d.kind, d.gate): (d.drain, d.source) for d in cell.devices}
    gates = sorted({d.gate for d in cell.devices})
    fewest = len(gates)
    for order in itertools.permutations(gates):
        for flips in itertools.product((False, True), repeat=2 * len(gates)):
            strips = [
                [ends[kind, g][::-1] if flip else ends[kind, g] for g, flip in zip(order, flips[k::2])]
                for k, kind in enumerate("pn")
            ]
            breaks = sum(
                any(strip[i][1] != strip[i + 1][0] for strip in strips) for i in range(len(order) - 1)
            )
            fewest = min(fewest, breaks)
    return fewest


# gate order

@pytest.mark.parametrize("case", ["inv.cdl", "nand2.cdl", "nor2.cdl", "aoi21.cdl"])
def test_single_stage_follows_a_common_euler_trail(geometry, case):
    cell = cell_of(case)
    stick = build(cell, geometry)
    assert stick["breaks"] == 0
    kinds = [slot["type"] for slot in stick["slots"]]
    assert kinds == ["diffusion", "gate"] * stick["gate_columns"] + ["diffusion"]
    check_trail(stick, cell)


def test_stage_without_common_trail_takes_fewest_breaks(geometry):
    cell = cell_of("aoi221.cdl")
    stick = build(cell, geometry)
    fewest = fewest_breaks(cell)
    assert fewest >= 1
    assert stick["breaks"] == fewest
    assert sum(slot["type"] == "break" for slot in stick["slots"]) == fewest
    check_trail(stick, cell)


# folding

@pytest.mark.parametrize("name, device, fingers", [
    ("FITS", "MP0", 1),
    ("PMOS_FOLDS", "MP0", 2),
    ("FITS", "MN0", 1),
    ("NMOS_FOLDS", "MN0", 2),
])
def test_fold_at_strip_height(geometry, name, device, fingers):
    folded = build(cell_of("fold.cdl", name), geometry)["devices"][device]
    assert 0 <= folded["width"] - strip_width(geometry, folded["kind"]) <= 0.005 + 1e-9
    assert folded["fingers"] == fingers


# 0.61 um in three fingers is 0.2033 um each, which the 5 nm step would round to 0.615 um in all, within 1 %
def test_narrow_finger_takes_the_coarse_step(geometry):
    with pytest.raises(StickError, match=r"^NARROW: device MN0: width 0.61 um folds into 3 fingers of 0.21 um, "
                                         r"0.63 um in all, more than 1% over"):
        build(cell_of("fold.cdl", "NARROW"), geometry)


# folding by device

@pytest.mark.parametrize("name, count", [("BESIDE_TWO", 2), ("BESIDE_FOUR", 4), ("BESIDE_SIXTEEN", 16)])
def test_weak_device_keeps_one_finger_beside_a_strong_one(geometry, name, count):
    stick = build(cell_of("shaper.cdl", name), geometry)
    devices = stick["devices"]
    assert (devices["MN0"]["fingers"], devices["MN0"]["finger_width"]) == (1, 0.3)
    assert (devices["MP0"]["fingers"], devices["MP0"]["finger_width"]) == (count, 1.12)
    gates = [slot for slot in stick["slots"] if slot["type"] == "gate"]
    assert sum(bool(slot["p"] and slot["n"]) for slot in gates) == 1
    assert sum(bool(slot["p"] and not slot["n"]) for slot in gates) == count - 1
    assert all(slot["n"]["length"] == 0.5 for slot in gates if slot["n"])


@pytest.mark.parametrize("name, pmos, nmos", [
    ("WEAK_PMOS", (1, 0.3), (2, 0.74)),
    ("SHARED_AT_CONTACT", (2, 1.12), (2, 0.3)),
    ("OWN_BELOW_CONTACT", (2, 1.12), (1, 0.58)),
    ("SHARED_BY_NMOS", (2, 0.3), (2, 0.74)),
    ("OWN_PAST_ROUNDING", (2, 1.12), (1, 0.59)),
])
def test_devices_share_a_finger_count_only_where_each_finger_takes_a_contact(geometry, name, pmos, nmos):
    devices = build(cell_of("shaper.cdl", name), geometry)["devices"]
    assert (devices["MP0"]["fingers"], devices["MP0"]["finger_width"]) == pmos
    assert (devices["MN0"]["fingers"], devices["MN0"]["finger_width"]) == nmos


# rounding to the finger grid

def test_study_output_widths_print_their_rounding(tmp_path, capsys):
    assert main([str(CASES / "rounding.cdl"), "STUDY_OUTPUT", str(tmp_path / "s.json"), str(tmp_path / "s.svg")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "STUDY_OUTPUT: device MP0: netlist width 14.336 um, drawn 14.365 um in 13 fingers of 1.105 um" in lines
    assert "STUDY_OUTPUT: device MN0: netlist width 9.472 um, drawn 9.49 um in 13 fingers of 0.73 um" in lines


def test_width_on_the_grid_prints_no_rounding(tmp_path, capsys):
    assert main([str(CASES / "inv.cdl"), "INV", str(tmp_path / "s.json"), str(tmp_path / "s.svg")]) == 0
    assert "netlist width" not in capsys.readouterr().out


# 0.2971 um rounds to 0.30 um, 0.98 % over; 0.297 um rounds to 0.30 um, 1.01 % over
def test_rounding_within_the_tolerance_is_kept(geometry):
    devices = build(cell_of("rounding.cdl", "WITHIN_TOLERANCE"), geometry)["devices"]
    assert (devices["MP0"]["fingers"], devices["MP0"]["finger_width"]) == (1, 0.3)


def test_rounding_past_the_tolerance_is_refused(geometry):
    with pytest.raises(StickError, match=r"^PAST_TOLERANCE: device MP0: width 0.297 um folds into 1 finger of 0.3 um"):
        build(cell_of("rounding.cdl", "PAST_TOLERANCE"), geometry)


# broken netlists

REFUSED = [
    ("EMPTY", r"^EMPTY: the subcircuit holds no device$"),
    ("TWIN", r"^TWIN: device MP0: the name stands twice$"),
    ("FLOATING", r"^FLOATING: device MN1: gate net G floats, being neither a port nor a channel net of any device$"),
    ("PMOS_BODY", r"^PMOS_BODY: device MP0: PMOS body on Y, but the row template ties it to VDD$"),
    ("NMOS_BODY", r"^NMOS_BODY: device MN0: NMOS body on VDD, but the row template ties it to VSS$"),
]


@pytest.mark.parametrize("name, message", REFUSED)
def test_broken_netlist_is_refused_with_its_cause(geometry, name, message):
    with pytest.raises(StickError, match=message):
        build(cell_of("refused.cdl", name), geometry)


@pytest.mark.parametrize("name, message", REFUSED)
def test_broken_netlist_writes_no_view(tmp_path, name, message):
    json_path, svg_path = tmp_path / f"{name}.json", tmp_path / f"{name}.svg"
    result = subprocess.run(
        [sys.executable, "-m", "wisket.stick", str(CASES / "refused.cdl"), name, str(json_path), str(svg_path)],
        cwd=ROOT, capture_output=True, text=True, timeout=5,
    )
    assert result.returncode == 1
    assert result.stderr.startswith(f"wisket.stick: {name}: ")
    assert not json_path.exists() and not svg_path.exists()


def test_finger_widths_are_on_their_step_and_never_short(geometry):
    for nanometres in range(150, 2400):
        width = nanometres / 1000
        for fingers in (1, 2, 3, 4):
            each = finger_width(geometry, width, fingers)
            step = 0.01 if each < 0.3 else 0.005
            assert abs(each / step - round(each / step)) < 1e-6, (width, fingers, each)
            assert fingers * each >= width - 1e-9, (width, fingers, each)


# bounds before folding

@pytest.mark.parametrize("name", ["METRES", "NANO"])
def test_width_in_wrong_unit_stops_the_build(geometry, name):
    start = time.monotonic()
    with pytest.raises(StickError, match=rf"^{name}: device MP0: width"):
        build(cell_of("bounds.cdl", name), geometry)
    assert time.monotonic() - start < 5


@pytest.mark.parametrize("name", ["METRES", "NANO"])
def test_stick_command_refuses_and_writes_nothing(tmp_path, name):
    json_path, svg_path = tmp_path / f"{name}.json", tmp_path / f"{name}.svg"
    result = subprocess.run(
        [sys.executable, "-m", "wisket.stick", str(CASES / "bounds.cdl"), name, str(json_path), str(svg_path)],
        cwd=ROOT, capture_output=True, text=True, timeout=5,
    )
    assert result.returncode != 0
    assert f"{name}: device MP0" in result.stderr
    assert not json_path.exists() and not svg_path.exists()


@pytest.mark.parametrize("name, message", [
    ("SHORT", r"^SHORT: device MN0: length 0\.12 um is below 0\.13 um"),
    ("NO_VDD", r"^NO_VDD: the port VDD is missing"),
    ("NO_VSS", r"^NO_VSS: the port VSS is missing"),
    ("MANY_FINGERS", r"^MANY_FINGERS: device MP0: width 1\.12 um needs 33 fingers, more than 32"),
])
def test_out_of_bounds_cell_is_refused(geometry, name, message):
    with pytest.raises(StickError, match=message):
        build(cell_of("bounds.cdl", name), geometry)


def test_chain_past_most_sites_is_refused(geometry):
    start = time.monotonic()
    with pytest.raises(StickError, match=r"^CHAIN101: \d+ sites at least, more than 160"):
        build(cell_of("chain101.cdl"), geometry)
    assert time.monotonic() - start < 5


def test_stage_past_most_kinds_is_refused(geometry):
    start = time.monotonic()
    with pytest.raises(StickError, match=r"^NAND11: stage of .* has 11 kinds of gate column, more than 10"):
        build(cell_of("nand11.cdl"), geometry)
    assert time.monotonic() - start < 5


def test_stage_past_most_sites_is_refused_within_seconds(tmp_path):
    command = [sys.executable, "-m", "wisket.stick", str(CASES / "wide_stack.cdl"), "WIDE_STACK",
               str(tmp_path / "stack.json"), str(tmp_path / "stack.svg")]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=5)
    except subprocess.TimeoutExpired:
        pytest.fail("the stick step ran for more than 5 s")
    assert result.returncode != 0
    assert "more than 160" in result.stderr


# garbled netlists

def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(NetlistError, match="the netlist is missing"):
        read_cdl(tmp_path / "absent.cdl")


@pytest.mark.parametrize("case, message", [
    ("unknown_model.cdl", r"unknown_model\.cdl: INV: device MN0 has the unknown model sg13_hv_nmos"),
    ("unreadable_width.cdl", r"unreadable_width\.cdl: INV: device MP0: cannot read the value 'abc'"),
    ("unterminated.cdl", r"unterminated\.cdl: \.SUBCKT INV has no \.ENDS"),
    ("multiplier.cdl", r"multiplier\.cdl: INV: device MP0 has m other than 1"),
    ("half_multiplier.cdl", r"half_multiplier\.cdl: INV: device MP0 has m other than 1"),
    ("half_finger.cdl", r"half_finger\.cdl: INV: device MP0 has ng = 1.5, not a whole count"),
])
def test_garbled_netlist_is_refused(case, message):
    with pytest.raises(NetlistError, match=message):
        read_cdl(CASES / case)


# stages sharing diffusion

def test_buffer_stages_share_one_column(geometry):
    stick = build(read_cdl(BUILT / "CKBUF_X8.cdl")["CKBUF_X8"], geometry)
    slots = stick["slots"]
    assert stick["breaks"] == 0
    assert all(slot["type"] != "break" for slot in slots)
    gates = [i for i, slot in enumerate(slots) if slot["type"] == "gate"]
    last = max(i for i in gates if slots[i]["stage"] == 0)
    first = min(i for i in gates if slots[i]["stage"] == 1)
    assert first - last == 2
    assert (slots[last + 1]["p"], slots[last + 1]["n"]) == ("VDD", "VSS")


def test_later_stage_is_reversed_to_share(geometry):
    cell = cell_of("chain2.cdl", "CHAIN2")
    stick = build(cell, geometry)
    columns = [(s["p"], s["n"]) for s in stick["slots"] if s["type"] == "diffusion"]
    assert stick["breaks"] == 0
    assert columns == [("net1", "net1"), ("VDD", "VSS"), ("X", "X")]
    check_trail(stick, cell)


def test_sharing_does_not_depend_on_drain_and_source_order(geometry):
    stick = build(cell_of("chain2.cdl", "CHAIN2_SOURCE_FIRST"), geometry)
    assert stick["breaks"] == 0


def test_middle_stage_with_one_finger_needs_a_break(geometry):
    cell = cell_of("chain2.cdl", "CHAIN3")
    stick = build(cell, geometry)
    assert stick["breaks"] == 1
    check_trail(stick, cell)


# connections of the stick diagram

FIXTURES = ROOT / "tests" / "fixtures"


def channels(stick):
    slots = stick["slots"]
    found = {}
    for index, slot in enumerate(slots):
        if slot["type"] != "gate":
            continue
        for side in ("p", "n"):
            if slot[side]:
                nets = frozenset((slots[index - 1][side], slots[index + 1][side]))
                found.setdefault(slot[side]["device"], set()).add(nets)
    return found


def test_bridge_keeps_every_channel_net(geometry):
    cell = read_cdl(FIXTURES / "BRIDGE.cdl")["BRIDGE"]
    stick = build(cell, geometry)
    found = channels(stick)
    for device in cell.devices:
        assert found[device.name] == {device.channel()}, device.name


def test_connection_check_finds_the_nets_that_bridge_lost():
    stick = json.loads((CASES / "bridge_lost_nets.json").read_text())
    with pytest.raises(StickError, match=r"^BRIDGE: device MN2: the stick diagram joins its channel to NA, nothing"):
        check_connections(stick)


@pytest.fixture
def nand2(geometry):
    return build(read_cdl(FIXTURES / "NAND2_X1.cdl")["NAND2_X1"], geometry)


def test_connection_check_names_a_swapped_diffusion_net(nand2):
    stick = copy.deepcopy(nand2)
    column = next(slot for slot in stick["slots"] if slot["type"] == "diffusion" and slot["n"] == "VSS")
    column["n"] = "Y"
    with pytest.raises(StickError, match=r"^NAND2_X1: device MN\d: the stick diagram joins its channel"):
        check_connections(stick)


def test_connection_check_names_a_wrong_gate(nand2):
    stick = copy.deepcopy(nand2)
    gate = next(slot for slot in stick["slots"] if slot["type"] == "gate" and slot["p"]["gate"] == "A")
    gate["p"]["gate"] = "B"
    with pytest.raises(StickError, match=r"^NAND2_X1: device MP\d: the stick diagram drives its gate from B"):
        check_connections(stick)


def test_connection_check_names_a_length_five_nanometres_off(nand2):
    stick = copy.deepcopy(nand2)
    gate = next(slot for slot in stick["slots"] if slot["type"] == "gate")
    gate["n"]["length"] = 0.135
    with pytest.raises(StickError, match=r"^NAND2_X1: device MN\d: the stick diagram has length 0.135 um"):
        check_connections(stick)


def test_connection_check_counts_fingers(nand2):
    stick = copy.deepcopy(nand2)
    stick["devices"]["MP0"]["fingers"] = 2
    with pytest.raises(StickError, match=r"^NAND2_X1: device MP0: the stick diagram holds 1 fingers, the folding 2"):
        check_connections(stick)


def test_connection_check_refuses_a_garbled_diagram(nand2):
    stick = copy.deepcopy(nand2)
    del stick["slots"][1]["n"]
    with pytest.raises(StickError, match=r"^NAND2_X1: the stick diagram cannot be read"):
        check_connections(stick)


def test_draw_refuses_a_planted_broken_stick(tmp_path, nand2):
    stick = copy.deepcopy(nand2)
    column = next(slot for slot in stick["slots"] if slot["type"] == "diffusion" and slot["n"] == "VSS")
    column["n"] = "Y"
    path = tmp_path / "NAND2_X1.json"
    path.write_text(json.dumps(stick))
    result = subprocess.run(
        [sys.executable, "-m", "wisket.draw", str(path), str(tmp_path / "NAND2_X1.gds")],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 1
    assert "NAND2_X1: device MN" in result.stderr
    assert not (tmp_path / "NAND2_X1.gds").exists()


# lengths

def test_length_off_the_grid_is_refused(geometry):
    with pytest.raises(StickError, match=r"^OFF_GRID: device MN0: length 0.1325 um is off the 0.005 um grid"):
        build(cell_of("lengths.cdl", "OFF_GRID"), geometry)


def test_length_on_the_grid_is_kept(geometry):
    stick = build(cell_of("lengths.cdl", "ON_GRID"), geometry)
    gate = next(slot for slot in stick["slots"] if slot["type"] == "gate")
    assert (gate["p"]["length"], gate["n"]["length"]) == (0.13, 0.135)


def test_long_gate_widens_its_column_pitch(geometry):
    stick = build(read_cdl(FIXTURES / "WEAK.cdl")["WEAK"], geometry)
    columns, gates = geometry.place(stick["slots"])

    # hand count: 0.5 um of gate, two Cnt.f spaces of 0.11 um and one contact of 0.16 um
    assert columns == [0, 0.88]
    assert gates == [{"left": 0.19, "length": 0.5}]
    assert stick["predicted_sites"] == 4


# a finger lower than its column's diffusion

def gate_slot(p_width, n_width, length=0.13):
    return {"type": "gate", "split": False,
            "p": {"device": "MP", "gate": "A", "width": p_width, "length": length},
            "n": {"device": "MN", "gate": "A", "width": n_width, "length": length}}


def diffusion_slot(net):
    return {"type": "diffusion", "p": net, "n": net}


# hand count: a low finger's gate keeps 0.15 um of half a contact column and 0.07 um of Gat.d, 0.03 um more
# than the 0.19 um of a contacted pitch, on each side where its column stands higher than it
@pytest.mark.parametrize("first, second, columns, gates", [
    ((0.15, 0.15), (1.12, 0.74), [0, 0.57, 1.08], [0.22, 0.76]),
    ((1.12, 0.74), (0.15, 0.15), [0, 0.51, 1.08], [0.19, 0.73]),
])
def test_low_finger_keeps_gat_d_from_a_higher_column(geometry, first, second, columns, gates):
    slots = [diffusion_slot("a"), gate_slot(*first), diffusion_slot("b"), gate_slot(*second), diffusion_slot("c")]
    placed_columns, placed_gates = geometry.place(slots)
    assert placed_columns == columns
    assert [gate["left"] for gate in placed_gates] == gates


@pytest.mark.parametrize("n_width, step", [(0.3, 0.51), (0.29, 0.57)])
def test_finger_as_high_as_a_contact_needs_no_room(geometry, n_width, step):
    columns, _ = geometry.place([diffusion_slot("a"), gate_slot(1.12, n_width), diffusion_slot("b")])
    assert columns == [0, step]


def test_column_height_is_its_highest_finger_in_either_order(geometry):
    for first, second in (((1.12, 0.3), (0.5, 0.74)), ((0.5, 0.74), (1.12, 0.3))):
        slots = [diffusion_slot("a"), gate_slot(*first), diffusion_slot("b"), gate_slot(*second), diffusion_slot("c")]
        assert geometry.column_heights(slots)[2] == {"p": 1.12, "n": 0.74}


# stage order

@pytest.mark.parametrize("name", ["SPLIT_OUTPUT_FIRST", "SPLIT_OUTPUT_LAST"])
def test_both_inverters_share_supply_columns_with_the_output_stage(geometry, name):
    stick = build(cell_of("split_order.cdl", name), geometry)
    assert stick["breaks"] == 0
    stages = [slot["stage"] for slot in stick["slots"] if slot["type"] == "gate"]
    output = max(set(stages), key=stages.count)
    assert stages[0] != output and stages[-1] != output
    assert all(slot["split"] for slot in stick["slots"] if slot["type"] == "gate" and slot["stage"] == output)


def test_split_run_ends_are_widened(geometry):
    stick = build(cell_of("split_order.cdl", "SPLIT_OUTPUT_LAST"), geometry)
    columns, _ = geometry.place(stick["slots"])
    steps = [round(b - a, 6) for a, b in zip(columns, columns[1:])]

    # hand count: a split run of four gates between two inverters, its two end gates 0.28 um wider
    assert steps == [0.51, 0.79, 0.51, 0.51, 0.79, 0.51]


def test_single_split_pair_stays_one_sided(geometry):
    stick = build(read_cdl(FIXTURES / "BRIDGE.cdl")["BRIDGE"], geometry)
    assert not any(slot.get("split") for slot in stick["slots"])
    assert any(slot["type"] == "gate" and not slot["n"] for slot in stick["slots"])


# pin access in the stage order

def column(gate, left, right):
    return (Finger(f"MP_{gate}", gate, left[0], right[0], 1.12, 0.13),
            Finger(f"MN_{gate}", gate, left[1], right[1], 0.74, 0.13))


def test_input_gate_turns_away_from_an_edge_of_two_signal_columns():
    first = ([column("A", ("X", "X"), ("VDD", "VSS"))], [True])
    second = ([column("B", ("Y", "Y"), ("Z", "Z"))], [True])
    assert arrange([first, second], 10) == [(0, False), (1, False)]
    assert arrange([first, second], 10, {"A"}) == [(0, True), (1, False)]


@pytest.mark.parametrize("nets, closed", [
    (("X", "X"), 1), (("VDD", "X"), 0), (("X", "VSS"), 0), (("X", None), 0),
])
def test_closed_edge_needs_signal_contacts_in_both_strips(nets, closed):
    assert closed_edge(nets, column("A", nets, ("VDD", "VSS")), {"A"}) == closed
    assert closed_edge(nets, column("A", nets, ("VDD", "VSS")), {"B"}) == 0


# routing demand in the stage order and the width

def inverter(gate, out):
    return ([column(gate, ("VDD", "VSS"), (out, out))], [True])


@pytest.mark.parametrize("given", [(0, 1, 2), (2, 1, 0)])
def test_stage_order_keeps_the_passing_nets_few(given):
    # n1 joins the first and last stage of the netlist, n2 the last two, so the last stage goes in the middle
    stages = {0: inverter("A", "n1"), 1: inverter("n2", "Y"), 2: inverter("n1", "n2")}
    order = arrange([stages[k] for k in given], 10)
    assert given[order[1][0]] == 2


def driven_gate(net):
    finger = {"device": f"M{net}", "gate": net, "width": 0.74, "length": 0.13}
    return {"type": "gate", "stage": 0, "p": dict(finger, width=1.12), "n": finger, "split": False}


def passing_chain(count):
    # count nets from the left pass the output column y to their gates on the right
    supply = {"type": "diffusion", "p": "VDD", "n": "VSS"}
    slots = [dict(supply)]
    for index in range(count):
        slots += [driven_gate(f"a{index}"), diffusion_slot(f"n{index}")]
    slots += [driven_gate("b"), diffusion_slot("y")]
    for index in range(count):
        slots += [driven_gate(f"n{index}"), dict(supply)]
    return slots, 2 * count + 2


@pytest.mark.parametrize("count, over", [(4, 0), (5, 1)])
def test_passing_nets_at_and_one_past_the_tracks_of_a_joined_column(geometry, count, over):
    # y stands in both strips, so its column joins them through the gap and only the Metal2 rows cross it
    slots, output = passing_chain(count)
    need, tracks = routing_demand(slots, geometry, ["y"])[output]
    assert (need, tracks) == (count, geometry.rules.metal2_rows)
    assert max(0, need - tracks) == over


def test_supply_column_is_crossed_by_the_gap_and_both_strips(geometry):
    slots, _ = passing_chain(1)
    supply = len(slots) - 1
    rules = geometry.rules
    assert routing_demand(slots, geometry, ["y"])[supply][1] == min(
        rules.most_tracks, len(geometry.gap_tracks) + 2 + rules.metal2_rows)


def test_excess_adds_what_each_column_lacks():
    assert excess({0: (5, 4), 2: (3, 4), 4: (6, 4)}) == 3
    assert excess({0: (4, 4)}) == 0


def test_a_gate_run_is_joined_in_poly_and_passes_nothing(geometry):
    slots, output = passing_chain(1)
    assert routing_demand(slots, geometry, ["y"])[output][0] == 1
    slots[output - 1] = driven_gate("n0")
    slots[output + 1] = driven_gate("n0")
    assert routing_demand(slots, geometry, ["y"])[output][0] == 0


@pytest.mark.parametrize("first", ["A", "B"])
def test_gate_order_of_fewest_breaks_is_chosen_by_its_score(first):
    columns = [column("A", ("VDD", "VSS"), ("Y", "Y")), column("B", ("Y", "Y"), ("VDD", "VSS"))]
    plain, _, breaks = order_stage(columns, most=8)
    scored, _, _ = order_stage(columns, lambda order, joined: int(order[0][0].gate != first), most=8)
    assert breaks == 0
    assert scored[0][0].gate == first
    assert order_stage(columns, lambda order, joined: 0, most=8)[0] == plain


# placement search

def chain_stages():
    # n1 joins the first and last stage of the netlist, n2 the last two, so the last stage goes in the middle
    return [inverter("A", "n1"), inverter("n2", "Y"), inverter("n1", "n2")]


def placer_of(stages, geometry, enable=("n1", "n2")):
    return Placer(stages, geometry, ["A", "Y", "VDD", "VSS"], {"A"}, enable)


def test_search_finds_the_order_known_by_hand(geometry):
    placer = placer_of(chain_stages(), geometry)
    start = [(0, False), (1, False), (2, False)]
    placement, cost = search_placement(start, placer.cost, 1, 500, geometry.site)
    assert [index for index, _ in placement] in ([0, 2, 1], [1, 2, 0])
    assert placer.exact(placement).enable < placer.exact(start).enable


def counted(placer):
    calls = []

    def cost_of(placement):
        calls.append(list(placement))
        return placer.cost(placement)
    return cost_of, calls


@pytest.mark.parametrize("moves", [0, 1, 40])
def test_search_makes_its_count_of_moves_and_no_more(geometry, moves):
    # the start is costed once, then one candidate for each move, and the move past the count is never made
    cost_of, calls = counted(placer_of(chain_stages(), geometry))
    search_placement([(0, False), (1, False), (2, False)], cost_of, 1, moves, geometry.site)
    assert len(calls) == moves + 1


def write_chain_netlist(path, order):
    devices = {
        "a": ["MPA n1 A VDD VDD sg13_lv_pmos w=0.6u l=0.13u", "MNA n1 A VSS VSS sg13_lv_nmos w=0.4u l=0.13u"],
        "b": ["MPB n2 n1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u", "MNB n2 n1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u"],
        "c": ["MPC n3 n2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u", "MNC n3 n2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u"],
        "d": ["MPD Y n3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u", "MND Y n3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u"],
        "e": ["MPE Z n1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u", "MNE Z n1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u"],
        "f": ["MPF W n3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u", "MNF W n3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u"],
    }
    lines = [".SUBCKT CHAIN Y Z W A VDD VSS"] + [line for key in order for line in devices[key]] + [".ENDS"]
    path.write_text("\n".join(lines) + "\n")
    return read_cdl(path)["CHAIN"]


def test_two_netlist_orders_reach_one_cost(tmp_path):
    # the search starts from the netlist order here, not from the exhaustive order of a short cell
    rules = Geometry().rules
    rules.most_ordered_stages = 0
    geometry = Geometry(rules)
    first = build(write_chain_netlist(tmp_path / "first.cdl", "abcdef"), geometry, ("n1", "n3"))
    second = build(write_chain_netlist(tmp_path / "second.cdl", "fdbeca"), geometry, ("n1", "n3"))
    assert first["placement"]["before"] != second["placement"]["before"]
    assert first["placement"]["after"] == second["placement"]["after"]


def test_order_with_passing_nets_over_the_tracks_is_not_drawn(tmp_path):
    rules = Geometry().rules
    rules.metal2_rows = 0
    with pytest.raises(StickError, match=r"^CHAIN: \d+ passing nets more than the tracks"):
        build(write_chain_netlist(tmp_path / "chain.cdl", "abcdef"), Geometry(rules))


def test_enable_net_outside_the_netlist_is_refused(tmp_path, geometry):
    with pytest.raises(StickError, match="the enable nets nokit_net are not in the netlist"):
        build(write_chain_netlist(tmp_path / "chain.cdl", "abcdef"), geometry, ("n1", "nokit_net"))


@pytest.mark.parametrize("text, message", [
    ("[CHAIN]\nenable = \"n1\"\n", "enable of CHAIN is not a list of net names"),
    ("[CHAIN]\nlabels = [1]\n", "labels of CHAIN is not a list of net names"),
    ("[CHAIN]\nmargin = -1\n", "margin of CHAIN is not a whole number of sites"),
    ("[CHAIN]\nmargin = 1.5\n", "margin of CHAIN is not a whole number of sites"),
    ("[CHAIN\n", "cannot read the cell table"),
])
def test_garbled_cell_table_is_refused(tmp_path, text, message):
    table = tmp_path / "cells.toml"
    table.write_text(text)
    with pytest.raises(StickError, match=message):
        cell_entry(table, "CHAIN")


def test_missing_cell_table_is_refused(tmp_path):
    with pytest.raises(StickError, match="cannot read the cell table"):
        cell_entry(tmp_path / "missing.toml", "CHAIN")


def test_cell_table_gives_nets_and_margin(tmp_path):
    table = tmp_path / "cells.toml"
    table.write_text('[CHAIN]\nenable = ["n1"]\nlabels = ["n2"]\nmargin = 2\n')
    assert cell_entry(table, "CHAIN") == (("n1",), ("n2",), 2)
    assert cell_entry(table, "OTHER") == ((), (), 0)


def test_stick_step_prints_the_cost_and_the_enable_nets(tmp_path, capsys):
    write_chain_netlist(tmp_path / "chain.cdl", "abcdef")
    (tmp_path / "cells.toml").write_text('[CHAIN]\nenable = ["n1", "n3"]\nmargin = 1\n')
    assert main([str(tmp_path / "chain.cdl"), "CHAIN", str(tmp_path / "chain.json"), str(tmp_path / "chain.svg"),
                 "--table", str(tmp_path / "cells.toml")]) == 0
    out = capsys.readouterr().out
    stick = json.loads((tmp_path / "chain.json").read_text())
    assert "CHAIN: placement cost before the search:" in out and "CHAIN: placement cost after the search:" in out
    for net in ("n1", "n3"):
        assert f"CHAIN: enable net {net} spans {stick['placement']['enable'][net]:g} um" in out
    assert stick["predicted_sites"] == stick["device_sites"] + 1


def test_enable_lengths_match_the_placed_columns(tmp_path, geometry):
    # n1 runs from the output column of its driver to the gates of its two loads
    stick = build(write_chain_netlist(tmp_path / "chain.cdl", "abcdef"), geometry, ("n1",))
    columns, gates = geometry.place(stick["slots"])
    places = iter(columns)
    centres = iter(gate["left"] + gate["length"] / 2 for gate in gates)
    xs = []
    for slot in stick["slots"]:
        if slot["type"] == "diffusion":
            x = next(places)
            xs += [x] if "n1" in (slot["p"], slot["n"]) else []
        elif slot["type"] == "gate":
            x = next(centres)
            xs += [x] if slot["p"]["gate"] == "n1" else []
    assert len(xs) == 3
    assert stick["placement"]["enable"]["n1"] == pytest.approx(max(xs) - min(xs))


# listed miss: from some seeds the search stops at an order of CRBUF_X16 whose output stage and enable NAND
# each have a column with one passing net more than its tracks
@pytest.mark.parametrize("seed", [1, pytest.param(3, marks=pytest.mark.xfail(
    strict=True, reason="listed miss: the search from seed 3 stops with three passing nets over the tracks"))])
def test_other_seeds_reach_an_order_without_excess(seed):
    rules = Geometry().rules
    rules.placement_seed = seed
    enable, labels, _ = cell_entry(ROOT / "hdl" / "library.toml", "CRBUF_X16")
    stick = build(read_cdl(BUILT / "CRBUF_X16.cdl")["CRBUF_X16"], Geometry(rules), enable, labels)
    assert stick["placement"]["after"]["excess"] == 0


def test_longest_split_runs_are_paired_first():
    # two P gate nets of 2 and 3 fingers and two N gate nets of 3 and 2 pair in full, longest first
    def device(name, kind, gate):
        return SimpleNamespace(name=name, kind=kind, gate=gate, drain="X", source=SUPPLY[kind], length=0.13)
    devices = [device("P1", "p", "g1"), device("P2", "p", "g2"), device("N1", "n", "h1"), device("N2", "n", "h2")]
    fingers = {"P1": (2, 1.0), "P2": (3, 1.0), "N1": (3, 0.7), "N2": (2, 0.7)}
    columns = pair_columns(devices, fingers)
    assert all(p and n for p, n in columns)
    assert [(p.gate, n.gate) for p, n in columns] == [("g2", "h1")] * 3 + [("g1", "h2")] * 2
