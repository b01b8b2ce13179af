"""Rule table loader"""

import argparse
import dataclasses
import math
import pathlib
import re
import sys

import yaml

from lullgate import cli

DEFAULT_PATH = "rules/sg13g2_ncl.yaml"
ROOT = pathlib.Path(__file__).resolve().parent.parent

SECTIONS = ("measured", "kit", "own", "cells")

REQUIRED_RULES = (
    "grid", "Act_a", "Act_b", "Gat_a", "Gat_b", "Gat_c", "Gat_d",
    "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f", "Cnt_g1", "Cnt_g2",
    "M1_a", "M1_b", "M1_c", "M1_c1", "M1_d", "NW_c", "NW_d", "NW_e", "NW_f",
    "pSD_c", "pSD_c1", "pSD_d", "pSD_i", "pSD_j", "V1_a", "V1_c", "V1_c1",
    "Act_d", "Gat_e", "pSD_a", "pSD_b", "pSD_k",
    "Act_c", "Mn_a", "Mn_b", "Mn_c", "Mn_d", "V1_b",
)

# Kind of each rule, as the kit's rule deck describes it. A width, space or size of zero draws
# nothing, while an enclosure, extension or area may be zero (M1_c is 0.0 in the kit).
RULE_KINDS = {
    "grid": "size", "Act_a": "width", "Act_b": "space", "Act_c": "extension", "Act_d": "area",
    "Gat_a": "width", "Gat_b": "space", "Gat_c": "extension", "Gat_d": "space", "Gat_e": "area",
    "Cnt_a": "size", "Cnt_b": "space", "Cnt_c": "enclosure", "Cnt_d": "enclosure", "Cnt_e": "space",
    "Cnt_f": "space", "Cnt_g1": "space", "Cnt_g2": "enclosure",
    "M1_a": "width", "M1_b": "space", "M1_c": "enclosure", "M1_c1": "enclosure", "M1_d": "area",
    "NW_c": "enclosure", "NW_d": "space", "NW_e": "enclosure", "NW_f": "space",
    "pSD_a": "width", "pSD_b": "space", "pSD_c": "enclosure", "pSD_c1": "enclosure", "pSD_d": "space",
    "pSD_i": "enclosure", "pSD_j": "space", "pSD_k": "area",
    "V1_a": "size", "V1_b": "space", "V1_c": "enclosure", "V1_c1": "enclosure",
    "Mn_a": "width", "Mn_b": "space", "Mn_c": "enclosure", "Mn_d": "area",
}
NONZERO_KINDS = ("width", "space", "size")

RULE_RANGE = (0.0, 1000.0)
COUNT_LIMIT = 100000


class TableError(cli.CannotRun):
    """A rule table or kit input that cannot be used. The message names the key path."""


# Describe the schema

@dataclasses.dataclass(frozen=True)
class Number:
    """An int or float (never a bool) within [low, high]. A str limit names a sibling key."""
    low: object = None
    high: object = None
    integer: bool = False


@dataclasses.dataclass(frozen=True)
class Numbers:
    """A list of numbers, each within [low, high], strictly ascending."""
    low: float
    high: float
    length: int = None
    shortest: int = 2
    longest: int = 100


@dataclasses.dataclass(frozen=True)
class Text:
    choices: tuple = ()


@dataclasses.dataclass(frozen=True)
class Counted:
    """A measured quantity: its value, the cells that agree and the spread."""
    value: object


@dataclasses.dataclass(frozen=True)
class Tracked:
    """A measured pin-track quantity: its value and how many pins agree of how many."""
    value: object


MEASURED = {
    "generator": Text(),
    "source": Text(),
    "cells": Number(1, COUNT_LIMIT, integer=True),
    "row_height_um": Counted(Number(1.0, 10.0)),
    "site_width_um": Counted(Number(0.05, 2.0)),
    "rail_layer": Counted(Text(("Metal1", "Metal2"))),
    "rail_width_um": Counted(Number(0.05, 2.0)),
    "vss_rail_centre_um": Counted(Number(-2.0, 2.0)),
    "vdd_rail_centre_um": Counted(Number(1.0, 12.0)),
    "tap_height_um": Counted(Number(0.05, 2.0)),
    "nwell_bottom_um": Counted(Number(0.0, 10.0)),
    "nwell_side_overhang_um": Counted(Number(0.0, 2.0)),
    "nwell_top_um": Counted(Number(1.0, 12.0)),
    "psd_edges_um": Counted(Numbers(-2.0, 12.0, length=4)),
    "psd_side_overhang_um": Counted(Number(0.0, 2.0)),
    "pin_track_pitch_um": Tracked(Number(0.05, 2.0)),
    "pin_track_offset_um": Tracked(Number(0.0, 2.0)),
}

KIT = {
    "generator": Text(),
    "source": Text(),
    "rules": "rules",
}

OWN = {
    "state_node_spacing_min_um": Number(0.05, 5.0),
    "keeper_p_ratio_max": Number(0.0, 0.5),
    "keeper_n_ratio_max": Number(0.0, 0.5),
    "keeper_ratio_min": Number(0.0, 0.5),
    "qcrit_target_fc": Number(0.1, 100.0),
    "upset_pulse_rise_ps": Number(0.1, 1000.0),
    "upset_pulse_fall_ps": Number(0.1, 10000.0),
    "upset_charge_range_fc": Numbers(0.001, 1000.0, length=2),
    "upset_bisection_steps": Number(1, 100, integer=True),
    "upset_bisection_tolerance_pct": Number(0.01, 50.0),
    "upset_sweep_fc": Numbers(0.001, 1000.0),
    "upset_max_step_ps": Number(0.1, 1000.0),
    "constraint_bisection_steps": Number(1, 100, integer=True),
    "constraint_bisection_tolerance_pct": Number(0.01, 50.0),
    "side_margin_um": Number(0.05, 1.0),
}

SCHEMA = {"measured": MEASURED, "kit": KIT, "own": OWN, "cells": "cells"}

CELL_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
DEVICE_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")

# Each cell gives its critical node pairs and its keepers, either list possibly empty
CELL_KEYS = ("critical_pairs", "keepers")
KEEPER_KEYS = ("node", "from", "devices", "fights")


def format_number(value):
    """Write a number the way the table and the spreads write it."""
    if isinstance(value, int):
        return str(value)
    return repr(float(value))


def spread_key(value):
    """Key under which a value is counted in a spread."""
    if isinstance(value, (list, tuple)):
        return " ".join(format_number(v) for v in value)
    return value


# Check single values

def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _limit(limit, siblings):
    if isinstance(limit, str):
        return siblings.get(limit), f" ({limit})"
    return limit, ""


def _check_number(path, value, field, siblings):
    if field.integer:
        if not isinstance(value, int) or isinstance(value, bool):
            raise TableError(f"{path}: {value!r} is not an integer")
    elif not _is_number(value) or not math.isfinite(value):
        raise TableError(f"{path}: {value!r} is not a number")
    low, low_note = _limit(field.low, siblings)
    high, high_note = _limit(field.high, siblings)
    if _is_number(low) and value < low:
        raise TableError(f"{path}: {format_number(value)} is below the allowed {format_number(low)}{low_note}")
    if _is_number(high) and value > high:
        raise TableError(f"{path}: {format_number(value)} is above the allowed {format_number(high)}{high_note}")


def _check_numbers(path, value, field):
    if not isinstance(value, list):
        raise TableError(f"{path}: {value!r} is not a list")
    if field.length is not None and len(value) != field.length:
        raise TableError(f"{path}: has {len(value)} entries, not {field.length}")
    if not field.shortest <= len(value) <= field.longest:
        raise TableError(f"{path}: has {len(value)} entries, allowed {field.shortest} to {field.longest}")
    for i, item in enumerate(value):
        _check_number(f"{path}[{i}]", item, Number(field.low, field.high), {})
    for i in range(1, len(value)):
        if value[i] <= value[i - 1]:
            raise TableError(f"{path}: entries are not in ascending order at [{i}]")


def _check_text(path, value, field):
    if not isinstance(value, str) or not value.strip():
        raise TableError(f"{path}: {value!r} is not a non-empty string")
    if field.choices and value not in field.choices:
        raise TableError(f"{path}: {value!r} is not one of {', '.join(field.choices)}")


def _check_value(path, value, field, siblings):
    if isinstance(field, Number):
        _check_number(path, value, field, siblings)
    elif isinstance(field, Numbers):
        _check_numbers(path, value, field)
    elif isinstance(field, Text):
        _check_text(path, value, field)
    else:
        raise TypeError(f"schema of {path} is broken")


def _check_keys(path, mapping, allowed):
    if not isinstance(mapping, dict):
        raise TableError(f"{path}: is not a mapping")
    for key in mapping:
        if key not in allowed:
            raise TableError(f"{path}.{key}: unknown key")
    for key in allowed:
        if key not in mapping:
            raise TableError(f"{path}.{key}: missing key")


# Check whole sections

def _check_spread(path, spread):
    if not isinstance(spread, dict) or not spread:
        raise TableError(f"{path}: is not a non-empty mapping of value to cell count")
    for key, count in spread.items():
        if isinstance(key, bool) or not isinstance(key, (int, float, str)):
            raise TableError(f"{path}: key {key!r} is not a number or a string")
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise TableError(f"{path}.{key}: {count!r} is not a positive count")


def _check_measured(section):
    _check_keys("measured", section, MEASURED)
    for key, field in MEASURED.items():
        path = f"measured.{key}"
        entry = section[key]
        if isinstance(field, Counted):
            _check_keys(path, entry, ("value", "agree", "spread"))
            _check_value(f"{path}.value", entry["value"], field.value, {})
            _check_number(f"{path}.agree", entry["agree"], Number(1, "cells", integer=True), section)
            _check_spread(f"{path}.spread", entry["spread"])
        elif isinstance(field, Tracked):
            _check_keys(path, entry, ("value", "agree", "of"))
            _check_value(f"{path}.value", entry["value"], field.value, {})
            _check_number(f"{path}.of", entry["of"], Number(1, COUNT_LIMIT, integer=True), {})
            _check_number(f"{path}.agree", entry["agree"], Number(1, "of", integer=True), entry)
        else:
            _check_value(path, entry, field, section)


def _cross_measured(section):
    cells = section["cells"]
    for key, field in MEASURED.items():
        if not isinstance(field, Counted):
            continue
        path = f"measured.{key}.spread"
        entry = section[key]
        spread = entry["spread"]
        if sum(spread.values()) != cells:
            raise TableError(f"{path}: counts add up to {sum(spread.values())}, not the {cells} cells read")
        counted = spread.get(spread_key(entry["value"]))
        if counted != entry["agree"]:
            raise TableError(f"{path}: gives {counted} cells for the value, not agree = {entry['agree']}")
        if entry["agree"] < max(spread.values()):
            raise TableError(f"{path}: another value is more common than the value")

    def value(key):
        return section[key]["value"]

    if value("vss_rail_centre_um") >= value("vdd_rail_centre_um"):
        raise TableError("measured.vdd_rail_centre_um.value: is not above the VSS rail centre")
    if value("nwell_bottom_um") >= value("nwell_top_um"):
        raise TableError("measured.nwell_top_um.value: is not above the NWell bottom")
    if value("pin_track_offset_um") >= value("pin_track_pitch_um"):
        raise TableError("measured.pin_track_offset_um.value: is not below the pitch")
    if section["pin_track_offset_um"]["of"] != section["pin_track_pitch_um"]["of"]:
        raise TableError("measured.pin_track_offset_um.of: differs from the pitch's count of pins")


def _check_kit(section):
    _check_keys("kit", section, KIT)
    for key in ("generator", "source"):
        _check_text(f"kit.{key}", section[key], KIT[key])
    rules = section["rules"]
    _check_keys("kit.rules", rules, REQUIRED_RULES)
    for name in REQUIRED_RULES:
        _check_number(f"kit.rules.{name}", rules[name], Number(*RULE_RANGE), {})
        if rules[name] == 0 and RULE_KINDS[name] in NONZERO_KINDS:
            raise TableError(f"kit.rules.{name}: 0 is not allowed, because a {RULE_KINDS[name]} rule must be above zero")


def _check_own(section):
    _check_keys("own", section, OWN)
    for key, field in OWN.items():
        path = f"own.{key}"
        entry = section[key]
        _check_keys(path, entry, ("value", "reason"))
        _check_value(path, entry["value"], field, {})
        reason = entry["reason"]
        if not isinstance(reason, str) or not reason.strip():
            raise TableError(f"{path}.reason: must be a non-empty line")


def _cross_own(section):

    def value(key):
        return section[key]["value"]

    for key in ("keeper_p_ratio_max", "keeper_n_ratio_max"):
        if value("keeper_ratio_min") >= value(key):
            raise TableError(f"own.keeper_ratio_min: {format_number(value('keeper_ratio_min'))} "
                             f"is not below own.{key} ({format_number(value(key))})")
    if value("upset_pulse_rise_ps") >= value("upset_pulse_fall_ps"):
        raise TableError("own.upset_pulse_rise_ps: is not shorter than the fall time constant")
    low, high = value("upset_charge_range_fc")
    sweep = value("upset_sweep_fc")
    if sweep[0] != low or sweep[-1] != high:
        raise TableError("own.upset_sweep_fc: does not start and end at own.upset_charge_range_fc")


def _check_names(path, names, allow_empty):
    if not isinstance(names, list) or (not names and not allow_empty):
        raise TableError(f"{path}: {names!r} is not a {'' if allow_empty else 'non-empty '}list of device names")
    for i, name in enumerate(names):
        if not isinstance(name, str) or not DEVICE_NAME.match(name):
            raise TableError(f"{path}[{i}]: {name!r} is not a device name")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise TableError(f"{path}: names {repeated[0]} more than once")


def _check_keepers(path, keepers):
    if not isinstance(keepers, list):
        raise TableError(f"{path}: is not a list")
    for i, keeper in enumerate(keepers):
        where = f"{path}[{i}]"
        _check_keys(where, keeper, KEEPER_KEYS)
        for key in ("node", "from"):
            if not isinstance(keeper[key], str) or not keeper[key].strip():
                raise TableError(f"{where}.{key}: {keeper[key]!r} is not a net name")
        if keeper["node"].lower() == keeper["from"].lower():
            raise TableError(f"{where}.from: names the node itself")
        _check_names(f"{where}.devices", keeper["devices"], allow_empty=False)
        _check_names(f"{where}.fights", keeper["fights"], allow_empty=True)
        shared = sorted(set(keeper["devices"]) & set(keeper["fights"]))
        if shared:
            raise TableError(f"{where}.fights: {shared[0]} is also one of its devices")


def _check_cells(section):
    if not isinstance(section, dict):
        raise TableError("cells: is not a mapping")
    for name, entry in section.items():
        path = f"cells.{name}"
        if not isinstance(name, str) or not CELL_NAME.match(name):
            raise TableError(f"{path}: is not a cell name")
        _check_keys(path, entry, CELL_KEYS)
        pairs = entry["critical_pairs"]
        if not isinstance(pairs, list):
            raise TableError(f"{path}.critical_pairs: is not a list")
        for i, pair in enumerate(pairs):
            where = f"{path}.critical_pairs[{i}]"
            if (not isinstance(pair, list) or len(pair) != 2
                    or not all(isinstance(net, str) and net.strip() for net in pair)):
                raise TableError(f"{where}: {pair!r} is not a pair of net names")
            if pair[0] == pair[1]:
                raise TableError(f"{where}: names the same net twice")
        _check_keepers(f"{path}.keepers", entry["keepers"])


CHECKS = {"measured": _check_measured, "kit": _check_kit, "own": _check_own, "cells": _check_cells}
CROSS_CHECKS = {"measured": _cross_measured, "own": _cross_own}


def check_section(name, section):
    """Validate one section on its own; raise TableError naming the first bad key."""
    CHECKS[name](section)
    if name in CROSS_CHECKS:
        CROSS_CHECKS[name](section)


# Read YAML

class _Loader(getattr(yaml, "CSafeLoader", yaml.SafeLoader)):
    pass


def _construct_mapping(loader, node, deep=False):
    seen = set()
    for key_node, _ in node.value:
        key = loader.construct_object(key_node, deep=True)
        try:
            repeated = key in seen
        except TypeError:
            raise yaml.constructor.ConstructorError(
                None, None, f"key {key!r} cannot be a mapping key", key_node.start_mark)
        if repeated:
            raise yaml.constructor.ConstructorError(
                None, None, f"key {key!r} is given twice", key_node.start_mark)
        seen.add(key)
    return yaml.constructor.SafeConstructor.construct_mapping(loader, node, deep=deep)


_Loader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _construct_mapping)


def read_yaml(path):
    """Read a YAML file, refusing a missing file, a YAML error and a repeated key."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TableError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: cannot be read ({error})") from None
    try:
        return yaml.load(text, Loader=_Loader)
    except yaml.YAMLError as error:
        raise TableError(f"{path}: is not valid YAML ({' '.join(str(error).split())})") from None


# Give access by key

class Table:

    def __init__(self, path, data):
        self.path = pathlib.Path(path)
        self.data = data

    def measured(self, key):
        section = self.data["measured"]
        if key not in section:
            raise TableError(f"measured.{key}: not in the table")
        entry = section[key]
        if isinstance(entry, dict):
            entry = entry["value"]
        return list(entry) if isinstance(entry, list) else entry

    def kit(self, rule):
        rules = self.data["kit"]["rules"]
        if rule not in rules:
            raise TableError(f"kit.rules.{rule}: not in the table")
        return float(rules[rule])

    def own(self, key):
        section = self.data["own"]
        if key not in section:
            raise TableError(f"own.{key}: not in the table")
        value = section[key]["value"]
        return list(value) if isinstance(value, list) else value

    def pairs(self, cell):
        entry = self.data["cells"].get(cell)
        if entry is None:
            return []
        return [tuple(pair) for pair in entry["critical_pairs"]]

    def keepers(self, cell):
        """The declared keepers of a cell: each a mapping of node, from, devices and fights."""
        entry = self.data["cells"].get(cell)
        return [] if entry is None else list(entry["keepers"])


def load(path=DEFAULT_PATH):
    """Read and validate the rule table. The default path is taken from the repository root."""
    path = pathlib.Path(path)
    if str(path) == DEFAULT_PATH:
        path = ROOT / path
    return Table(path, validate(read_yaml(path), path))


def validate(data, path=DEFAULT_PATH):
    """Check a whole table read from path and return it; raise TableError naming the first bad key."""
    if not isinstance(data, dict):
        raise TableError(f"{path}: is not a mapping of sections")

    # Check sections, then the rules across keys
    for key in data:
        if key not in SECTIONS:
            raise TableError(f"{key}: unknown section")
    for key in SECTIONS:
        if key not in data:
            raise TableError(f"{key}: missing section")
    for key in SECTIONS:
        CHECKS[key](data[key])
    for key in SECTIONS:
        if key in CROSS_CHECKS:
            CROSS_CHECKS[key](data[key])
    return data


# Keep the entry guard under its old name
main_guard = cli.main_guard


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lullgate.table", description="Check the rule table.")
    parser.add_argument("path", nargs="?", default=DEFAULT_PATH, help="rule table")
    arguments = parser.parse_args(argv)
    loaded = load(arguments.path)
    counts = ", ".join(f"{len(loaded.data[name])} {name}" for name in SECTIONS)
    print(f"table: {loaded.path} loads ({counts})", file=sys.stderr)
    return 0


if __name__ == "__main__":
    main_guard(main)
