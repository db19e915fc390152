import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from wisket import char
from wisket.char import CharError, Setup
from wisket.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
CONFIG = "signoff/wisket.toml"

# the switched RC stage of tests/cases/rc_stage.spice
PULL_UP = 1e3
PULL_DOWN = 2e3
INPUT = 5e-15


@pytest.fixture(scope="module")
def corners():
    return char.signoff_settings(CONFIG)


@pytest.fixture(scope="module")
def typical(corners, tmp_path_factory):
    found, options = corners
    return Setup(found["typ_1p20V_25C"], options, char.pdk_folder(), tmp_path_factory.mktemp("runs"))


@pytest.fixture(scope="module")
def stage():
    library = char.read_toml(CASES / "rc_library.toml")
    return char.load_cell("RC_STAGE", library, CASES / "rc_stage.spice")


# corners and options come from the sign-off configuration

def test_corners_of_the_configuration(corners):
    found, options = corners
    assert found["typ_1p20V_25C"] == char.Corner("typ_1p20V_25C", "tt", 1.2, 25)
    assert found["slow_1p08V_125C"] == char.Corner("slow_1p08V_125C", "ss", 1.08, 125)
    assert "reltol" in options


def test_corner_without_supply_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\ntemp = 25\n')
    with pytest.raises(CharError, match="corner typ has no vdd"):
        char.signoff_settings(config)


def test_corner_without_name_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[corner]]\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(CharError, match="a corner has no name"):
        char.signoff_settings(config)


def test_garbled_configuration_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text("[[corner]\n")
    with pytest.raises(CharError, match="cannot read"):
        char.signoff_settings(config)


# an ideal RC stage by hand: delay RC ln 2, 20 to 80 % in RC ln 4, no energy beyond the load

def test_switched_rc_stage_by_hand(stage, typical):
    slew, load = char.SLEWS_NS[0], stage.loads[6]
    found = char.table_point(stage, typical, slew, load, typical.runs / "rc")
    capacitance = load * 1e-12
    assert found["cell_rise"] == pytest.approx(PULL_UP * capacitance * math.log(2), rel=0.01)
    assert found["cell_fall"] == pytest.approx(PULL_DOWN * capacitance * math.log(2), rel=0.01)
    assert found["rise_transition"] == pytest.approx(PULL_UP * capacitance * math.log(4), rel=0.01)
    assert found["fall_transition"] == pytest.approx(PULL_DOWN * capacitance * math.log(4), rel=0.01)
    full = capacitance * typical.corner.vdd**2
    assert abs(found["rise_energy"]) < 0.001 * full and abs(found["fall_energy"]) < 0.001 * full
    assert found["rise_capacitance"] == pytest.approx(INPUT, rel=0.01)
    assert found["fall_capacitance"] == pytest.approx(INPUT, rel=0.01)


def test_switched_rc_stage_leakage_by_hand(stage, typical):
    # the off switch of 1 Tohm lies across the supply in either state
    expected = typical.corner.vdd**2 / 1e12
    for high in (False, True):
        found = char.leakage_point(stage, typical, high, typical.runs / f"leakage_{high}")
        assert found == pytest.approx(expected, rel=0.01)


# leakage is taken off each edge with the state after it, in both orders

def synthetic_results(stage, leak_low, leak_high):
    point = {key: 0.0 for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                  "rise_capacitance", "fall_capacitance")}
    results = {}
    for i in range(len(char.SLEWS_NS)):
        for j in range(len(stage.loads)):
            results[("table", i, j)] = dict(point, rise_energy=10.0, rise_seconds=1.0, rise_state="A",
                                            fall_energy=10.0, fall_seconds=1.0, fall_state="!A")
    results[("leakage", False)], results[("leakage", True)] = leak_low, leak_high
    return results


@pytest.mark.parametrize("leak_low, leak_high", [(3e-12, 1e-12), (1e-12, 3e-12)])
def test_leakage_taken_off_by_state(stage, typical, leak_low, leak_high):
    found = char.assemble(stage, typical.corner, synthetic_results(stage, leak_low, leak_high))
    assert found["tables"]["rise_energy"][0][0] == pytest.approx((10.0 - leak_high) * 1e12)
    assert found["tables"]["fall_energy"][0][0] == pytest.approx((10.0 - leak_low) * 1e12)
    assert found["leakage_pw"] == {"!A": leak_low * 1e12, "A": leak_high * 1e12}


# an output that has not settled before the next edge is refused

def test_unsettled_output_fails(stage, typical):
    slew, load = char.SLEWS_NS[0], stage.loads[0]
    _, rise, fall, stop = char.edges(slew, load, stage.loads[-1])
    time = np.linspace(0, stop * 1e-9, 1001)
    source = np.where((time > rise * 1e-9) & (time < fall * 1e-9), 1.2, 0.0)
    wave = {"time": time, "v(a)": source, "v(x)": 0.5 * source, "i(vvdd)": 0 * time, "i(va)": 0 * time}
    with pytest.raises(MeasureError, match="not settled"):
        char.measure_table_point(wave, stage, typical.corner, slew, load)


# missing or garbled inputs

def test_missing_netlist_fails():
    with pytest.raises(CharError, match="extracted netlist is missing"):
        char.subcircuit_ports(CASES / "none.spice", "RC_STAGE")


def test_netlist_without_ends_fails():
    with pytest.raises(CharError, match="has no .ends"):
        char.subcircuit_ports(CASES / "rc_stage_unterminated.spice", "RC_STAGE")


def test_netlist_without_the_cell_fails():
    with pytest.raises(CharError, match="has no subcircuit CKINV_X6"):
        char.subcircuit_ports(CASES / "rc_stage.spice", "CKINV_X6")


def test_garbled_netlist_fails_in_ngspice(typical, tmp_path):
    library = char.read_toml(CASES / "rc_library.toml")
    cell = char.load_cell("RC_STAGE", library, CASES / "rc_stage_garbled.spice")
    with pytest.raises(CharError, match="ngspice failed"):
        char.table_point(cell, typical, char.SLEWS_NS[0], cell.loads[0], tmp_path / "garbled")


def test_missing_kit_fails(tmp_path):
    with pytest.raises(CharError, match="is missing"):
        char.pdk_folder(tmp_path)


def test_garbled_models_fail_in_ngspice(stage, typical, tmp_path):
    kit = tmp_path / char.KIT
    (kit / char.MODELS).parent.mkdir(parents=True)
    (kit / char.MODELS).write_text("* not the kit's models\n.lib mos_tt\n.model broken\n.endl mos_tt\n")
    shutil.copy(typical.pdk / char.SPICEINIT, kit / char.SPICEINIT)
    (kit / "libs.tech/ngspice/osdi").symlink_to(typical.pdk / "libs.tech/ngspice/osdi")
    setup = Setup(typical.corner, typical.options, char.pdk_folder(tmp_path), tmp_path / "runs")
    with pytest.raises(CharError, match="ngspice failed"):
        char.leakage_point(stage, setup, True, setup.runs / "leakage")


@pytest.mark.parametrize("text", ["", "i(vvdd) = -1e-10\ni(vvdd) = -2e-10\n", "i(vvdd) = minus\n"])
def test_garbled_leakage_result_fails(text):
    with pytest.raises(MeasureError, match="leakage run printed"):
        char.read_leakage(text, 1.2)


@pytest.mark.parametrize("entry, message", [
    ({"function": "A & B", "drive": 1}, "is not one of"),
    ({"function": "A", "drive": 0}, "not a whole number"),
    ({"function": "A", "drive": 1.5}, "not a whole number"),
])
def test_bad_library_entry_fails(entry, message):
    with pytest.raises(CharError, match=message):
        char.load_cell("RC_STAGE", {"RC_STAGE": entry}, CASES / "rc_stage.spice")


def test_cell_without_library_entry_fails():
    with pytest.raises(CharError, match="no entry"):
        char.load_cell("RC_STAGE", {}, CASES / "rc_stage.spice")


# the load index: nine points in steps of at most 2.3 up to the kit's largest load times the drive

def test_load_index_of_drive_1_starts_at_1_ff():
    loads = char.drive_loads(1)
    assert len(loads) == 9 and loads[0] == 0.001 and loads[-1] == 0.3
    assert [b / a for a, b in zip(loads, loads[1:])] == [pytest.approx(300 ** (1 / 8), rel=1e-5)] * 8


def test_load_index_of_drive_16_starts_where_the_steps_reach():
    # 4.8 pF over 2.3 to the eighth is 6.13 fF, rounded up to two digits
    loads = char.drive_loads(16)
    assert loads[0] == 0.0062 and loads[-1] == 4.8
    assert max(b / a for a, b in zip(loads, loads[1:])) == pytest.approx((4.8 / 0.0062) ** (1 / 8), rel=1e-5)
    assert max(b / a for a, b in zip(loads, loads[1:])) <= char.LOAD_STEP


def test_load_index_starts_at_min_capacitance(tmp_path):
    library = {"RC_STAGE": {"function": "A", "drive": 16, "min_capacitance": 0.05}}
    cell = char.load_cell("RC_STAGE", library, CASES / "rc_stage.spice")
    assert cell.min_capacitance == 0.05
    assert cell.loads[0] == 0.05 and cell.loads[-1] == 4.8
    assert cell.loads[1] == pytest.approx(0.05 * 96 ** (1 / 8), rel=1e-5)


@pytest.mark.parametrize("least", [0.3, 0.31, 0.0, -0.01, "1f", True])
def test_bad_min_capacitance_fails(least):
    library = {"RC_STAGE": {"function": "A", "drive": 1, "min_capacitance": least}}
    with pytest.raises(CharError, match="min_capacitance|least load"):
        char.load_cell("RC_STAGE", library, CASES / "rc_stage.spice")


def test_characterised_results_carry_the_index(stage, typical):
    found = char.assemble(stage, typical.corner, synthetic_results(stage, 1e-12, 1e-12))
    assert found["loads_pf"] == list(char.drive_loads(1))
    assert found["min_capacitance_pf"] is None
    assert all(len(row) == 9 for row in found["tables"]["cell_rise"])
