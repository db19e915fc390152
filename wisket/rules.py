import json
import math
import os
import tomllib
from pathlib import Path

TABLE = Path(__file__).resolve().parent.parent / "rules" / "sg13g2.toml"

KIT = "ihp-sg13g2"

SECTIONS = ("rule", "template", "bound")

REQUIRED = {
    "rule": (
        "activ_width activ_space activ_area gate_length poly_space poly_endcap "
        "poly_activ_space poly_area cont_size cont_space activ_cont_enclosure "
        "poly_cont_enclosure poly_cont_activ_space activ_cont_poly_space "
        "psd_cont_overlap psd_enclosure psd_tap_enclosure psd_activ_space psd_ntap_space "
        "nwell_enclosure nwell_activ_space nwell_tap_enclosure nwell_tap_space "
        "metal1_width metal1_space metal1_cont_enclosure metal1_cont_endcap metal1_area "
        "via1_size via1_space metal1_via1_enclosure metal1_via1_endcap "
        "metal2_width metal2_space metal2_via_enclosure metal2_area"
    ).split(),
    "template": (
        "site_width row_height vss_rail_bottom vss_rail_top vdd_rail_bottom vdd_rail_top "
        "ptap_bottom ptap_top ntap_bottom ntap_top tap_cont_pitch tap_cont_offset "
        "nwell_bottom nwell_top nwell_overhang psd_tap_bottom psd_tap_top psd_bottom psd_top "
        "psd_overhang nmos_bottom nmos_top pmos_bottom pmos_top edge_keepout "
        "metal1_pitch metal2_pitch finger_step narrow_finger_step narrow_finger gate_contact_step first_column_step"
    ).split(),
    "bound": (
        "most_fingers most_sites most_stage_kinds most_order_candidates most_ordered_stages width_tolerance "
        "metal2_rows most_tracks placement_seed placement_moves"
    ).split(),
}

LAYERS = (
    "activ gatpoly cont psd nwell metal1 metal1_pin metal1_text via1 metal2 "
    "metal2_pin metal2_text boundary"
).split()


class RuleTableError(Exception):
    pass


def deck_path(deck, pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise RuleTableError("PDK_ROOT is not set, so the kit's DRC deck cannot be read")
    return Path(root) / KIT / deck


def read_deck(path):
    try:
        with open(path, encoding="utf-8") as handle:
            rules = json.load(handle)["drc_rules"]
    except FileNotFoundError:
        raise RuleTableError(f"the kit's DRC deck values are missing: {path}") from None
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RuleTableError(f"the kit's DRC deck values cannot be read: {path}: {error}") from None
    if not isinstance(rules, dict):
        raise RuleTableError(f"the kit's DRC deck values cannot be read: {path}: drc_rules is not a table")
    return rules


def deck_key(rule):
    return rule.replace(".", "_")


class Rules:
    def __init__(self, entries, layers, deck):
        self._entries = entries
        self._layers = layers
        self.deck = deck

    def __getattr__(self, name):
        if name.startswith("_"):
            raise AttributeError(name)
        try:
            return self._entries[name]["value"]
        except KeyError:
            raise RuleTableError(f"the rule table has no entry '{name}'") from None

    def entry(self, name):
        return self._entries[name]

    def names(self):
        return list(self._entries)

    def layer(self, name):
        try:
            return self._layers[name]
        except KeyError:
            raise RuleTableError(f"the rule table has no layer '{name}'") from None


def _check_entry(section, name, entry, deck_rules):
    where = f"[{section}] {name}"
    if not isinstance(entry, dict) or "value" not in entry:
        raise RuleTableError(f"{where}: an entry needs a value and a rule or a reason")
    value = entry["value"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RuleTableError(f"{where}: value {value!r} is not a number")
    rule = entry.get("rule")
    if section == "rule" or rule is not None:
        if not isinstance(rule, str) or not rule:
            raise RuleTableError(f"{where}: a design rule entry must name its deck rule")
        if deck_key(rule) not in deck_rules:
            raise RuleTableError(f"{where}: rule '{rule}' is not in the kit's DRC deck")
        deck_value = deck_rules[deck_key(rule)]
        if isinstance(deck_value, bool) or not isinstance(deck_value, (int, float)):
            raise RuleTableError(f"{where}: the kit's DRC deck gives rule '{rule}' as {deck_value!r}")
        if value < 0:
            raise RuleTableError(f"{where}: value {value} is negative")
    else:
        reason = entry.get("reason")
        if not isinstance(reason, str) or not reason.strip():
            raise RuleTableError(f"{where}: an entry without a deck rule must give its reason")
    if not isinstance(entry.get("exact", False), bool):
        raise RuleTableError(f"{where}: exact must be true or false")
    unknown = set(entry) - {"value", "rule", "reason", "exact"}
    if unknown:
        raise RuleTableError(f"{where}: unknown keys {sorted(unknown)}")


def load(path=TABLE, pdk_root=None):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise RuleTableError(f"the rule table is missing: {path}") from None
    except (OSError, ValueError) as error:
        raise RuleTableError(f"the rule table cannot be read: {path}: {error}") from None

    if table.get("kit") != KIT:
        raise RuleTableError(f"the rule table is for kit {table.get('kit')!r}, not {KIT}")
    deck = table.get("deck")
    if not isinstance(deck, str):
        raise RuleTableError("the rule table does not name the kit's DRC deck")
    deck_rules = read_deck(deck_path(deck, pdk_root))

    entries = {}
    grid = table.get("grid")
    _check_entry("rule", "grid", grid, deck_rules)
    entries["grid"] = grid
    for section in SECTIONS:
        part = table.get(section)
        if not isinstance(part, dict):
            raise RuleTableError(f"the rule table has no [{section}] section")
        for name in REQUIRED[section]:
            if name not in part:
                raise RuleTableError(f"the rule table has no entry '{name}' in [{section}]")
        for name, entry in part.items():
            _check_entry(section, name, entry, deck_rules)
            if name in entries:
                raise RuleTableError(f"entry '{name}' stands in two sections")
            entries[name] = entry

    layers = {}
    part = table.get("layer")
    if not isinstance(part, dict):
        raise RuleTableError("the rule table has no [layer] section")
    for name in LAYERS:
        pair = part.get(name)
        if (
            not isinstance(pair, list)
            or len(pair) != 2
            or not all(isinstance(x, int) and not isinstance(x, bool) and x >= 0 for x in pair)
        ):
            raise RuleTableError(f"[layer] {name}: expected [layer, datatype], got {pair!r}")
        layers[name] = tuple(pair)

    return Rules(entries, layers, deck_rules)


def compare_with_deck(rules):
    problems = []
    for name in rules.names():
        entry = rules.entry(name)
        rule = entry.get("rule")
        if rule is None:
            continue
        deck_value = rules.deck[deck_key(rule)]
        value = entry["value"]
        if entry.get("exact"):
            if not math.isclose(value, deck_value, abs_tol=1e-9):
                problems.append(f"{name} = {value} must equal {rule} = {deck_value}")
        elif value < deck_value - 1e-9:
            problems.append(f"{name} = {value} is below {rule} = {deck_value}")
    return problems
