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
         "CHAINS_CORE_X16", "CLKINV", "CRBUF_CHAINS_X16", "CRBUF_CONTROL_X8", "CRBUF_CORE_X4", "FA_X1",
         "SCHMITT_X1", "TGMUX2", "XOR2"]

# listed misses: the stick step counts the nets that pass each column against the tracks that cross it, but not
# the room that the gate contacts and vias of a dense stage take beside its columns, so the track router closes
# these cases only after the draw step has added room
WIDER_THAN_PREDICTED = {f"cases/{name}" for name in ("CHAINS_CORE_X16", "CLKINV", "CRBUF_CONTROL_X8", "CRBUF_CORE_X4",
                                                     "FA_X1", "SCHMITT_X1", "TGMUX2", "XOR2")}

# listed misses: at the width that the draw step reaches, the track router finds no routing that keeps the Metal2
# of other nets a space from the landings of every pin, neither in the rounds after the routing settles nor by
# routing the nets at a covered pin again among themselves, so fewer than two clear landings stay on the cell's
# tracks for Z and CK of CLKINV, X, PPG, PNG, NNG and NPG of CRBUF_CORE_X4, A of FA_X1 and S, A, B and Z of TGMUX2,
# where the Metal2 of other pins crosses them, and a block router must reach these pins off those tracks
LANDINGS_COVERED = {f"cases/{name}" for name in ("CLKINV", "CRBUF_CORE_X4", "FA_X1", "TGMUX2")}


class Drawn(tuple):
    folder = None


def read_drawn(folder, name):
    stick = json.loads((folder / "stick" / f"{name}.json").read_text())
    layout = db.Layout()
    layout.read(str(folder / "gds" / f"{name}.gds"))
    drawn = Drawn((stick, layout, layout.cell(name)))
    drawn.folder = folder
    return drawn


# the views and cases that make built, not a second drawing of them
@pytest.fixture(scope="module", params=LIBRARY + [f"cases/{name}" for name in CASES])
def drawn(request):
    folder, _, name = request.param.rpartition("/")
    return read_drawn(BUILT / folder, name)


@pytest.fixture
def landed(drawn, request):
    if request.node.callspec.params["drawn"] in LANDINGS_COVERED:
        request.applymarker(pytest.mark.xfail(strict=True, raises=AssertionError,
                                              reason="listed miss: Metal2 of another net at a pin's landings"))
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

class GarbledLef(Exception):
    pass


# statements that the Metal2 reader passes over, by the block they stand in
LEF_STATEMENTS = {"file": {"VERSION", "BUSBITCHARS", "DIVIDERCHAR"},
                  "MACRO": {"CLASS", "ORIGIN", "FOREIGN", "SIZE", "SYMMETRY", "SITE"},
                  "PIN": {"DIRECTION", "USE", "SHAPE"}}

# blocks that the Metal2 reader opens, by the block they stand in, their keyword and their number of words
LEF_BLOCKS = {("file", "MACRO", 2), ("MACRO", "PIN", 2), ("PIN", "PORT", 1), ("MACRO", "OBS", 1)}


def lef_metal2(path, cell):
    # The Metal2 rectangles of each pin go under its name and those of the obstructions under None. Any line
    # that is not read stops the reading, so that a garbled LEF cannot pass for one without obstructions.
    found, blocks, layer, macros = {}, [("file", None)], None, []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        where = f"{path}, line {number}: {line.strip()}"
        if not words:
            continue
        if not blocks:
            raise GarbledLef(f"{where} stands after END LIBRARY")
        kind, name = blocks[-1]
        if words[0] == "END":
            if words[1:] != {"file": ["LIBRARY"], "MACRO": [name], "PIN": [name]}.get(kind, []):
                raise GarbledLef(f"{where} does not close the {kind}")
            blocks.pop()
        elif (kind, words[0], len(words)) in LEF_BLOCKS:
            blocks.append((words[0], {"PORT": name, "OBS": None}.get(words[0], words[-1])))
            layer = None
            if words[0] == "MACRO":
                macros.append(words[1])
        elif kind in ("PORT", "OBS") and words[0] == "LAYER" and words[2:] == [";"]:
            layer = words[1]
        elif kind in ("PORT", "OBS") and words[0] == "RECT" and layer and len(words) == 6 and words[5] == ";":
            try:
                box = db.Box(*(round(float(value) * 1000) for value in words[1:5]))
            except ValueError:
                raise GarbledLef(f"{where} is not a rectangle") from None
            if layer == "Metal2":
                found.setdefault(name, []).append(box)
        elif words[0] not in LEF_STATEMENTS.get(kind, ()) or words[-1] != ";":
            raise GarbledLef(f"{where} is not read")
    if blocks:
        raise GarbledLef(f"{path} ends before END LIBRARY")
    if macros != [cell]:
        raise GarbledLef(f"{path} holds the macros {macros}, not {cell} alone")
    return found


def landing_is_clear(x, y, others, rules):
    # Some Metal2 rectangle of the track width on the column, holding the via's pad and of at least the least
    # area, keeps the Metal2 space from the Metal2 of every other net. The rectangle slides along the column on
    # the manufacturing grid.
    half = nm(rules.metal2_width) // 2
    pad = nm(rules.via1_size / 2 + rules.metal2_via1_endcap)
    space = nm(rules.metal2_space)
    step = nm(rules.grid)
    least = -(-round(rules.metal2_area * 1e6) // (2 * half * step)) * step
    near = [box for box in others if max(box.left - x - half, x - half - box.right) < space]
    for bottom in range(y + pad - least, y - pad + step, step):
        rectangle = db.Box(x - half, bottom, x + half, bottom + least)
        if all(max(box.left - rectangle.right, rectangle.left - box.right, 0) ** 2
               + max(box.bottom - rectangle.top, rectangle.bottom - box.top, 0) ** 2 >= space ** 2
               for box in near):
            return True
    return False


def pin_landings(drawn, rules):
    # for each signal pin, the most Via1 landings that one Metal2 column takes on the pin's tracks, each with its
    # Metal1 landing box inside the pin and clear of the Metal2 of other nets in the LEF
    stick, layout, cell = drawn
    sites = boundary_width(layout, cell, rules) // nm(rules.site_width)
    half = nm(rules.via1_size / 2 + rules.metal1_via1_enclosure)
    end = nm(rules.via1_size / 2 + rules.metal1_via1_endcap)
    metal2 = lef_metal2(drawn.folder / "lef" / f"{cell.name}.lef", cell.name)
    tracks = [j * nm(rules.metal1_pitch) for j in range(1, int(rules.row_height / rules.metal1_pitch) + 1)]
    pins = db.Region(shapes(layout, cell, rules, "metal1_pin"))
    signals = [port for port in stick["ports"] if port not in stick["supplies"].values()]

    found = {}
    for label in shapes(layout, cell, rules, "metal1_text").each():
        if label.text_string not in signals:
            continue
        pin = pins.interacting(db.Region(db.Box(label.text_pos, label.text_pos).enlarged(1)))
        others = [box for owner, boxes in metal2.items() if owner != label.text_string for box in boxes]
        counts = [0]
        for k in range(1, sites):
            x = k * nm(rules.metal2_pitch)
            counts.append(sum((db.Region(db.Box(x - half, y - end, x + half, y + end)) - pin).is_empty()
                              and landing_is_clear(x, y, others, rules) for y in tracks))
        found[label.text_string] = max(counts)
    return signals, found


def test_signal_pins_take_a_via_on_two_tracks(landed, rules):
    signals, found = pin_landings(landed, rules)
    assert sorted(found) == sorted(signals)
    assert {pin: count for pin, count in found.items() if count < 2} == {}


# the landing condition on hand-made geometry

LANDING = (960, 1680)


@pytest.mark.parametrize("nearer, clear", [(0, True), (5, False)])
def test_landing_keeps_the_metal2_space(rules, nearer, clear):
    x, y = LANDING
    edge = x + nm(rules.metal2_width) // 2 + nm(rules.metal2_space) - nearer
    beside = [db.Box(edge, 0, edge + 200, 3780)]
    assert landing_is_clear(x, y, beside, rules) is clear


@pytest.mark.parametrize("shorter, clear", [(0, True), (5, False)])
def test_landing_keeps_the_least_metal2_area(rules, shorter, clear):
    # other nets' Metal2 above and below the landing leaves it a free column of just the least area, or 5 nm less
    x, y = LANDING
    half, space = nm(rules.metal2_width) // 2, nm(rules.metal2_space)
    least = round(rules.metal2_area * 1e6) // (2 * half)
    low = y - least // 2 - space
    high = low + space + least - shorter + space
    column = [db.Box(x - half, low - 400, x + half, low), db.Box(x - half, high, x + half, high + 400)]
    assert 2 * half * least == round(rules.metal2_area * 1e6)
    assert landing_is_clear(x, y, column, rules) is clear


def test_landing_under_metal2_of_another_net_is_not_clear(rules):
    x, y = LANDING
    assert not landing_is_clear(x, y, [db.Box(x - 1000, y - 100, x + 1000, y + 100)], rules)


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


# the Metal2 of a LEF

@pytest.fixture
def small_lef(tmp_path, rules):
    gds = second_metal(small_gds(tmp_path / "inv.gds", rules), rules, [(300, 1300)], (200, 1150, 1240, 1450))
    gds = second_metal(gds, rules, [], (200, 2300, 1240, 2500))
    path = tmp_path / "inv.lef"
    path.write_text(abstract(gds, STICK, rules))
    return path


def test_lef_metal2_of_pins_and_obstructions(small_lef):
    assert lef_metal2(small_lef, "INV") == {"A": [db.Box(200, 1150, 1240, 1450)], None: [db.Box(200, 2300, 1240, 2500)]}


@pytest.mark.parametrize("damage", ["empty", "truncated", "short rectangle", "no number", "unknown line",
                                    "other macro", "unclosed pin"])
def test_garbled_lef_fails(small_lef, damage):
    text = small_lef.read_text()
    obstruction = "      RECT 0.2 2.3 1.24 2.5 ;"
    damaged = {
        "empty": "",
        "truncated": text[:len(text) // 2],
        "short rectangle": text.replace(obstruction, "      RECT 0.2 2.3 1.24 ;"),
        "no number": text.replace(obstruction, "      RECT 0.2 2.3 1.24 2,5 ;"),
        "unknown line": text.replace("  OBS", "  OBSTRUCTION"),
        "other macro": text.replace("INV", "NAND"),
        "unclosed pin": text.replace("  END A\n", ""),
    }[damage]
    assert damaged != text
    small_lef.write_text(damaged)
    with pytest.raises(GarbledLef):
        lef_metal2(small_lef, "INV")


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_pin_landings_of_a_drawn_cell_need_its_lef(tmp_path, rules, damage):
    drawn = read_drawn(BUILT / "cases", "NAND2_X1")
    lef = (BUILT / "cases" / "lef" / "NAND2_X1.lef").read_text()
    (tmp_path / "lef").mkdir()
    if damage == "garbled":
        (tmp_path / "lef" / "NAND2_X1.lef").write_text(lef.replace("END LIBRARY", ""))
    drawn.folder = tmp_path
    with pytest.raises(FileNotFoundError if damage == "missing" else GarbledLef):
        pin_landings(drawn, rules)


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
