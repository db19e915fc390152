import re
from pathlib import Path

import numpy as np
import pytest

from benches import crowbar, overlap
from benches.crowbar import BenchError, Setting
from wisket import char, probe, spine

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "overlap"
HEADERS = ROOT / "tests" / "cases" / "crowbar"
SCHEMATIC = crowbar.resolve(overlap.CELL.schematic)
CORNER = "typ_1p20V_25C"
VDD = 1.2
PS = 1e-12

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

# A grid of 0.7 ps from 0.35 ps puts every crossing below, all on whole picoseconds, between two samples.
TIME = np.arange(0.35, 2000, 0.7) * PS
FALL = 1000 * PS

# channel levels held still, so that only the gates move
LEVELS = {"X": 0.9, "node_a": 0.3, "VDD": VDD, "VSS": 0.0}
GATES = {"bridge": "bridge_gate", "pp": "gate_pp", "pn": "gate_pn", "n": "node_b"}
THRESHOLDS = {"bridge": 0.43, "pp": 0.44, "pn": 0.45, "n": 0.40}
DEVICES = {role: probe.Device(overlap.CELL.name, kind, channel, (), 1.0, GATES[role])
           for role, (kind, channel) in overlap.DEVICES.items()}

# One cycle in ps. PP turns off and PN on at the rising edge. At the falling edge PN turns off 50 ps
# before the bridge turns on, and the bridge turns off 50 ps before PP turns on.
CYCLE = {
    "bridge": [(1100, 1250)],
    "pp": [(-100, 150), (1300, 2100)],
    "pn": [(180, 1050)],
    "n": [(-100, 120), (1400, 2100)],
}


def ramp(*corners):
    times, values = zip(*corners)
    return np.interp(TIME, np.array(times) * PS, values)


# The overdrive ramps from -0.2 V to 0.2 V over the 20 ps around each edge of an interval.
def gate(role, intervals):
    kind, channel = overlap.DEVICES[role]
    corners = [(-1e6, -0.2)]
    for start, end in intervals:
        corners += [(start - 10, -0.2), (start + 10, 0.2), (end - 10, 0.2), (end + 10, -0.2)]
    drive = ramp(*corners, (1e6, -0.2))
    if kind == "nmos":
        return min(LEVELS[net] for net in channel) + THRESHOLDS[role] + drive
    return max(LEVELS[net] for net in channel) - THRESHOLDS[role] - drive


def judged(**changed):
    wave = {"time": TIME}
    wave.update({f"v({overlap.node(net)})": np.full_like(TIME, level) for net, level in LEVELS.items()})
    for role, intervals in {**CYCLE, **changed}.items():
        wave[f"v({overlap.node(GATES[role])})"] = gate(role, intervals)
    return overlap.judge(overlap.intervals(wave, DEVICES, THRESHOLDS), FALL)


def write_header(case, folder):
    path = folder / case.name
    path.write_text(case.read_text().replace("$PDK_ROOT", str(char.pdk_folder().parent)))
    return path


def fake_signoff(monkeypatch, header, netlist, folder):
    for key, value in {"HEADER": header, "NETLIST": netlist, "DIR": folder, "VDD": f"{VDD:g}", "CORNER": CORNER,
                       "SEED": ""}.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))


# The schematic with its devices written as the kit's model subcircuits, and the bridge gate on another net if given.
def simulation_copy(folder, bridge_gate=None):
    bridge = probe.find(SCHEMATIC, overlap.CELL.name, *overlap.DEVICES["bridge"])
    lines = []
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if bridge_gate and words and words[0] in bridge.names:
            words[2] = bridge_gate
            line = " ".join(words)
        lines.append(f"X{line}" if line[:1] in "mM" else line)
    path = folder / "cells.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# overlap and gap of known intervals

@pytest.mark.parametrize("role, intervals, key", [
    ("pp", [(-100, 150), (1240, 2100)], "overlap"),
    ("pp", [(-100, 150), (900, 1110)], "overlap"),
    ("pn", [(180, 1110)], "overlap"),
    ("pn", [(180, 1050), (1240, 1600)], "overlap"),
    ("n", [(-100, 120), (1240, 2100)], "n_overlap"),
    ("n", [(-100, 120), (900, 1110)], "n_overlap"),
], ids=["pp_after_bridge", "pp_before_bridge", "pn_before_bridge", "pn_after_bridge",
        "n_after_bridge", "n_before_bridge"])
def test_ten_picoseconds_of_overlap_in_either_order(role, intervals, key):
    result = judged(**{role: intervals})
    other = "n_overlap" if key == "overlap" else "overlap"
    assert result[key] == pytest.approx(10 * PS, abs=1e-4 * PS)
    assert result[other] == 0
    assert result["gap" if key == "overlap" else "n_gap"] == pytest.approx(-10 * PS, abs=1e-4 * PS)


@pytest.mark.parametrize("bridge", [[(1075, 1240)], [(1110, 1275)]], ids=["after_pn", "before_pp"])
def test_gap_of_twenty_five_picoseconds_on_either_edge(bridge):
    result = judged(bridge=bridge)
    assert result["gap"] == pytest.approx(25 * PS, abs=1e-4 * PS)
    assert result["overlap"] == result["n_overlap"] == 0


def test_bridge_that_never_conducts_has_no_gap():
    result = judged(bridge=[])
    assert result["overlap"] == result["n_overlap"] == 0
    assert result["gap"] is None and result["n_gap"] is None


@pytest.mark.parametrize("role", ["pp", "pn", "n"])
def test_other_device_that_never_conducts_stops_the_bench(role):
    with pytest.raises(BenchError, match=f"{role.upper()} never conducts"):
        judged(**{role: []})


# the worst figures over the points

def point_result(overlap_ps, n_overlap_ps, gap_ps):
    return {"overlap": overlap_ps * PS, "n_overlap": n_overlap_ps * PS,
            "gap": None if gap_ps is None else gap_ps * PS, "n_gap": None if gap_ps is None else 80 * PS,
            "rising_window": 0, "on": 140 * PS, "share": 0.95, "rising_overdrive": -0.3, "timing": {}}


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reversed"])
def test_worst_point_in_either_order(reverse):
    results = [("spine_fast", point_result(0, 4, 30)), ("spine_slow", point_result(0, 0, None)),
               ("least_slow", point_result(5, 2, -5))]
    figures, worst = overlap.summarise(results[::-1] if reverse else results)
    assert figures["bridge_gap_ps"] == pytest.approx(-5)
    assert figures["bridge_overlap_ps"] == pytest.approx(5)
    assert figures["bridge_n_overlap_ps"] == pytest.approx(4)
    assert worst == {"gap": "least_slow", "overlap": "least_slow", "n_overlap": "spine_fast"}
    assert figures["spine_fast_bridge_gap_ps"] == pytest.approx(30)
    assert "spine_slow_bridge_gap_ps" not in figures


# lead, on delay and off delay of the enable inputs

def test_enable_timing_of_a_rising_and_a_falling_input():
    wave = {
        "time": TIME,
        f"v({overlap.node('shape_pn')})": ramp((0, 0), (1010, 0), (1030, VDD), (2000, VDD)),
        f"v({overlap.node('tap_pp')})": ramp((0, VDD), (1140, VDD), (1160, 0), (2000, 0)),
    }
    conducting = {"bridge": [(1080 * PS, 1170 * PS)], "pn": [(180 * PS, 1050 * PS)],
                  "pp": [(0.35 * PS, 150 * PS), (1200 * PS, TIME[-1])]}
    inputs = [item for item in overlap.INPUTS if item.net in ("shape_pn", "tap_pp")]
    found = overlap.enable_timing(wave, conducting, VDD, FALL, TIME[-1], inputs)
    assert found == {
        "shape_pn_lead": pytest.approx(30 * PS, abs=1e-4 * PS),
        "shape_pn_on": pytest.approx(60 * PS, abs=1e-4 * PS),
        "tap_pp_lead": pytest.approx(50 * PS, abs=1e-4 * PS),
        "tap_pp_off": pytest.approx(20 * PS, abs=1e-4 * PS),
    }


# least load search with a share of VDD known as a function of the load

CROSSING_PF = 0.0237


def fake_runs(monkeypatch, share):
    calls = []

    def measure_point(cell, setting, netlist, devices, thresholds, point):
        calls.append(point)
        return {"share": share(point.load_pf, point.ramp_ns)}

    monkeypatch.setattr(overlap, "prepare", lambda cell, setting, netlist: ({}, {}))
    monkeypatch.setattr(overlap, "measure_point", measure_point)
    return calls


# X holds a little higher with the slow ramp, so that the fast ramp rules the search.
def test_search_closes_on_the_crossing(monkeypatch):
    calls = fake_runs(monkeypatch, lambda load, ramp_ns: 0.8 * (load / CROSSING_PF) ** 0.05 + 0.01 * (ramp_ns > 1))
    found = overlap.least_load(None, None)
    step = (overlap.SEARCH_HIGH_PF / overlap.SEARCH_LOW_PF) ** (1 / 2 ** overlap.SEARCH_STEPS)
    assert CROSSING_PF <= found <= CROSSING_PF * step
    assert len(calls) == 2 * (2 + overlap.SEARCH_STEPS)
    assert {point.ramp_ns for point in calls} == {point.ramp_ns for point in overlap.points()}


def test_search_returns_the_low_end_when_it_holds(monkeypatch):
    calls = fake_runs(monkeypatch, lambda load, ramp_ns: 0.8001)
    assert overlap.least_load(None, None) == overlap.SEARCH_LOW_PF
    assert sorted({point.load_pf for point in calls}) == [overlap.SEARCH_LOW_PF, overlap.SEARCH_HIGH_PF]


def test_search_fails_when_the_high_end_does_not_hold(monkeypatch):
    calls = fake_runs(monkeypatch, lambda load, ramp_ns: 0.7999)
    with pytest.raises(BenchError, match="X falls below 0.8 of VDD even at 400 fF"):
        overlap.least_load(None, None)
    assert {point.load_pf for point in calls} == {overlap.SEARCH_HIGH_PF}


# errors that stop the bench

def test_netlist_without_the_bridge_exits_non_zero(tmp_path, monkeypatch, capsys):
    netlist = CASES / "CRBUF_X16_no_bridge.spice"
    fake_signoff(monkeypatch, write_header(HEADERS / "header.spice", tmp_path), netlist, tmp_path / "run")
    assert overlap.main([]) == 1
    captured = capsys.readouterr()
    assert f"benches.overlap: CRBUF_X16: the pmos on X and node_a: no such device in {netlist}" in captured.err
    assert not FIGURE.search(captured.out)


def test_garbled_netlist_exits_non_zero(tmp_path, monkeypatch, capsys):
    netlist = CASES / "CRBUF_X16_garbled.spice"
    row = next(row for row, line in enumerate(netlist.read_text().splitlines(), 1) if "3..00u" in line)
    fake_signoff(monkeypatch, write_header(HEADERS / "header.spice", tmp_path), netlist, tmp_path / "run")
    assert overlap.main([]) == 1
    captured = capsys.readouterr()
    assert f"{netlist}:{row}: cannot read w = '3..00u' of XMP20" in captured.err
    assert not FIGURE.search(captured.out)


def test_failing_simulation_exits_non_zero(tmp_path, monkeypatch, capsys):
    header = write_header(CASES / "header_missing_model.spice", tmp_path)
    fake_signoff(monkeypatch, header, simulation_copy(tmp_path), tmp_path / "run")
    assert overlap.main([]) == 1
    captured = capsys.readouterr()
    assert "benches.overlap: ngspice failed" in captured.err
    assert "cornerMOSlv_missing.lib" in captured.err
    assert not FIGURE.search(captured.out)


# Finding 1 of Design review, section Findings: with the bridge gate tied to VDD, displacement current in
# the drain capacitance must not read as overlap.

def test_bridge_gate_at_vdd_reads_no_overlap(tmp_path, monkeypatch, capsys):
    netlist = simulation_copy(tmp_path, bridge_gate="VDD")
    assert probe.find(netlist, overlap.CELL.name, *overlap.DEVICES["bridge"]).gate == "VDD"
    fake_signoff(monkeypatch, write_header(HEADERS / "header.spice", tmp_path), netlist, tmp_path / "run")
    assert overlap.main([]) == 0

    out = capsys.readouterr().out
    figures = {name: float(value) for name, value in FIGURE.findall(out)}
    for name in [point.name for point in overlap.points()] + [""]:
        prefix = f"{name}_" if name else ""
        assert figures[f"{prefix}bridge_overlap_ps"] == 0
        assert figures[f"{prefix}bridge_n_overlap_ps"] == 0
    assert "bridge_gap_ps" not in out
    assert f"the bridge never conducts at {CORNER}" in out


# The bench's gap at spine_fast against a deck of its own, where ngspice measures the falling edge's four
# events as the overdrives cross zero. ngspice has no maximum or minimum of two vectors, so they are written with abs.

def higher(first, second):
    return f"({first} + {second} + abs({first} - {second})) / 2"


def lower(first, second):
    return f"({first} + {second} - abs({first} - {second})) / 2"


def measure_deck(setting, netlist, thresholds, point):
    ramp_ns, rise, fall, stop = crowbar.edges(point)
    return "\n".join([
        "* CRBUF_X16 bridge gap by measure statements",
        f'.include "{setting.header}"',
        f'.include "{netlist}"',
        f"vvdd vdd 0 {VDD}",
        "vvss vss 0 0",
        f"va a 0 pwl(0 0 {rise:g}n 0 {rise + ramp_ns:g}n {VDD} {fall:g}n {VDD} {fall + ramp_ns:g}n 0)",
        "xdut x a vdd vss CRBUF_X16",
        "xspine x far spine",
        *spine.subcircuit(),
        ".control",
        "set num_threads=1",
        f"tran {ramp_ns / 10:g}n {stop:g}n",
        f"let bridge = {higher('v(x)', 'v(xdut.node_a)')} - v(xdut.bridge_gate) - {thresholds['bridge']:.6f}",
        f"let pp = {higher('v(xdut.node_a)', 'v(vdd)')} - v(xdut.gate_pp) - {thresholds['pp']:.6f}",
        f"let pn = v(xdut.gate_pn) - {lower('v(xdut.node_a)', 'v(vss)')} - {thresholds['pn']:.6f}",
        f"meas tran pn_off when pn=0 fall=1 td={fall:g}n",
        f"meas tran bridge_on when bridge=0 rise=1 td={fall:g}n",
        f"meas tran bridge_off when bridge=0 fall=1 td={fall:g}n",
        f"meas tran pp_on when pp=0 rise=1 td={fall:g}n",
        f"let n = v(xdut.node_b) - {lower('v(x)', 'v(vss)')} - {thresholds['n']:.6f}",
        f"meas tran n_on when n=0 rise=1 td={fall:g}n",
        f"meas tran x_least min v(x) from={fall:g}n to=$&n_on",
        ".endc",
        ".end",
    ]) + "\n"


def test_gap_and_shared_level_agree_with_measure_statements(tmp_path):
    pdk = char.pdk_folder()
    netlist = simulation_copy(tmp_path)
    setting = Setting(write_header(HEADERS / "header.spice", tmp_path), netlist, tmp_path / "bench", VDD, CORNER, "", pdk)
    point = next(point for point in overlap.points() if point.name == "spine_fast")
    devices, thresholds = overlap.prepare(overlap.CELL, setting, netlist)
    bench = overlap.measure_point(overlap.CELL, setting, netlist, devices, thresholds, point)

    text = char.run_ngspice(tmp_path / "deck", measure_deck(setting, netlist, thresholds, point), pdk)
    events = {name: float(re.search(rf"^{name}\s*=\s*(\S+)", text, re.M).group(1))
              for name in ("pn_off", "bridge_on", "bridge_off", "pp_on", "n_on", "x_least")}
    deck = min(events["bridge_on"] - events["pn_off"], events["pp_on"] - events["bridge_off"])
    assert bench["gap"] == pytest.approx(deck, abs=1 * PS)
    assert bench["n_gap"] == pytest.approx(events["n_on"] - events["bridge_off"], abs=1 * PS)
    assert bench["share"] * VDD == pytest.approx(events["x_least"], abs=1e-3)


# the bridge overdrive of the rising half, taken against the higher channel terminal

def test_rising_overdrive_is_the_largest_of_the_rising_half():
    time = np.linspace(0, 2e-9, 201)
    wave = {
        "time": time,
        "v(x)": np.where(time < 1e-9, 0.2, 1.2),
        "v(xdut.node_a)": np.full_like(time, 1.1),
        "v(xdut.bridge_gate)": np.where((time > 0.4e-9) & (time < 0.6e-9), 0.5, 1.2),
    }
    found = overlap.rising_overdrive(wave, DEVICES["bridge"], 0.4, 1e-9)
    assert found == pytest.approx(1.1 - 0.5 - 0.4)


# The devices of the rows in the schematic, by the gate nets that the schematic gives them, so that a
# wrong channel pair in the bench's table finds another device and fails here.

def test_devices_of_the_rows_in_the_schematic():
    found = overlap.find_devices(SCHEMATIC)
    assert {role: device.gate for role, device in found.items()} == {
        "bridge": "bridge_gate", "pp": "gate_pp", "pn": "gate_pn", "n": "node_b"}
    assert {role: device.kind for role, device in found.items()} == {
        "bridge": "pmos", "pp": "pmos", "pn": "nmos", "n": "nmos"}
