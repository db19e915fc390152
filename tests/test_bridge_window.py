from pathlib import Path

import pytest

from benches import bridge_window
from benches.crowbar import BenchError
from wisket import char, probe
from wisket.char import CharError
from wisket.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "bridge_window"
FIXTURES = ROOT / "tests" / "fixtures"
CONFIG = ROOT / "signoff" / "wisket.toml"
CELL = "CRBUF_X16"

SIGNOFF_HEADER = FIXTURES / "typ_1p20V_25C_sample_4.spice"


# the kit folder of the header that signoff wrote, read from its first model library
def signoff_pdk():
    library = Path(SIGNOFF_HEADER.read_text().splitlines()[1].split()[1])
    return library.parents[3]


def instances(text, folder):
    path = folder / "cell.cdl"
    path.write_text(text)
    return {instance.name: instance for instance in probe.read(path, CELL).instances}


# the two-window variant

def test_variant_ties_sense_to_vdd_and_removes_the_sense_inverters(tmp_path):
    text = (CASES / "window.cdl").read_text()
    before = instances(text, tmp_path)
    after = instances(bridge_window.both_windows(text), tmp_path)

    assert set(before) - set(after) == {"MP3", "MN3", "MP4", "MN4"}
    assert after["MP5"].gate == after["MN5"].gate == "VDD"
    assert not [name for name, device in after.items()
                if {"sense", "sense_inverted"} & {device.drain, device.gate, device.source, device.bulk}]
    unchanged = set(after) - {"MP5", "MN5"}
    assert all(after[name] == before[name] for name in unchanged)


def test_variant_fails_without_a_sense_net():
    with pytest.raises(BenchError, match="no net sense"):
        bridge_window.both_windows((CASES / "no_sense.cdl").read_text())


# the split by supply group

def test_split_places_each_device_by_its_drain(tmp_path):
    text, groups = bridge_window.split_supplies((CASES / "window.cdl").read_text())
    assert groups == {
        "MP10": "output", "MN9": "output",
        "MP7": "nodes", "MP8": "nodes", "MN7": "nodes", "MP9": "nodes", "MN8": "nodes",
        "MP0": "input", "MN0": "input", "MP1": "input", "MN1": "input",
        "MP2": "control", "MN2": "control", "MP3": "control", "MN3": "control", "MP4": "control",
        "MN4": "control", "MP5": "control", "MP6": "control", "MN5": "control", "MN6": "control",
    }

    split = instances(text, tmp_path)
    assert probe.read(tmp_path / "cell.cdl", CELL).ports[4:] == tuple(map(bridge_window.supply_net, bridge_window.GROUPS))
    assert (split["MP10"].source, split["MP8"].source, split["MP1"].source, split["MP6"].source) == (
        "supply_output", "supply_nodes", "supply_input", "supply_control")
    assert all(device.bulk in ("VDD", "VSS") for device in split.values())
    assert not [name for name, device in split.items() if "VDD" in (device.drain, device.source)]


def test_split_fails_on_a_device_with_its_drain_on_the_supply():
    text = (CASES / "window.cdl").read_text().replace("MP10 X node_a VDD VDD", "MP10 VDD node_a X VDD")
    with pytest.raises(BenchError, match="MP10 has its drain on VDD"):
        bridge_window.split_supplies(text)


# statistics over the samples

@pytest.mark.parametrize("values", [(1.0, 2.0, 4.0), (4.0, 2.0, 1.0)])
def test_statistics_in_either_order(values):
    found = bridge_window.statistics(values)
    assert found["mean"] == pytest.approx(7 / 3)
    assert found["sigma"] == pytest.approx((((1 - 7 / 3) ** 2 + (2 - 7 / 3) ** 2 + (4 - 7 / 3) ** 2) / 2) ** 0.5)
    assert (found["least"], found["greatest"], found["count"]) == (1.0, 4.0, 3)


# waveforms that cannot be measured

def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError, match="wrote no data"):
        bridge_window.read_run(tmp_path, ["v(far)", "i(vvdd)", "v(a)"], {}, {}, 1.2)


def test_garbled_waveform_fails_and_stays(tmp_path):
    (tmp_path / "wave.txt").write_text((CASES / "wave_garbled.txt").read_text())
    with pytest.raises(MeasureError, match="not a number"):
        bridge_window.read_run(tmp_path, ["v(far)", "i(vvdd)", "v(a)"], {}, {}, 1.2)
    assert (tmp_path / "wave.txt").is_file()


def test_failed_run_names_its_folder(tmp_path):
    def fails():
        raise CharError("ngspice failed")

    with pytest.raises(bridge_window.RunFailed, match=f"the run in {tmp_path / 'broken'} failed"):
        bridge_window.run_jobs([(tmp_path / "fine", lambda: 1), (tmp_path / "broken", fails)], 2)


# headers

def test_mismatch_header_is_the_one_signoff_writes():
    corners, options = char.signoff_settings(CONFIG)
    text = bridge_window.header_text(corners["typ_1p20V_25C"], options, signoff_pdk(), seed=4)
    assert text == SIGNOFF_HEADER.read_text()


def test_nominal_header_has_no_mismatch_and_no_seed():
    corners, options = char.signoff_settings(CONFIG)
    sampled = bridge_window.header_text(corners["slow_1p08V_125C"], options, char.pdk_folder(), seed=7)
    nominal = bridge_window.header_text(corners["slow_1p08V_125C"], options, char.pdk_folder())
    assert "mos_ss_mismatch" in sampled and "res_typ_mismatch" in sampled and "seed=7" in sampled
    assert "_mismatch" not in nominal and "seed" not in nominal
    assert f".option {options}" in nominal and "mos_ss\n" in nominal


# One nominal run of the falling-window cell on the 1x spine at the typical corner, with a supply for each group.

def test_groups_add_up_to_the_cell(tmp_path):
    corners, options = char.signoff_settings(CONFIG)
    pdk = char.pdk_folder()
    condition = bridge_window.conditions(corners, options, pdk, tmp_path / "headers")[0]
    assert condition.name == "typ_1p20V_25C"
    text, _ = bridge_window.split_supplies((ROOT / bridge_window.CELL.schematic).read_text())
    netlist = bridge_window.write_netlist(text, tmp_path / "netlist")
    found = bridge_window.run_split(condition, netlist, pdk, tmp_path / "run")

    groups = sum(found["groups_fc"].values())
    assert groups == pytest.approx(found["cell_fc"], rel=bridge_window.SPLIT_TOLERANCE)
    assert all(charge > 0 for charge in found["groups_fc"].values())
    assert found["groups_fc"]["output"] == max(found["groups_fc"].values())
    assert not (tmp_path / "run" / "wave.txt").exists()


# The architecture's own sizing, written out as the reference netlist, against the energy that the
# architecture gives for it. Both are schematic runs of the same testbench, so they must agree closely.

def test_reference_sizing_takes_the_energy_of_the_architecture(tmp_path):
    corners, options = char.signoff_settings(CONFIG)
    pdk = char.pdk_folder()
    condition = bridge_window.conditions(corners, options, pdk, tmp_path / "headers")[0]
    text, _ = bridge_window.split_supplies((ROOT / bridge_window.REFERENCE).read_text())
    netlist = bridge_window.write_netlist(text, tmp_path / "netlist")
    found = bridge_window.run_split(condition, netlist, pdk, tmp_path / "run")
    assert found["energy_fj"] == pytest.approx(bridge_window.ARCHITECTURE_FJ[condition.name], rel=0.01)


# the points of the overlap testbench over the samples

def ramp_result(gap_ps, window, overdrive):
    return {"gap": None if gap_ps is None else gap_ps * 1e-12, "rising_window": window, "rising_overdrive": overdrive}


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reversed"])
def test_ramps_take_the_least_gap_and_count_windows_in_either_order(tmp_path, reverse):
    corners, options = char.signoff_settings(CONFIG)
    nominal, first, second = bridge_window.conditions(corners, options, char.pdk_folder(), tmp_path)[1:4]
    point = bridge_window.overlap.points()[0]
    samples = [(first, ramp_result(40.0, 1, 0.05)), (second, ramp_result(55.0, 0, -0.2))]
    if reverse:
        samples.reverse()
    ramped = [(("falling", condition, point), result) for condition, result in [(nominal, ramp_result(60.0, 0, -0.3)), *samples]]
    rows = [row for row in bridge_window.summarise_ramps(ramped) if row["variant"] == "falling" and row["point"] == point.name]
    sampled = [row for row in rows if row["samples"]]
    assert sampled == [{"variant": "falling", "corner": bridge_window.SAMPLED_CORNER, "point": point.name, "samples": 2,
                        "rising_windows": 1, "rising_overdrive_v": 0.05, "gap_ps": pytest.approx(40.0)}]
    assert [row["gap_ps"] for row in rows if not row["samples"]] == [pytest.approx(60.0)]
