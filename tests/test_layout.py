import json
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from wisket import route as router
from wisket.draw import Plan, plan_cell, track_terminals, write
from wisket.shapes import Box, DrawError, nm
from wisket.geometry import Geometry
from wisket.lef import LefError, abstract
from wisket.netlist import read_cdl
from wisket.stick import build

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build"
LIBRARY = tomllib.loads((ROOT / "signoff" / "wisket.toml").read_text())["library"]["cells"]


@pytest.fixture(scope="module")
def geometry():
    return Geometry()


@pytest.fixture(scope="module")
def rules(geometry):
    return geometry.rules


CASES = ["AOI21_X1", "BRIDGE", "BUF3", "NAND2_X1", "NAND3_X1", "SPLIT", "WEAK", "MINIMUM_CHAIN",
         "NARROW_BUF", "SHAPER_CHAIN", "SHAPER_NARROW_N", "SHAPER_NARROW_P", "SHAPER_WEAK_N", "SHAPER_WEAK_P",
         "CHAINS_CORE_X16", "CLKINV", "CRBUF_CORE_X4", "FA_X1", "SCHMITT_X1", "TGMUX2", "XOR2"]

# listed misses: the routing demand of the stick step counts too few tracks for the enable NAND and bridge of the
# output core, for the inner nets of the doubled XOR2 stacks and for the supplies that the Schmitt trigger's
# feedback devices take into the other strip, so the draw step adds room
WIDER_THAN_PREDICTED = {"cases/CRBUF_CORE_X4", "cases/SCHMITT_X1", "cases/XOR2"}

# listed misses: the track router runs the Metal2 of another net over the via landings of a pin, so fewer
# than two landings on the cell's tracks stay free, and a block router must reach the pin off those tracks
LANDINGS_COVERED = {f"cases/{name}" for name in ("BUF3", "MINIMUM_CHAIN", "NARROW_BUF", "CHAINS_CORE_X16", "CLKINV",
                                                 "CRBUF_CORE_X4", "FA_X1", "SCHMITT_X1", "TGMUX2", "XOR2")}


class Drawn(tuple):
    folder = None


def read_drawn(folder, name):
    stick = json.loads((folder / "stick" / f"{name}.json").read_text())
    layout = db.Layout()
    layout.read(str(folder / "gds" / f"{name}.gds"))
    drawn = Drawn((stick, layout, layout.cell(name)))
    drawn.folder = folder
    return drawn


def lef_obstructions(path, layer):
    boxes, inside, current = [], False, None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == ["OBS"]:
            inside = True
        elif inside and words[:1] == ["END"]:
            inside = False
        elif inside and words[:1] == ["LAYER"]:
            current = words[1]
        elif inside and words[:1] == ["RECT"] and current == layer:
            boxes.append(db.Box(*(round(float(value) * 1000) for value in words[1:5])))
    return db.Region(boxes)


# the views and cases that make built, not a second drawing of them
@pytest.fixture(scope="module", params=LIBRARY + [f"cases/{name}" for name in CASES])
def drawn(request):
    folder, _, name = request.param.rpartition("/")
    return read_drawn(BUILT / folder, name)


@pytest.fixture
def landed(drawn, request):
    if request.node.callspec.params["drawn"] in LANDINGS_COVERED:
        request.applymarker(pytest.mark.xfail(strict=True, reason="listed miss: Metal2 of another net over a pin"))
    return drawn


@pytest.fixture
def predicted(drawn, request):
    name = request.node.callspec.params["drawn"]
    if name in WIDER_THAN_PREDICTED:
        request.applymarker(pytest.mark.xfail(strict=True, reason="listed miss: drawn wider than predicted"))
    return drawn


def shapes(layout, cell, rules, name):
    return cell.shapes(layout.layer(*rules.layer(name)))


def boundary_width(layout, cell, rules):
    return db.Region(shapes(layout, cell, rules, "boundary")).bbox().width()


# width

def test_predicted_width_is_drawn(predicted, rules):
    stick, layout, cell = predicted
    assert boundary_width(layout, cell, rules) == stick["predicted_sites"] * nm(rules.site_width)


def test_boundary_is_whole_sites(drawn, rules):
    _, layout, cell = drawn
    width = boundary_width(layout, cell, rules)
    assert width > 0 and width % nm(rules.site_width) == 0


# pins

def test_signal_pins_take_a_via_on_two_tracks(landed, rules):
    stick, layout, cell = landed
    sites = boundary_width(layout, cell, rules) // nm(rules.site_width)
    half = nm(rules.via1_size / 2 + rules.metal1_via1_enclosure)
    end = nm(rules.via1_size / 2 + rules.metal1_via1_endcap)

    # the landing's Metal2 pad stays off the Metal2 of other nets
    pad_half = nm(rules.via1_size / 2)
    pad_end = nm(rules.via1_size / 2 + rules.metal2_via1_endcap)
    blocked = lef_obstructions(landed.folder / "lef" / f"{cell.name}.lef", "Metal2")
    rows = range(1, int(rules.row_height / rules.metal1_pitch) + 1)
    pins = db.Region(shapes(layout, cell, rules, "metal1_pin"))
    signals = [port for port in stick["ports"] if port not in stick["supplies"].values()]

    checked = set()
    for label in shapes(layout, cell, rules, "metal1_text").each():
        if label.text_string not in signals:
            continue
        pin = pins.interacting(db.Region(db.Box(label.text_pos, label.text_pos).enlarged(1)))
        best = 0
        for k in range(1, sites):
            x = k * nm(rules.metal2_pitch)
            landings = [
                db.Box(x - half, y - end, x + half, y + end)
                for y in (j * nm(rules.metal1_pitch) for j in rows)
                if (blocked & db.Region(db.Box(x - pad_half, y - pad_end, x + pad_half, y + pad_end))).is_empty()
            ]
            best = max(best, sum((db.Region(box) - pin).is_empty() for box in landings))
        assert best >= 2, label.text_string
        checked.add(label.text_string)
    assert checked == set(signals)


# abstract errors

STICK = {"cell": "INV", "ports": ["Y", "A", "VDD", "VSS"], "devices": {}}

LABELS = [("A", 300, 1500), ("Y", 900, 1500), ("VDD", 600, 3780), ("VSS", 600, 0)]


def small_gds(path, rules, labels=LABELS, boundary=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("INV")
    metal = layout.layer(*rules.layer("metal1"))
    for box in ((0, -220, 1440, 220), (0, 3560, 1440, 4000), (200, 1100, 400, 1900), (800, 1100, 1000, 1900)):
        cell.shapes(metal).insert(db.Box(*box))
    if boundary:
        cell.shapes(layout.layer(*rules.layer("boundary"))).insert(db.Box(0, 0, 1440, 3780))
    text = layout.layer(*rules.layer("metal1_text"))
    for net, x, y in labels:
        cell.shapes(text).insert(db.Text(net, db.Trans(x, y)))
    layout.write(str(path))
    return path


def test_small_gds_gives_an_abstract(tmp_path, rules):
    lef = abstract(small_gds(tmp_path / "inv.gds", rules), STICK, rules)
    assert "SIZE 1.44 BY 3.78 ;" in lef and "PIN A" in lef


def second_metal(path, rules, vias, strap):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("INV")
    for x, y in vias:
        cell.shapes(layout.layer(*rules.layer("via1"))).insert(db.Box(x - 95, y - 95, x + 95, y + 95))
    cell.shapes(layout.layer(*rules.layer("metal2"))).insert(db.Box(*strap))
    layout.write(str(path))
    return path


def test_metal2_on_a_port_is_part_of_its_pin(tmp_path, rules):
    gds = second_metal(small_gds(tmp_path / "inv.gds", rules), rules, [(300, 1300)], (200, 1150, 1240, 1450))
    lef = abstract(gds, STICK, rules)
    pin = lef.split("PIN A")[1].split("END A")[0]
    assert "LAYER Metal2 ;" in pin and "RECT 0.2 1.15 1.24 1.45 ;" in pin
    assert "OBS" not in lef


def test_metal2_off_the_ports_is_an_obstruction(tmp_path, rules):
    gds = second_metal(small_gds(tmp_path / "inv.gds", rules), rules, [], (200, 2300, 1240, 2500))
    lef = abstract(gds, STICK, rules)
    assert "LAYER Metal2 ;" in lef.split("OBS")[1] and "Metal2" not in lef.split("OBS")[0]


def test_metal2_joining_two_ports_fails(tmp_path, rules):
    gds = second_metal(small_gds(tmp_path / "inv.gds", rules), rules, [(300, 1300), (900, 1300)],
                       (200, 1150, 1240, 1450))
    with pytest.raises(LefError, match=r"one Metal2 shape joins ports \['A', 'Y'\]"):
        abstract(gds, STICK, rules)


def test_abstract_needs_a_boundary(tmp_path, rules):
    with pytest.raises(LefError, match="INV has no placement boundary"):
        abstract(small_gds(tmp_path / "inv.gds", rules, boundary=False), STICK, rules)


def test_abstract_refuses_a_label_off_metal(tmp_path, rules):
    labels = [("A", 600, 1500)] + LABELS[1:]
    with pytest.raises(LefError, match="label A sits on no Metal1"):
        abstract(small_gds(tmp_path / "inv.gds", rules, labels), STICK, rules)


def test_abstract_refuses_a_stray_label(tmp_path, rules):
    labels = LABELS + [("A", 600, 1500)]
    with pytest.raises(LefError):
        abstract(small_gds(tmp_path / "inv.gds", rules, labels), STICK, rules)


def test_abstract_refuses_two_labels_on_one_shape(tmp_path, rules):
    labels = LABELS + [("Y", 300, 1700)]
    with pytest.raises(LefError, match=r"labels \['A', 'Y'\] sit on one Metal1 shape"):
        abstract(small_gds(tmp_path / "inv.gds", rules, labels), STICK, rules)


def test_abstract_refuses_a_port_without_label(tmp_path, rules):
    labels = [label for label in LABELS if label[0] != "A"]
    with pytest.raises(LefError, match="port A has no labelled Metal1"):
        abstract(small_gds(tmp_path / "inv.gds", rules, labels), STICK, rules)


# drawn gates, as length by width in nm

def drawn_gates(name, rules):
    _, layout, cell = read_drawn(BUILT / "cases", name)
    gates = db.Region(shapes(layout, cell, rules, "gatpoly")) & db.Region(shapes(layout, cell, rules, "activ"))
    found = {"p": [], "n": []}
    for gate in gates.each():
        box = gate.bbox()
        side = "n" if box.top <= nm(rules.nmos_top) else "p"
        found[side].append((box.width(), box.height()))
    return {side: sorted(sizes) for side, sizes in found.items()}


@pytest.mark.parametrize("name, p, n", [
    ("WEAK", [(130, 1120)], [(500, 300)]),
    ("SHAPER_WEAK_N", [(130, 1120)] * 2, [(500, 300)]),
    ("SHAPER_WEAK_P", [(500, 300)], [(130, 740)] * 2),
    ("SHAPER_NARROW_N", [(130, 1120)] * 2, [(1500, 150)]),
    ("SHAPER_NARROW_P", [(1000, 200)], [(130, 740)] * 2),
    ("NARROW_BUF", [(130, 150)] + [(130, 1120)] * 4, [(130, 150)] + [(130, 740)] * 4),
])
def test_gates_are_drawn_at_their_netlist_width_and_length(rules, name, p, n):
    assert drawn_gates(name, rules) == {"p": p, "n": n}


# an input pin with no room

def test_input_pin_on_a_full_strip_names_cell_and_net(geometry):
    stick = json.loads((BUILT / "cases" / "stick" / "NAND2_X1.json").read_text())
    plan = Plan(geometry, stick, geometry.first_column)
    terminals = track_terminals(plan)

    # another net's Metal1 over every Metal2 track leaves room for a gate contact but not for a pin
    for k in range(1, plan.sites):
        x = k * nm(geometry.rules.metal2_pitch)
        plan.add("metal1", "blockage", Box(x - 80, 400, x + 80, 1300))
        plan.add("metal1", "blockage", Box(x - 80, 2010, x + 80, 3380))
    with pytest.raises(DrawError, match=r"^NAND2_X1: no room for the pin of A$"):
        router.Negotiation(plan, terminals, ["A"])


# labels of inner nets

def labelled_buffer(tmp_path, geometry, labels):
    stick = build(read_cdl(ROOT / "tests" / "cases" / "buffer_labels.cdl")["BUFFER_LABELS"], geometry, labels=labels)
    write(plan_cell(stick, geometry), tmp_path / "buffer.gds")
    return stick, tmp_path / "buffer.gds"


def test_inner_net_label_sits_on_its_own_metal(tmp_path, geometry, rules):
    stick, gds = labelled_buffer(tmp_path, geometry, ("middle",))
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("BUFFER_LABELS")
    texts = {shape.text_string: shape.text_trans.disp for shape in shapes(layout, cell, rules, "metal1_text").each()}
    assert set(texts) == {"middle", "A", "X", "VDD", "VSS"}
    lef = abstract(gds, stick, rules)
    assert "PIN middle" not in lef and "PIN A" in lef and "PIN X" in lef


def test_label_of_a_net_without_metal_fails(tmp_path, geometry):
    with pytest.raises(DrawError, match="BUFFER_LABELS: the labelled net nokit_net has no Metal1"):
        labelled_buffer(tmp_path, geometry, ("nokit_net",))


def test_label_of_an_inner_net_not_in_the_stick_diagram_fails(tmp_path, geometry, rules):
    stick, gds = labelled_buffer(tmp_path, geometry, ("middle",))
    stick = dict(stick, labels=[])
    with pytest.raises(LefError, match="label middle is no port"):
        abstract(gds, stick, rules)
