import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from benches import crowbar
from wisket import char, probe, spine

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crowbar"
KIT_NETLIST = ROOT / "build" / "extracted" / "sg13g2_buf_16.spice"
KIT_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CORNER = "typ_1p20V_25C"
VDD = 1.2

SPLIT = crowbar.Cell("SPLIT", "split", "tests/fixtures/SPLIT.cdl", (crowbar.OUTPUT,), 1)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def write_header(case, folder):
    path = folder / case
    path.write_text((CASES / case).read_text().replace("$PDK_ROOT", str(char.pdk_folder().parent)))
    return path


def signoff_environment(header, netlist, folder, seed=""):
    return {
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_VDD": f"{VDD:g}",
        "SIGNOFF_CORNER": CORNER,
        "SIGNOFF_SEED": seed,
    }


def fake_signoff(monkeypatch, header, netlist, folder, seed=""):
    monkeypatch.setitem(crowbar.CELLS, "SPLIT", SPLIT)
    for key, value in signoff_environment(header, netlist, folder, seed).items():
        monkeypatch.setenv(key, value)


# the four points and the figures taken over them

def test_points_follow_the_tables(monkeypatch):
    monkeypatch.setattr(char, "SLEWS_NS", (0.02, 1.2))
    found = {point.name: point for point in crowbar.points(crowbar.CELLS["SCEBUF_X16"])}
    assert found["least_fast"].load_pf == found["least_slow"].load_pf == 0.0062
    assert found["spine_slow"].ramp_ns == found["least_slow"].ramp_ns == pytest.approx(1.2 / char.RAMP_SHARE)
    assert found["spine_fast"].ramp_ns == found["least_fast"].ramp_ns == 0.05
    assert found["spine_fast"].spine and found["spine_slow"].spine
    assert not (found["least_fast"].spine or found["least_slow"].spine)


def test_least_load_starts_at_the_min_capacitance(tmp_path, monkeypatch):
    library = tmp_path / "library.toml"
    library.write_text("[CRBUF_X16]\nfunction = \"A\"\ndrive = 16\nmin_capacitance = 0.0162\n")
    monkeypatch.setattr(crowbar, "LIBRARY", library)
    assert crowbar.least_load(crowbar.CELLS["CRBUF_X16"]) == 0.0162
    assert crowbar.least_load(crowbar.CELLS["SCEBUF_X16"]) == 0.0062

    # a least load under the first point of the drive's index leaves the index as it is
    library.write_text("[SCEBUF_X16]\nfunction = \"A\"\ndrive = 16\nmin_capacitance = 0.002\n")
    assert crowbar.least_load(crowbar.CELLS["SCEBUF_X16"]) == 0.0062


def test_least_load_without_a_library_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crowbar, "LIBRARY", tmp_path / "missing.toml")
    with pytest.raises(char.CharError, match="missing"):
        crowbar.least_load(crowbar.CELLS["CRBUF_X16"])


@pytest.mark.parametrize("charges, deads", [((0.5e-15, 0.2e-15), (30e-12, -4e-12)), ((0.2e-15, 0.5e-15), (-4e-12, 30e-12))])
def test_largest_charge_and_least_dead_time_in_either_order(charges, deads):
    results = [(name, {"out": {"charge": charge, "dead": dead, "rise": dead + 1e-12, "fall": -dead}})
               for name, charge, dead in zip(("spine_fast", "least_slow"), charges, deads)]
    figures = crowbar.summarise(crowbar.CELLS["SCEBUF_X16"], results)
    assert figures["scebuf_x16_out_fc"] == pytest.approx(0.5)
    assert figures["scebuf_x16_dead_ps"] == pytest.approx(-4)
    assert figures["scebuf_x16_dead_rise_ps"] == pytest.approx(-3)
    assert figures["scebuf_x16_dead_fall_ps"] == pytest.approx(-30)
    assert figures["scebuf_x16_out_spine_fast_fc"] == pytest.approx(charges[0] * 1e15)
    assert figures["scebuf_x16_dead_least_slow_ps"] == pytest.approx(deads[1] * 1e12)


# The bench's charge for the kit's buffer on the spine with a 50 ps edge, against a deck of its own on the
# kit's schematic netlist that integrates the smaller channel current while both gate overdrives are
# positive, with thresholds from a single finger of each kind. At the typical corner the bench read
# 0.921 fC on the extracted netlist and this deck 0.990 fC, with the same thresholds of 0.435 V (pmos)
# and 0.444 V (nmos). The 1.1 fC of Wisket architecture came from a bench driven by sg13g2_buf_2, not by an ideal ramp.

def kit_deck(pdk, ramp_ns, stop_ns):
    schematic = pdk / KIT_SPICE
    pmos = probe.find(schematic, "sg13g2_buf_16", "pmos", ("X", "VDD"))
    nmos = probe.find(schematic, "sg13g2_buf_16", "nmos", ("X", "VSS"))
    assert pmos.gate == nmos.gate
    gate = f"v(xdut.{pmos.gate})".lower()
    pmos_current = probe.channel_current("xdut", pmos.names[0], "pmos")
    nmos_current = probe.channel_current("xdut", nmos.names[0], "nmos")
    rise, fall = crowbar.START_NS, crowbar.START_NS + ramp_ns + crowbar.HOLD_NS
    return "\n".join([
        "* sg13g2_buf_16 from the kit's schematic on the spine",
        f'.lib "{pdk / char.MODELS}" mos_tt',
        f'.include "{schematic}"',
        ".temp 25",
        ".option reltol=1e-5 chgtol=1e-18",
        f"vvdd vdd 0 {VDD}",
        "vvss vss 0 0",
        f"va a 0 pwl(0 0 {rise}n 0 {rise + ramp_ns}n {VDD} {fall}n {VDD} {fall + ramp_ns}n 0)",
        "xdut x a vdd vss sg13g2_buf_16",
        "xspine x far spine",
        *spine.subcircuit(),
        "vg g 0 0",
        f"bgp gp 0 v={VDD}-v(g)",
        "vdn dn 0 0.1",
        f"vdp dp 0 {VDD - 0.1}",
        "xtn dn g 0 0 sg13_lv_nmos w=0.74u l=0.13u",
        "xtp dp gp vdd vdd sg13_lv_pmos w=1.12u l=0.13u",
        ".control",
        "set num_threads=1",
        f"save v(g) v(x) {gate} @n.xtn.nsg13_lv_nmos[ids] @n.xtp.nsg13_lv_pmos[ids] {pmos_current} {nmos_current}",
        "dc vg 0 1.2 1m",
        "let test_n = @n.xtn.nsg13_lv_nmos[ids]",
        "let test_p = @n.xtp.nsg13_lv_pmos[ids]",
        f"meas dc vtn find v(g) when test_n={100e-9 * 0.74 / 0.13:.6g}",
        f"meas dc vtp find v(g) when test_p={100e-9 * 1.12 / 0.13:.6g}",
        f"tran {ramp_ns / 10}n {stop_ns}n",
        f"let gate = {gate}",
        "let lower = (v(x) - abs(v(x))) / 2",
        f"let higher = (v(x) + {VDD} + abs(v(x) - {VDD})) / 2",
        "let both = ((gate - lower) gt dc1.vtn) * ((higher - gate) gt dc1.vtp)",
        f"let current_p = abs({pmos_current})",
        f"let current_n = abs({nmos_current})",
        "let smaller = (current_p + current_n - abs(current_p - current_n)) / 2",
        "let crowbar = both * smaller",
        f"meas tran charge integ crowbar from=0 to={stop_ns}n",
        ".endc",
        ".end",
    ]) + "\n"


def test_kit_buffer_agrees_with_a_deck_of_its_own(tmp_path):
    pdk = char.pdk_folder()
    setting = crowbar.Setting(write_header("header.spice", tmp_path), KIT_NETLIST, tmp_path / "bench",
                              VDD, CORNER, "", pdk)
    point = next(point for point in crowbar.points(crowbar.KIT) if point.name == "spine_fast")
    stages = crowbar.find_stages(crowbar.KIT, KIT_NETLIST)
    (stage, pmos, nmos), = stages
    limits = dict(zip([(stage.name, "pmos"), (stage.name, "nmos")], crowbar.thresholds(crowbar.KIT, setting, (pmos, nmos))))
    ports = tuple(port.lower() for port in probe.read(KIT_NETLIST, crowbar.KIT.name).ports)
    bench = crowbar.measure_point(crowbar.KIT, setting, KIT_NETLIST, ports, stages, limits, point)["out"]["charge"]

    stop_ns = crowbar.edges(point)[-1]
    text = char.run_ngspice(tmp_path / "deck", kit_deck(pdk, point.ramp_ns, stop_ns), pdk)
    deck = float(re.search(r"^charge\s*=\s*(\S+)", text, re.M).group(1))
    assert bench == pytest.approx(deck, rel=0.2)
    assert 0.5e-15 < bench < 2e-15


# the command path with a fake signoff environment

def test_split_stand_in_and_the_kit_on_the_nominal_run(tmp_path, monkeypatch, capsys):
    header = write_header("header.spice", tmp_path)
    fake_signoff(monkeypatch, header, CASES / "SPLIT.spice", tmp_path / "run")
    assert crowbar.main(["--cell", "SPLIT"]) == 0

    out = capsys.readouterr().out
    figures = {name: float(value) for name, value in FIGURE.findall(out)}
    assert len(FIGURE.findall(out)) == len(figures) == 24
    assert set(figures) == {f"{prefix}_{name}_{point.name}_{unit}" for prefix in ("split", "sg13g2_buf_16")
                            for name, unit in (("out", "fc"), ("dead", "ps")) for point in crowbar.points(SPLIT)} | {
        f"{prefix}_{name}" for prefix in ("split", "sg13g2_buf_16")
        for name in ("out_fc", "dead_ps", "dead_rise_ps", "dead_fall_ps")}
    assert len(re.findall(r" = ", out)) == 24

    # The stand-in's output devices are driven from two plain inverters, so they overlap.
    assert "SPLIT: the pmos on X and VDD: 16 fingers of 17.92 um in all, gate net gp" in out
    assert "SPLIT: the nmos on X and VSS: 16 fingers of 11.84 um in all, gate net gn" in out
    assert figures["split_dead_ps"] < 0
    assert figures["split_out_fc"] > 0.1
    assert figures["sg13g2_buf_16_out_spine_fast_fc"] == pytest.approx(0.92, rel=0.05)


def test_mismatch_sample_leaves_out_the_kit(tmp_path, monkeypatch, capsys):
    header = write_header("header.spice", tmp_path)
    fake_signoff(monkeypatch, header, CASES / "SPLIT.spice", tmp_path, "3")
    assert crowbar.main(["--cell", "SPLIT"]) == 0
    names = [name for name, _ in FIGURE.findall(capsys.readouterr().out)]
    assert "split_out_fc" in names
    assert not any(name.startswith("sg13g2_buf_16") for name in names)


# signoff writes every cell of a bench into one netlist, as CRBUF_X16 will join SCEBUF_X16
def test_two_cells_from_one_netlist(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "SPLIT.spice").read_text() + KIT_NETLIST.read_text())
    fake_signoff(monkeypatch, write_header("header.spice", tmp_path), netlist, tmp_path / "run")
    assert crowbar.main(["--cell", "SPLIT", "--cell", "sg13g2_buf_16"]) == 0
    names = [name for name, _ in FIGURE.findall(capsys.readouterr().out)]
    assert len(names) == len(set(names)) == 24
    assert {"split_out_fc", "split_dead_ps", "sg13g2_buf_16_out_fc", "sg13g2_buf_16_dead_ps"} <= set(names)


def test_failing_simulation_exits_non_zero(tmp_path):
    header = write_header("header_broken.spice", tmp_path)
    environment = {**os.environ, **signoff_environment(header, KIT_NETLIST, tmp_path / "run")}
    done = subprocess.run([sys.executable, "-m", "benches.crowbar", "--cell", "sg13g2_buf_16"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    assert "section definition mos_xx not found" in done.stderr
    assert not FIGURE.search(done.stdout)


def test_output_that_does_not_settle_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(crowbar, "HOLD_NS", 0.01)
    header = write_header("header.spice", tmp_path)
    fake_signoff(monkeypatch, header, CASES / "SPLIT.spice", tmp_path, "3")
    assert crowbar.main(["--cell", "SPLIT"]) == 1
    captured = capsys.readouterr()
    assert "not settled" in captured.err
    assert not FIGURE.search(captured.out)


def test_netlist_without_the_cell_exits_non_zero(tmp_path, monkeypatch, capsys):
    header = write_header("header.spice", tmp_path)
    fake_signoff(monkeypatch, header, KIT_NETLIST, tmp_path, "3")
    assert crowbar.main(["--cell", "SPLIT"]) == 1
    assert "has no subcircuit SPLIT" in capsys.readouterr().err


def test_width_against_the_schematic_exits_non_zero(tmp_path, monkeypatch, capsys):
    header = write_header("header.spice", tmp_path)
    fake_signoff(monkeypatch, header, CASES / "SPLIT_narrow.spice", tmp_path, "3")
    assert crowbar.main(["--cell", "SPLIT"]) == 1
    assert "SPLIT: the pmos on X and VDD: 15 fingers of 16.8 um in all" in capsys.readouterr().err


@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_VDD"])
def test_missing_environment_exits_non_zero(tmp_path, monkeypatch, capsys, missing):
    fake_signoff(monkeypatch, write_header("header.spice", tmp_path), KIT_NETLIST, tmp_path)
    monkeypatch.delenv(missing)
    assert crowbar.main(["--cell", "sg13g2_buf_16"]) == 1
    assert f"{missing} is not set" in capsys.readouterr().err
