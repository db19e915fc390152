import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from wisket import char, interpolation, liberty
from wisket.char import Setup
from wisket.interpolation import Error, InterpolationError
from wisket.liberty import LibertyError, Table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BUILT = ROOT / "build"
CONFIG = "signoff/wisket.toml"
TYPICAL = "typ_1p20V_25C"

# the switched RC stage of tests/cases/rc_stage.spice
PULL_UP = 1e3
PULL_DOWN = 2e3


def table(name="small"):
    return Table([0.1, 0.2, 0.4], [1.0, 4.0, 16.0], [[1.0, 2.0, 4.0], [2.0, 3.0, 5.0], [3.0, 4.0, 6.0]], name)


def tables():
    return {kind: table(kind) for kind in interpolation.KINDS}


def errors(delay_shares, transition_shares, between="loads", simulated_ns=1.0):
    kinds = [*zip(("cell_rise", "cell_fall"), delay_shares), *zip(("rise_transition", "fall_transition"), transition_shares)]
    return [Error(kind, between, 0.2, 2.0, simulated_ns * (1.0 + share), simulated_ns) for kind, share in kinds]


def both(delay_shares=(0.0, 0.0), transition_shares=(0.0, 0.0), slew_delays=(0.0, 0.0), slew_transitions=(0.0, 0.0),
         simulated_ns=1.0):
    return errors(delay_shares, transition_shares) + errors(slew_delays, slew_transitions, "input transitions", simulated_ns)


# midpoints of the load steps at the middle and the largest input transition, and midpoints of the
# input-transition steps at the midpoints of the first and the middle load step

def test_points_at_geometric_midpoints():
    found = interpolation.points(table())
    assert found[:4] == [("loads", 0.2, 2.0), ("loads", 0.2, 8.0), ("loads", 0.4, 2.0), ("loads", 0.4, 8.0)]
    assert found[4:] == [("input transitions", 0.141421, 2.0), ("input transitions", 0.282843, 2.0),
                         ("input transitions", 0.141421, 8.0), ("input transitions", 0.282843, 8.0)]


def test_points_of_the_library_grid():
    loads = char.drive_loads(6)
    grid = Table(list(char.SLEWS_NS), list(loads), [[1.0] * len(loads) for _ in char.SLEWS_NS], "grid")
    found = interpolation.points(grid)
    steps = len(char.SLEWS_NS) - 1
    between_slews = [(slew, load) for between, slew, load in found if between == "input transitions"]
    assert len(found) == 2 * (len(loads) - 1) + 2 * steps and len(between_slews) == 2 * steps
    assert sorted({load for _, load in between_slews}) == pytest.approx(
        [math.sqrt(loads[0] * loads[1]), math.sqrt(loads[4] * loads[5])], rel=1e-5)
    for (slew, _), (a, b) in zip(between_slews, 2 * list(zip(char.SLEWS_NS, char.SLEWS_NS[1:]))):
        assert slew == pytest.approx(math.sqrt(a * b), rel=1e-5)


def test_lookup_between_the_points():
    found = interpolation.compare(tables(), "loads", 0.2, 2.0, {kind: 2.5e-9 for kind in interpolation.KINDS})
    assert [error.table_ns for error in found] == [pytest.approx(2.0 + 1.0 / 3)] * 4
    assert found[0].share == pytest.approx((2.0 + 1.0 / 3 - 2.5) / 2.5)


# a case just past each limit, and the delay and transition limits kept apart

@pytest.mark.parametrize("delays, transitions, failed", [
    ((0.0299, -0.0299), (0.0499, -0.0499), []),
    ((0.0301, 0.0), (0.0, 0.0), [("loads", "delay")]),
    ((0.0, -0.0301), (0.0, 0.0), [("loads", "delay")]),
    ((0.0, 0.0), (0.0501, 0.0), [("loads", "transition")]),
    ((0.0, 0.0), (0.0, -0.0501), [("loads", "transition")]),
    ((0.0, 0.0), (0.04, 0.0), []),
    ((0.04, 0.0), (0.0, 0.0), [("loads", "delay")]),
])
def test_limits_between_loads(delays, transitions, failed):
    assert interpolation.judge(both(delays, transitions))[1] == failed


# Between input transitions the limit is 5 % of ngspice or 2 ps, whichever is larger: at 100 ps the
# share decides and at 20 ps the time.
@pytest.mark.parametrize("simulated_ns, delays, transitions, failed", [
    (0.1, (0.0499, -0.0499), (0.0499, -0.0499), []),
    (0.1, (0.0501, 0.0), (0.0, 0.0), [("input transitions", "delay")]),
    (0.1, (0.0, -0.0501), (0.0, 0.0), [("input transitions", "delay")]),
    (0.1, (0.0, 0.0), (0.0501, 0.0), [("input transitions", "transition")]),
    (0.1, (0.0, 0.0), (0.0, -0.0501), [("input transitions", "transition")]),
    (0.02, (0.0995, -0.0995), (0.0995, -0.0995), []),
    (0.02, (0.1005, 0.0), (0.0, 0.0), [("input transitions", "delay")]),
    (0.02, (0.0, 0.0), (0.0, -0.1005), [("input transitions", "transition")]),
    (0.1, (0.04, 0.0), (0.0, 0.0), []),
])
def test_limits_between_input_transitions(simulated_ns, delays, transitions, failed):
    assert interpolation.judge(both(slew_delays=delays, slew_transitions=transitions, simulated_ns=simulated_ns))[1] == failed


# the worst error is the larger in size, in either order and either sign

@pytest.mark.parametrize("delays, expected", [
    ((-0.02, 0.025), 0.025), ((0.025, -0.02), 0.025),
    ((-0.025, 0.02), -0.025), ((0.02, -0.025), -0.025),
])
def test_worst_in_either_order(delays, expected):
    worst, _ = interpolation.judge(both(delays, (0.01, 0.0)))
    assert worst[("loads", "delay")].share == pytest.approx(expected)
    assert worst[("loads", "transition")].share == pytest.approx(0.01)


# Between input transitions the worst is the error nearest its allowance: 1.5 ps at 10 ps (15 %) uses
# 0.75 of the 2 ps, and 4.5 ps at 100 ps (4.5 %) uses 0.9 of the 5 ps.
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_between_input_transitions_in_either_order(order):
    pair = [Error("cell_rise", "input transitions", 0.05, 0.003, 0.0115, 0.01),
            Error("cell_fall", "input transitions", 0.05, 0.003, 0.0955, 0.1)]
    found = errors((0.0, 0.0), (0.0, 0.0)) + [pair[k] for k in order] + errors((), (0.0, 0.0), "input transitions")
    worst, failed = interpolation.judge(found)
    assert worst[("input transitions", "delay")].kind == "cell_fall"
    assert worst[("input transitions", "delay")].used == pytest.approx(0.9)
    assert failed == []


# missing results and points off the table fail

@pytest.mark.parametrize("simulated", [
    {"cell_rise": 1e-9, "rise_transition": 1e-9, "fall_transition": 1e-9},
    {"cell_rise": 1e-9, "cell_fall": math.nan, "rise_transition": 1e-9, "fall_transition": 1e-9},
    {"cell_rise": 1e-9, "cell_fall": -1e-9, "rise_transition": 1e-9, "fall_transition": 1e-9},
])
def test_missing_result_fails(simulated):
    with pytest.raises(InterpolationError, match="cell_fall from ngspice"):
        interpolation.compare(tables(), "input transitions", 0.2, 2.0, simulated)


@pytest.mark.parametrize("slew, load", [(0.41, 2.0), (0.2, 16.5), (0.2, 0.9)])
def test_point_outside_the_table_fails(slew, load):
    with pytest.raises(LibertyError, match="lies outside the table"):
        interpolation.compare(tables(), "loads", slew, load, {kind: 1e-9 for kind in interpolation.KINDS})


@pytest.mark.parametrize("found, message", [
    (errors((0.01, 0.01), ()) + errors((0.01,), (0.01,), "input transitions"), "no transition errors between loads"),
    (errors((0.01,), (0.01,)) + errors((), (0.01,), "input transitions"), "no delay errors between input transitions"),
    (errors((0.01,), (0.01,)), "between input transitions"),
])
def test_no_errors_to_judge_fails(found, message):
    with pytest.raises(InterpolationError, match=message):
        interpolation.judge(found)


def test_garbled_liberty_stops_the_check(tmp_path, capsys):
    (tmp_path / f"wisket_{TYPICAL}.lib").write_text("library (x) {\n  cell (a) {\n")
    found = interpolation.main(["RC_STAGE", "--corner", TYPICAL, "--netlist", str(CASES / "rc_stage.spice"),
                                "--library", str(CASES / "rc_library.toml"),
                                "--liberty", str(tmp_path / "wisket_{corner}.lib"), "--runs", str(tmp_path / "runs")])
    assert found == 1
    assert "ends early" in capsys.readouterr().err


def test_missing_liberty_stops_the_check(tmp_path, capsys):
    found = interpolation.main(["RC_STAGE", "--corner", TYPICAL, "--netlist", str(CASES / "rc_stage.spice"),
                                "--library", str(CASES / "rc_library.toml"),
                                "--liberty", str(tmp_path / "none_{corner}.lib"), "--runs", str(tmp_path / "runs")])
    assert found == 1
    assert "Liberty file is missing" in capsys.readouterr().err


# The RC stage's delay is RC ln 2 and its transition RC ln 4, linear in the load, so the table and
# ngspice must both give the hand values between two loads, each edge with its own resistance.
# The ideal switch turns on a time step, which moved a delay by up to 5 ps at the largest input
# transition, so the hand values are taken at the largest midpoint of the middle input transition.
def test_switched_rc_stage_by_hand(tmp_path):
    corners, options = char.signoff_settings(CONFIG)
    setup = Setup(corners[TYPICAL], options, char.pdk_folder(), tmp_path / "runs")
    stage = char.load_cell("RC_STAGE", char.read_toml(CASES / "rc_library.toml"), CASES / "rc_stage.spice")
    written, _, _ = char.characterise([stage], [setup], 2, tmp_path / "char")
    results = liberty.read_results(written[0].parent, ["RC_STAGE"])
    path = tmp_path / "rc.lib"
    path.write_text("\n".join(liberty.library_lines("rc", results, {"RC_STAGE": 1.0}, "RC stage")) + "\n")

    library = liberty.read_library(path)
    errors, runs = interpolation.run([stage], [setup], {TYPICAL: library}, 2)
    assert runs == 16 + 2 * (len(char.SLEWS_NS) - 1) and len(errors[("RC_STAGE", TYPICAL)]) == 4 * runs

    between, slew, load = interpolation.points(liberty.timing_table(library, "RC_STAGE", "cell_rise"))[7]
    assert between == "loads" and slew == char.SLEWS_NS[len(char.SLEWS_NS) // 2]
    assert stage.loads[7] < load < stage.loads[8]
    hand = {"cell_rise": PULL_UP * math.log(2), "cell_fall": PULL_DOWN * math.log(2),
            "rise_transition": PULL_UP * math.log(4), "fall_transition": PULL_DOWN * math.log(4)}
    at = [error for error in errors[("RC_STAGE", TYPICAL)] if (error.slew_ns, error.load_pf) == (slew, load)]
    assert len(at) == 4
    for error in at:
        expected = hand[error.kind] * load * 1e-3
        assert error.simulated_ns == pytest.approx(expected, rel=0.01)
        assert error.table_ns == pytest.approx(expected, rel=0.01)


# The Liberty of tests/cases/kit_grid was written at commit 30f9283 on the kit's input transitions
# alone. Its CKINV_X6 tables read short within the kit's first step, 0.0186 ns to 0.0966 ns, at both
# corners, and the check must fail there.
@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_kit_grid_fails_between_input_transitions(tmp_path, corner):
    corners, options = char.signoff_settings(CONFIG)
    setup = Setup(corners[corner], options, char.pdk_folder(), tmp_path / "runs")
    inverter = char.load_cell("CKINV_X6", char.read_toml(ROOT / "hdl" / "library.toml"), BUILT / "extracted" / "CKINV_X6.spice")
    library = liberty.read_library(CASES / "kit_grid" / f"wisket_{corner}.lib")
    assert liberty.timing_table(library, "CKINV_X6", "cell_rise").slews[:2] == [0.0186, 0.0966]

    errors, _ = interpolation.run([inverter], [setup], {corner: library}, 2)
    worst, failed = interpolation.judge(errors[("CKINV_X6", corner)])
    assert ("input transitions", "delay") in failed
    assert not any(between == "loads" for between, _ in failed)
    over = [error for error in errors[("CKINV_X6", corner)] if error.between == "input transitions" and error.used > 1]
    assert over and all(0.0186 < error.slew_ns < 0.0966 for error in over)
    assert worst[("input transitions", "delay")].share < 0


# the project's look-up against OpenSTA at one point of the check

def opensta(library, cell, output, slew, load, folder):
    (folder / "top.v").write_text(f"module top (a, y);\n  input a;\n  output y;\n  {cell} u (.{output}(y), .A(a));\nendmodule\n")
    (folder / "run.tcl").write_text("\n".join([
        f"read_liberty {library}",
        "read_verilog top.v",
        "link_design top",
        f"set_input_transition {slew} [get_ports a]",
        f"set_load {load} [get_ports y]",
        f"report_dcalc -from u/A -to u/{output} -digits 6",
        "exit",
    ]) + "\n")
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    text = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=folder,
                          capture_output=True, text=True, check=True).stdout
    found = {}
    for edge, arc in re.findall(rf"^A [\^v] -> {output} ([\^v])$(.*?)(?=^A [\^v] ->|\Z)", text, re.M | re.S):
        name = "rise" if edge == "^" else "fall"
        delay, slew_out = (re.search(rf"^{word} = (\S+)$", arc, re.M) for word in ("Delay", "Slew"))
        found[f"cell_{name}"], found[f"{name}_transition"] = float(delay.group(1)), float(slew_out.group(1))
    if len(found) != 4:
        pytest.fail(f"report_dcalc gave {sorted(found)}:\n{text}")
    return found


def test_lookup_agrees_with_opensta(tmp_path):
    records = json.loads((BUILT / "interpolation" / "errors.json").read_text())
    chosen = [record for record in records if record["cell"] == "CKINV_X6" and record["corner"] == TYPICAL]
    worst = max(chosen, key=lambda record: abs(record["share"]) if record["kind"].startswith("cell_") else 0)
    point = [record for record in chosen if (record["slew_ns"], record["load_pf"]) == (worst["slew_ns"], worst["load_pf"])]
    path = BUILT / "lib" / f"wisket_{TYPICAL}.lib"
    found = opensta(path, "CKINV_X6", "Y", worst["slew_ns"], worst["load_pf"], tmp_path)
    assert len(point) == 4
    for record in point:
        assert found[record["kind"]] == pytest.approx(record["table_ns"], rel=0.005)
