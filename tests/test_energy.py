import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import energy
from wisket import char, spine
from wisket.char import CharError
from wisket.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "energy"
KIT_NETLIST = ROOT / "build" / "extracted" / "sg13g2_buf_16.spice"

# the typical corner of tests/cases/energy/header.spice
CORNER = "typ_1p20V_25C"
VDD = 1.2

# A straight ramp spends 60 % of its time between the 20 % and 80 % thresholds.
RAMP_SHARE = 0.6


@pytest.fixture
def environment(monkeypatch, tmp_path):
    values = {
        "SIGNOFF_CORNER": CORNER,
        "SIGNOFF_PROCESS": "tt",
        "SIGNOFF_VDD": f"{VDD:g}",
        "SIGNOFF_TEMP": "25",
        "SIGNOFF_SEED": "1",
        "SIGNOFF_HEADER": str(CASES / "header.spice"),
        "SIGNOFF_NETLIST": str(KIT_NETLIST),
        "SIGNOFF_DIR": str(tmp_path),
    }
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    return values


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


# an ideal capacitor of the spine's total, and no load, switched by the kit's sg13g2_buf_16

def capacitor(farads):
    return [".subckt load near far", "vwire near far 0", *([f"cload far 0 {farads:.6g}"] if farads else []),
            ".ends load"]


@pytest.fixture(scope="module")
def switched(tmp_path_factory):
    folder = tmp_path_factory.mktemp("energy")
    setting = energy.Setting(CORNER, VDD, CASES / "header.spice", folder, char.pdk_folder())
    cell = next(cell for cell in energy.CELLS if cell.name == "sg13g2_buf_16")
    farads = spine.total_ff() * 1e-15
    loaded = energy.run(cell, KIT_NETLIST, setting, folder / "capacitor", capacitor(farads))
    unloaded = energy.run(cell, KIT_NETLIST, setting, folder / "no_load", capacitor(0))
    return farads, loaded[0], unloaded[0]


# On the extracted sg13g2_buf_16 this read 727.5 fJ with the capacitor and 168.2 fJ with no load. C VDD squared
# is 546.0 fJ, so the loaded run took 1.9 % more than their sum.
def test_capacitor_takes_c_vdd_squared(switched):
    farads, loaded, unloaded = switched
    assert loaded == pytest.approx(farads * VDD**2 + unloaded, rel=0.05)


# synthetic far-end ramps, with the supply's charge in two triangles under the edges

def synthetic_wave(rise_ps, fall_ps, charge=1e-13, low_at_rise=0.0, high_at_fall=VDD, low_at_end=0.0):
    start, rise, fall, end = energy.cycle_times()
    lag = 1e-9
    rise_ramp, fall_ramp = rise_ps * 1e-12 / RAMP_SHARE, fall_ps * 1e-12 / RAMP_SHARE
    knots = [0.0, rise + lag, rise + lag + rise_ramp, fall + lag, fall + lag + fall_ramp, end]
    levels = [low_at_rise, low_at_rise, high_at_fall, high_at_fall, low_at_end, low_at_end]
    edges = [(rise + lag, rise_ramp), (fall + lag, fall_ramp)]
    peaks = [charge / ramp for _, ramp in edges]
    current_knots = [0.0, *(at + share * ramp for at, ramp in edges for share in (0, 0.5, 1)), end]
    currents = [0.0, *(value for peak in peaks for value in (0.0, -peak, 0.0)), 0.0]
    time = np.unique(np.concatenate([np.linspace(0.0, end, 7501), knots, current_knots]))
    return {"time": time, "v(far)": np.interp(time, knots, levels), "i(vvdd)": np.interp(time, current_knots, currents)}


@pytest.mark.parametrize("rise_ps, fall_ps", [(100.0, 120.0), (120.0, 100.0)])
def test_worse_edge_is_taken(rise_ps, fall_ps):
    found, slew = energy.measure_cycle(synthetic_wave(rise_ps, fall_ps), VDD)
    assert slew == pytest.approx(120e-12, rel=1e-6)


def test_energy_is_the_charge_of_the_cycle_times_vdd():
    found, slew = energy.measure_cycle(synthetic_wave(100.0, 100.0, charge=1e-13), VDD)
    assert found == pytest.approx(2e-13 * VDD, rel=1e-6)


@pytest.mark.parametrize("level", ["low_at_rise", "high_at_fall", "low_at_end"])
@pytest.mark.parametrize("share, fails", [(0.012, True), (0.008, False)])
def test_far_end_settled_within_a_hundredth_of_vdd(level, share, fails):
    offset = -share * VDD if level == "high_at_fall" else share * VDD
    rail = VDD if level == "high_at_fall" else 0.0
    wave = synthetic_wave(100.0, 100.0, **{level: rail + offset})
    if fails:
        with pytest.raises(MeasureError, match="not settled"):
            energy.measure_cycle(wave, VDD)
    else:
        energy.measure_cycle(wave, VDD)


@pytest.mark.parametrize("charge, fails", [(-1e-21, True), (0.0, True), (1e-21, False)])
def test_energy_must_be_positive(charge, fails):
    wave = synthetic_wave(100.0, 100.0, charge=charge)
    if fails:
        with pytest.raises(MeasureError, match="not a positive energy"):
            energy.measure_cycle(wave, VDD)
    else:
        assert energy.measure_cycle(wave, VDD)[0] > 0


# garbled or missing ngspice output

@pytest.mark.parametrize("case, message", [
    ("wave_truncated.txt", "do not fill 3 columns"),
    ("wave_other_vector.txt", "columns"),
])
def test_garbled_waveform_fails(tmp_path, case, message):
    shutil.copy(CASES / case, tmp_path / "wave.txt")
    with pytest.raises(MeasureError, match=message):
        energy.read_run(tmp_path, VDD)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError, match="ngspice wrote no data"):
        energy.read_run(tmp_path, VDD)


# the cells under test and their connections

def test_named_cell_replaces_the_cell_of_the_bench_netlist():
    cells = energy.cells_under_test("CKBUF_X8")
    assert [cell.name for cell in cells] == ["CKBUF_X16", "CKBUF_X8", "CRBUF_X16", "sg13g2_buf_16"]
    assert cells[1] == energy.Cell("CKBUF_X8", "ckbuf_x8", energy.BENCH_NETLIST)


def test_cell_named_twice_runs_once():
    cells = energy.cells_under_test("sg13g2_buf_16")
    assert [cell.name for cell in cells] == ["CKBUF_X16", "sg13g2_buf_16", "CRBUF_X16"]


@pytest.mark.parametrize("ports", [("X", "A", "VDD"), ("X", "Y", "A", "VDD", "VSS"), ("X", "A", "A", "VSS")])
def test_cell_without_one_output_and_its_supplies_fails(ports):
    with pytest.raises(CharError, match="expected A, VDD, VSS and one output"):
        energy.instance("xcell", "CELL", ports, "a", "near")


def test_connections_follow_the_port_order():
    assert energy.instance("xcell", "CELL", ("VSS", "X", "VDD", "A"), "a", "near") == "xcell 0 near vdd a CELL"


# the bench's main run, as signoff starts it

def test_main_run_on_the_kit_cell(environment, capsys):
    assert energy.main(["--cell", "sg13g2_buf_16"]) == 0
    found = figures(capsys.readouterr().out)
    assert set(found) == {"sg13g2_buf_16_fj", "sg13g2_buf_16_slew_ps"}

    # the spine must at least be charged, and its far end moves slower than the 50 ps clock
    assert found["sg13g2_buf_16_fj"] > spine.total_ff() * VDD**2
    assert found["sg13g2_buf_16_slew_ps"] > spine.EDGE_NS * 1e3
    assert (Path(environment["SIGNOFF_DIR"]) / "sg13g2_buf_16" / "deck.sp").is_file()


def test_bench_netlist_without_the_cell_fails(environment, capsys):
    assert energy.main([]) == 1
    output = capsys.readouterr()
    assert "has no subcircuit SCEBUF_X16" in output.err
    assert not figures(output.out)


@pytest.mark.parametrize("variable", ["SIGNOFF_NETLIST", "SIGNOFF_HEADER"])
def test_missing_input_fails(environment, monkeypatch, capsys, tmp_path, variable):
    missing = tmp_path / "none.spice"
    monkeypatch.setenv(variable, str(missing))
    assert energy.main(["--cell", "sg13g2_buf_16"]) == 1
    assert str(missing) in capsys.readouterr().err


def test_missing_kit_netlist_fails(environment, monkeypatch, capsys):
    monkeypatch.setattr(energy, "CELLS", (energy.Cell("sg13g2_buf_16", "sg13g2_buf_16", "build/extracted/none.spice"),))
    assert energy.main([]) == 1
    assert "extracted netlist is missing" in capsys.readouterr().err


def test_missing_driver_netlist_fails(environment, monkeypatch, capsys):
    monkeypatch.setattr(energy, "DRIVER_NETLIST", "build/extracted/none.spice")
    assert energy.main(["--cell", "sg13g2_buf_16"]) == 1
    assert "extracted netlist is missing" in capsys.readouterr().err


@pytest.mark.parametrize("variable, value, message", [
    ("SIGNOFF_VDD", "1.2V", "not a number"),
    ("SIGNOFF_VDD", "0", "not above 0 V"),
    ("SIGNOFF_CORNER", "", "SIGNOFF_CORNER is not set"),
])
def test_garbled_environment_fails(environment, monkeypatch, capsys, variable, value, message):
    monkeypatch.setenv(variable, value)
    assert energy.main(["--cell", "sg13g2_buf_16"]) == 1
    assert message in capsys.readouterr().err


def test_failed_run_fails(environment, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "header_unknown_corner.spice"))
    assert energy.main(["--cell", "sg13g2_buf_16"]) == 1
    output = capsys.readouterr()
    assert "ngspice failed" in output.err and "mos_xx not found" in output.err
    assert not figures(output.out)
