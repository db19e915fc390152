import json
import re
import tomllib
from pathlib import Path

import pytest

from wisket.geometry import Geometry
from wisket.rules import KIT, TABLE, RuleTableError, compare_with_deck, load

CASES = Path(__file__).resolve().parent / "cases"
RAW = tomllib.loads(TABLE.read_text(encoding="utf-8"))
STEP = RAW["grid"]["value"]
MINIMA = ["grid"] + [name for name, entry in RAW["rule"].items() if not entry.get("exact")]
EXACT = [name for name, entry in RAW["rule"].items() if entry.get("exact")]


def raw_value(name):
    return RAW["grid"]["value"] if name == "grid" else RAW["rule"][name]["value"]


def written(tmp_path, text):
    path = tmp_path / TABLE.name
    path.write_text(text, encoding="utf-8")
    return path


def edited(tmp_path, old, new):
    text = TABLE.read_text(encoding="utf-8")
    assert text.count(old) == 1, f"{old!r} does not stand once in the table"
    return written(tmp_path, text.replace(old, new))


def with_value(tmp_path, name, value):
    pattern = re.compile(rf"^{name} = \{{ value = [^,]+,", re.MULTILINE)
    text = TABLE.read_text(encoding="utf-8")
    assert len(pattern.findall(text)) == 1, f"{name} does not stand once in the table"
    return written(tmp_path, pattern.sub(f"{name} = {{ value = {value},", text))


def stepped(name, steps):
    return round(raw_value(name) + steps * STEP, 6)


def kit_with_deck(tmp_path, text):
    deck = tmp_path / KIT / RAW["deck"]
    deck.parent.mkdir(parents=True)
    deck.write_text(text, encoding="utf-8")
    return tmp_path


@pytest.fixture(scope="module")
def rules():
    return load()


# table against the deck

def test_table_keeps_the_deck(rules):
    assert compare_with_deck(rules) == []


def test_every_design_rule_names_its_deck_rule(rules):
    named = {name for name in rules.names() if "rule" in rules.entry(name)}
    assert named == {"grid", *RAW["rule"]}


def test_exact_sizes_are_cont_and_via1(rules):
    exact = {name: rules.entry(name)["rule"] for name in rules.names() if rules.entry(name).get("exact")}
    assert exact == {"cont_size": "Cnt.a", "via1_size": "V1.a"}


# compare_with_deck on edited copies

@pytest.mark.parametrize("name", [name for name in MINIMA if raw_value(name) >= STEP])
def test_minimum_one_step_low_is_reported(tmp_path, name):
    problems = compare_with_deck(load(with_value(tmp_path, name, stepped(name, -1))))
    assert len(problems) == 1 and problems[0].startswith(f"{name} = "), problems


@pytest.mark.parametrize("name", MINIMA)
def test_minimum_one_step_high_passes(tmp_path, name):
    assert compare_with_deck(load(with_value(tmp_path, name, stepped(name, 1)))) == []


@pytest.mark.parametrize("steps", [-1, 1])
@pytest.mark.parametrize("name", EXACT)
def test_exact_size_one_step_off_is_reported(tmp_path, name, steps):
    problems = compare_with_deck(load(with_value(tmp_path, name, stepped(name, steps))))
    assert len(problems) == 1 and problems[0].startswith(f"{name} = "), problems


# loader errors

SITE_WIDTH = "site_width = { value = 0.48, reason = \"width of the kit's site CoreSite\" }"

BROKEN = {
    "missing rule entry": ("activ_area = {", "activ_areas = {", "activ_area"),
    "missing template entry": ("nwell_overhang = {", "nwell_overhangs = {", "nwell_overhang"),
    "string value": ('0.21, rule = "Act.b"', '"0.21", rule = "Act.b"', "activ_space"),
    "boolean value": ('0.13, rule = "Gat.a"', 'true, rule = "Gat.a"', "gate_length"),
    "nan value": ('0.18, rule = "Gat.b"', 'nan, rule = "Gat.b"', "poly_space"),
    "inf value": ('0.18, rule = "Gat.c"', 'inf, rule = "Gat.c"', "poly_endcap"),
    "negative rule": ('0.0, rule = "M1.c"', '-0.005, rule = "M1.c"', "metal1_cont_enclosure"),
    "rule not in deck": ('rule = "Cnt.b"', 'rule = "Xyz.q"', "cont_space Xyz.q"),
    "exact not boolean": ('"Cnt.a", exact = true', '"Cnt.a", exact = "yes"', "cont_size exact"),
    "template without rule or reason": (SITE_WIDTH, "site_width = { value = 0.48 }", "site_width"),
    "template rule not in deck": (
        SITE_WIDTH, 'site_width = { value = 0.48, rule = "Xyz.q" }', "site_width Xyz.q"
    ),
    "missing layer": ("cont = [6, 0]\n", "", "[layer] cont"),
    "short layer pair": ("nwell = [31, 0]", "nwell = [31]", "[layer] nwell"),
    "layer pair as text": ("nwell = [31, 0]", 'nwell = "31/0"', "[layer] nwell"),
    "wrong kit": ('kit = "ihp-sg13g2"', 'kit = "nokit"', "nokit"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_table_is_refused(tmp_path, case):
    old, new, words = BROKEN[case]
    with pytest.raises(RuleTableError) as error:
        load(edited(tmp_path, old, new))
    assert all(word in str(error.value) for word in words.split()), str(error.value)


@pytest.mark.parametrize("case", ["unclosed_table.toml", "not_utf8.toml"])
def test_unreadable_table_is_refused(case):
    with pytest.raises(RuleTableError, match=re.escape(case)):
        load(CASES / case)


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(RuleTableError, match="absent.toml"):
        load(tmp_path / "absent.toml")


def test_unset_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleTableError, match="PDK_ROOT"):
        load()


def test_pdk_root_without_kit_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuleTableError, match=re.escape(str(tmp_path))):
        load()


@pytest.mark.parametrize("case", ["truncated_deck.json", "deck_without_rules.json", "deck_as_list.json"])
def test_garbled_deck_is_refused(tmp_path, case):
    root = kit_with_deck(tmp_path, (CASES / case).read_text(encoding="utf-8"))
    with pytest.raises(RuleTableError, match=Path(RAW["deck"]).name):
        load(pdk_root=root)


def test_deck_value_as_text_is_refused(tmp_path, rules):
    deck = dict(rules.deck, Act_b="0.21")
    root = kit_with_deck(tmp_path, json.dumps({"drc_rules": deck}))
    with pytest.raises(RuleTableError, match="activ_space"):
        load(pdk_root=root)


# template against the rules

def gap(high, low):
    return round(high - low, 6)


def ptap_contact_top(rules):
    return (rules.ptap_bottom + rules.ptap_top + rules.cont_size) / 2


def ntap_contact_bottom(rules):
    return (rules.ntap_bottom + rules.ntap_top - rules.cont_size) / 2


def test_pmos_strip_inside_nwell(rules):
    assert gap(rules.pmos_bottom, rules.nwell_bottom) >= rules.nwell_enclosure, "NWell bottom edge"
    assert gap(rules.nwell_top, rules.pmos_top) >= rules.nwell_enclosure, "NWell top edge"
    edge = round(rules.nwell_overhang + Geometry(rules).edge_margin, 6)
    assert edge >= rules.nwell_enclosure, "NWell at the cell edge"


def test_nmos_strip_away_from_nwell(rules):
    assert gap(rules.nwell_bottom, rules.nmos_top) >= rules.nwell_activ_space, "NWell above NMOS"


def test_psd_over_pmos_strip(rules):
    assert gap(rules.pmos_bottom, rules.psd_bottom) >= rules.psd_enclosure, "pSD bottom edge"
    assert gap(rules.psd_top, rules.pmos_top) >= rules.psd_enclosure, "pSD top edge"
    edge = round(rules.psd_overhang + Geometry(rules).edge_margin, 6)
    assert edge >= rules.psd_enclosure, "pSD at the cell edge"


def test_nmos_strip_away_from_psd(rules):
    assert gap(rules.psd_bottom, rules.nmos_top) >= rules.psd_activ_space, "pSD of the PMOS strip"
    assert gap(rules.nmos_bottom, rules.psd_tap_top) >= rules.psd_activ_space, "pSD of the substrate tap"


def test_device_strips_away_from_taps(rules):
    assert gap(rules.nmos_bottom, rules.ptap_top) >= rules.activ_space, "substrate tap below NMOS"
    assert gap(rules.ntap_bottom, rules.pmos_top) >= rules.activ_space, "N-well tap above PMOS"


def test_nwell_tap_inside_nwell(rules):
    assert gap(rules.ntap_bottom, rules.nwell_bottom) >= rules.nwell_tap_enclosure, "NWell bottom edge"
    assert gap(rules.nwell_top, rules.ntap_top) >= rules.nwell_tap_enclosure, "NWell top edge"
    assert rules.nwell_overhang >= rules.nwell_tap_enclosure, "NWell at the cell edge"


def test_nwell_tap_outside_psd(rules):
    assert gap(rules.ntap_bottom, rules.psd_top) >= rules.psd_ntap_space, "pSD below the N-well tap"


def test_substrate_tap_inside_psd(rules):
    assert gap(rules.ptap_bottom, rules.psd_tap_bottom) >= rules.psd_tap_enclosure, "pSD bottom edge"
    assert gap(rules.psd_tap_top, rules.ptap_top) >= rules.psd_tap_enclosure, "pSD top edge"
    assert rules.psd_overhang >= rules.psd_tap_enclosure, "pSD at the cell edge"


def test_substrate_tap_away_from_nwell(rules):
    assert gap(rules.nwell_bottom, rules.ptap_top) >= rules.nwell_tap_space, "NWell above the tap"


def test_tap_contacts_inside_tap_diffusion(rules):
    assert gap(rules.ptap_top, ptap_contact_top(rules)) >= rules.activ_cont_enclosure, "substrate tap"
    assert gap(ntap_contact_bottom(rules), rules.ntap_bottom) >= rules.activ_cont_enclosure, "N-well tap"
    assert gap(rules.tap_cont_offset, rules.cont_size / 2) >= rules.activ_cont_enclosure, "cell edge"
    assert gap(rules.tap_cont_pitch, rules.cont_size) >= rules.cont_space, "tap contact spacing"


def test_tap_contacts_and_psd(rules):
    assert gap(rules.psd_tap_top, ptap_contact_top(rules)) >= rules.psd_cont_overlap, "substrate tap"
    # Read Cnt.g1 from the deck, since the table has no entry for it.
    assert gap(ntap_contact_bottom(rules), rules.psd_top) >= rules.deck["Cnt_g1"], "N-well tap"


def test_rails_cover_taps(rules):
    assert rules.vss_rail_bottom <= rules.ptap_bottom, "VSS rail bottom"
    assert rules.ptap_top <= rules.vss_rail_top, "VSS rail top"
    assert rules.vdd_rail_bottom <= rules.ntap_bottom, "VDD rail bottom"
    assert rules.ntap_top <= rules.vdd_rail_top, "VDD rail top"
    assert gap(rules.vss_rail_top, ptap_contact_top(rules)) >= rules.metal1_cont_endcap, "VSS"
    assert gap(ntap_contact_bottom(rules), rules.vdd_rail_bottom) >= rules.metal1_cont_endcap, "VDD"


def test_edge_keepout_spaces_abutted_cells(rules):
    assert 2 * rules.edge_keepout >= rules.activ_space, "diffusion"
    assert 2 * rules.edge_keepout >= rules.poly_space, "poly"
    assert 2 * rules.edge_keepout >= rules.metal1_space, "Metal1"


@pytest.mark.parametrize("bottom, top", [
    ("vss_rail_bottom", "vss_rail_top"),
    ("ptap_bottom", "ptap_top"),
    ("psd_tap_bottom", "psd_tap_top"),
])
def test_shared_shape_is_centred_on_row_bottom(rules, bottom, top):
    middle = (getattr(rules, bottom) + getattr(rules, top)) / 2
    assert round(middle, 6) == 0, f"{bottom} and {top} are not centred on the row bottom"


@pytest.mark.parametrize("bottom, top", [
    ("vdd_rail_bottom", "vdd_rail_top"),
    ("ntap_bottom", "ntap_top"),
])
def test_shared_shape_is_centred_on_row_top(rules, bottom, top):
    middle = (getattr(rules, bottom) + getattr(rules, top)) / 2
    assert round(middle, 6) == rules.row_height, f"{bottom} and {top} are not centred on the row top"


def test_site_and_row_fit_the_tracks(rules):
    assert round(rules.row_height / rules.metal1_pitch, 6) % 1 == 0, "row height off the Metal1 tracks"
    assert rules.site_width == rules.metal2_pitch, "site width differs from the Metal2 pitch"
    assert rules.tap_cont_pitch == rules.site_width, "tap contacts are not one a site"
    assert rules.tap_cont_offset == rules.site_width / 2, "tap contacts are not at half a site"


@pytest.mark.parametrize("name", [
    name for section in ("rule", "template") for name in RAW[section] if not name.endswith("_area")
])
def test_length_is_on_grid(rules, name):
    assert round(getattr(rules, name) / rules.grid, 6) % 1 == 0, f"{name} is off the {rules.grid} grid"
