import re
from pathlib import Path

import pytest

from wisket import char, probe
from wisket.probe import ProbeError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "probe"
INV_8 = ROOT / "tests" / "fixtures" / "sg13g2_inv_8.spice"
KIT_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"

CHANNELS = {"pmos": ("Y", "VDD"), "nmos": ("Y", "VSS")}


# the extracted kit inverter against its schematic

def test_fixture_is_the_extraction():
    assert INV_8.read_text().splitlines()[0] == "* sg13g2_inv_8, extracted by Magic"


@pytest.mark.parametrize("kind", CHANNELS)
def test_extraction_writes_half_of_the_fingers_drain_for_source(kind):
    fingers = [finger for finger in probe.read(INV_8, "sg13g2_inv_8").instances if finger.kind == kind]
    assert sum(finger.drain == "Y" for finger in fingers) == 4
    assert sum(finger.source == "Y" for finger in fingers) == 4


@pytest.fixture(scope="module")
def kit_cdl():
    return char.pdk_folder() / KIT_CDL


@pytest.mark.parametrize("kind", CHANNELS)
def test_inverter_found_whole(kit_cdl, kind):
    schematic = probe.find(kit_cdl, "sg13g2_inv_8", kind, CHANNELS[kind])
    assert schematic.width == pytest.approx({"pmos": 8.96, "nmos": 5.92}[kind])
    device = probe.find(INV_8, "sg13g2_inv_8", kind, CHANNELS[kind], width=schematic.width)
    assert len(device.fingers) == 8
    assert device.width == pytest.approx(schematic.width)
    assert device.gate == "A"
    assert device.names == tuple(finger.name for finger in device.fingers)


@pytest.mark.parametrize("kind", CHANNELS)
def test_channel_nets_in_either_order(kind):
    forward = probe.find(INV_8, "sg13g2_inv_8", kind, CHANNELS[kind])
    backward = probe.find(INV_8, "sg13g2_inv_8", kind, CHANNELS[kind][::-1])
    assert forward.names == backward.names


def test_nets_match_without_case():
    device = probe.find(INV_8, "SG13G2_INV_8", "nmos", ("y", "vss"))
    assert len(device.fingers) == 8


# continuation lines, comments, capacitors and m

def test_small_netlist_is_read():
    nmos = probe.find(CASES / "inverter.spice", "INV", "nmos", ("Y", "VSS"))
    assert nmos.names == ("X0", "X1")
    assert nmos.width == pytest.approx(1.48)
    pmos = probe.find(CASES / "inverter.spice", "INV", "pmos", ("Y", "VDD"))
    assert pmos.width == pytest.approx(2.24)
    assert pmos.fingers[0].length == pytest.approx(0.13)


def test_subcircuit_ports():
    assert probe.read(CASES / "inverter.spice", "INV").ports == ("Y", "A", "VDD", "VSS")


def test_kit_library_is_read_cell_by_cell(kit_cdl):
    device = probe.find(kit_cdl, "sg13g2_buf_16", "nmos", ("X", "VSS"))
    assert device.names == ("MN1",)
    assert device.width == pytest.approx(11.84)
    assert device.gate == "net1"


# widths just inside and just past 1 %, above and below

@pytest.mark.parametrize("share", [0.0099, -0.0099])
def test_width_within_the_tolerance(share):
    width = 5.92 / (1 + share)
    assert probe.find(INV_8, "sg13g2_inv_8", "nmos", ("Y", "VSS"), width=width).width == pytest.approx(5.92)


@pytest.mark.parametrize("share", [0.0101, -0.0101])
def test_width_past_the_tolerance(share):
    width = 5.92 / (1 + share)
    with pytest.raises(ProbeError, match=r"sg13g2_inv_8: the nmos on Y and VSS: 8 fingers of 5.92 um"):
        probe.find(INV_8, "sg13g2_inv_8", "nmos", ("Y", "VSS"), width=width)


def test_lost_finger_does_not_add_up():
    with pytest.raises(ProbeError, match=r"INV: the nmos on Y and VSS: 3 fingers of 2.22 um .* against 2.96 um"):
        probe.find(CASES / "lost_finger.spice", "INV", "nmos", ("Y", "VSS"), width=2.96)


# failures name the cell and the device

def test_missing_device():
    with pytest.raises(ProbeError, match=r"INV: the nmos on Y and VSS: no such device"):
        probe.find(CASES / "missing_nmos.spice", "INV", "nmos", ("Y", "VSS"))


def test_device_of_the_other_kind_is_not_taken():
    with pytest.raises(ProbeError, match="the pmos on Y and VSS: no such device"):
        probe.find(INV_8, "sg13g2_inv_8", "pmos", ("Y", "VSS"))


def test_fingers_on_two_gate_nets():
    with pytest.raises(ProbeError, match=r"SPLIT: the nmos on X and VSS: its fingers have the gate nets gn, gp"):
        probe.find(CASES / "two_gates.spice", "SPLIT", "nmos", ("X", "VSS"))


def test_missing_file():
    with pytest.raises(ProbeError, match=r"INV: the nmos on Y and VSS: the netlist is missing"):
        probe.find(CASES / "absent.spice", "INV", "nmos", ("Y", "VSS"))


def test_missing_cell():
    with pytest.raises(ProbeError, match="has no subcircuit BUF"):
        probe.find(CASES / "inverter.spice", "BUF", "nmos", ("Y", "VSS"))


@pytest.mark.parametrize("case, line, words", [
    ("no_bulk.spice", 4, "expected a name, drain, gate, source, bulk and model"),
    ("resistor.spice", 5, "cannot read this line of INV"),
    ("bad_width.spice", 3, "cannot read w = '0.74uu' of X0"),
    ("thick_oxide.spice", 3, "X0 is a sg13_hv_nmos"),
])
def test_garbled_netlist_names_file_and_line(case, line, words):
    with pytest.raises(ProbeError, match=rf"INV: the nmos on Y and VSS: .*{re.escape(case)}:{line}: {re.escape(words)}"):
        probe.find(CASES / case, "INV", "nmos", ("Y", "VSS"))


def test_unterminated_subcircuit():
    with pytest.raises(ProbeError, match="the subcircuit INV has no .ends"):
        probe.read(CASES / "unterminated.spice", "INV")


@pytest.mark.parametrize("kind, channel", [("bjt", ("Y", "VSS")), ("nmos", ("Y", "Y")), ("nmos", ("Y",))])
def test_request_that_names_no_device(kind, channel):
    with pytest.raises(ProbeError, match="sg13g2_inv_8"):
        probe.find(INV_8, "sg13g2_inv_8", kind, channel)


# The model's channel current of every finger, read in ngspice with the output held: positive for
# both kinds and both terminal orders, and together the current that the output source supplies.

def test_channel_current_vector_form():
    assert probe.channel_current("xdut", "X0", "nmos") == "@n.xdut.x0.nsg13_lv_nmos[ids]"
    assert probe.channel_current("", "x1", "pmos") == "@n.x1.nsg13_lv_pmos[ids]"


@pytest.fixture(scope="module")
def held_output(tmp_path_factory):
    pdk = char.pdk_folder()
    devices = {kind: probe.find(INV_8, "sg13g2_inv_8", kind, CHANNELS[kind]) for kind in CHANNELS}
    vectors = [probe.channel_current("xdut", name, kind) for kind, device in devices.items() for name in device.names]
    cases = {"nmos": (1.2, 0.6), "nmos reverse": (1.2, -0.1), "pmos": (0.0, 0.6), "pmos reverse": (0.0, 1.3)}
    found = {}
    for case, (gate, output) in cases.items():
        deck = "\n".join([
            f"* sg13g2_inv_8 with its output held, {case}",
            f'.lib "{pdk / char.MODELS}" mos_tt',
            f'.include "{INV_8}"',
            "vvdd vdd 0 1.2",
            "vvss vss 0 0",
            f"va a 0 {gate:g}",
            f"vy y 0 {output:g}",
            "xdut y a vdd vss sg13g2_inv_8",
            ".control",
            "set num_threads=1",
            "op",
            *(f"print {vector}" for vector in [*vectors, "i(vy)"]),
            ".endc",
            ".end",
        ]) + "\n"
        text = char.run_ngspice(tmp_path_factory.mktemp("ids") / case.replace(" ", "_"), deck, pdk)
        values = dict(re.findall(r"^(\S+) = (\S+)$", text, re.M))
        found[case] = {name: float(values[name]) for name in [*vectors, "i(vy)"]}
    return devices, found


@pytest.mark.parametrize("case", ["nmos", "nmos reverse", "pmos", "pmos reverse"])
def test_channel_current_sign_in_both_terminal_orders(held_output, case):
    devices, found = held_output
    device = devices[case.split()[0]]
    forward = [finger for finger in device.fingers if finger.drain == "Y"]
    backward = [finger for finger in device.fingers if finger.source == "Y"]
    assert len(forward) == len(backward) == 4

    currents = [found[case][probe.channel_current("xdut", finger.name, device.kind)] for finger in device.fingers]
    assert min(currents) > 1e-6
    assert max(currents) == pytest.approx(min(currents), rel=1e-6)
    assert sum(currents) == pytest.approx(abs(found[case]["i(vy)"]), rel=1e-3)
