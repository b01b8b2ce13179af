"""Rule table loader tests"""

import copy
import pathlib
import subprocess
import sys

import pytest
import yaml

from lullgate import table

ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def real():
    return table.load()


def write(tmp_path, data, name="table.yaml"):
    path = tmp_path / name
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def refused(tmp_path, data, words, on_disk=False):
    with pytest.raises(table.TableError) as error:
        if on_disk:
            table.load(write(tmp_path, data))
        else:
            table.validate(data)
    assert words in str(error.value), str(error.value)
    return str(error.value)


def just_past(limit, integer):
    step = 1 if integer else 1e-6 * max(1.0, abs(limit))
    return limit - step, limit + step


# Step past every limit of the schema

def limits(data):
    """Yield (path, keys, low, high, integer) for every ranged leaf of the table."""
    measured = data["measured"]
    yield "measured.cells", ("measured", "cells"), 1, table.COUNT_LIMIT, True
    for key, field in table.MEASURED.items():
        if isinstance(field, (table.Counted, table.Tracked)):
            value = field.value
            if isinstance(value, table.Number):
                yield f"measured.{key}.value", ("measured", key, "value"), value.low, value.high, False
            elif isinstance(value, table.Numbers):
                last = len(measured[key]["value"]) - 1
                yield f"measured.{key}.value[0]", ("measured", key, "value", 0), value.low, None, False
                yield f"measured.{key}.value[{last}]", ("measured", key, "value", last), None, value.high, False
        if isinstance(field, table.Counted):
            yield f"measured.{key}.agree", ("measured", key, "agree"), 1, measured["cells"], True
        if isinstance(field, table.Tracked):
            yield f"measured.{key}.of", ("measured", key, "of"), 1, table.COUNT_LIMIT, True
            yield f"measured.{key}.agree", ("measured", key, "agree"), 1, measured[key]["of"], True
    for name in table.REQUIRED_RULES:
        yield f"kit.rules.{name}", ("kit", "rules", name), *table.RULE_RANGE, False
    for key, field in table.OWN.items():
        if isinstance(field, table.Number):
            yield f"own.{key}", ("own", key, "value"), field.low, field.high, field.integer
        else:
            last = len(data["own"][key]["value"]) - 1
            yield f"own.{key}[0]", ("own", key, "value", 0), field.low, None, False
            yield f"own.{key}[{last}]", ("own", key, "value", last), None, field.high, False


def ranged_cases():
    data = table.load().data
    for path, keys, low, high, integer in limits(data):
        if low is not None:
            yield pytest.param(keys, just_past(low, integer)[0], path, "below", id=f"{path}<")
        if high is not None:
            yield pytest.param(keys, just_past(high, integer)[1], path, "above", id=f"{path}>")


def put(data, keys, value):
    for key in keys[:-1]:
        data = data[key]
    data[keys[-1]] = value


@pytest.mark.parametrize("keys, value, path, side", list(ranged_cases()))
def test_just_past_limit(real, tmp_path, keys, value, path, side):
    data = copy.deepcopy(real.data)
    put(data, keys, value)
    message = refused(tmp_path, data, f"{path}: ", on_disk=keys[0] == "own")
    assert f"is {side} the allowed" in message


def test_every_ranged_key_is_covered(real):
    paths = {path for path, *_ in limits(real.data)}
    for key in table.OWN:
        assert any(path.startswith(f"own.{key}") for path in paths), key
    for key in table.MEASURED:
        assert key in ("generator", "source", "rail_layer") or any(
            path.startswith(f"measured.{key}") for path in paths), key


def test_limits_themselves_load(real, tmp_path):
    data = copy.deepcopy(real.data)
    data["own"]["keeper_p_ratio_max"]["value"] = 0.5
    data["own"]["qcrit_target_fc"]["value"] = 0.1
    data["kit"]["rules"]["M1_c"] = 1000
    table.load(write(tmp_path, data))


# Refuse missing, unknown and mistyped keys

def every_key(data, prefix=()):
    for key, value in data.items():
        yield prefix + (key,)
        if isinstance(value, dict) and key != "spread":
            yield from every_key(value, prefix + (key,))


def test_every_missing_key(real, tmp_path):
    for keys in every_key(real.data):
        if keys[0] == "cells" and len(keys) == 2:
            continue
        data = copy.deepcopy(real.data)
        parent = data
        for key in keys[:-1]:
            parent = parent[key]
        del parent[keys[-1]]
        path = ".".join(keys)
        print("missing", path)
        refused(tmp_path, data, f"{path}: missing")


@pytest.mark.parametrize("keys", [("measured", "row_height_pm"), ("kit", "rules", "M1_z"), ("own", "qcrit_target_pc"),
                                  ("own", "qcrit_target_fc", "unit"), ("measured", "rail_width_um", "mean"),
                                  ("cells", "TH23_1", "keeper"), ("extra",)])
def test_unknown_key(real, tmp_path, keys):
    data = copy.deepcopy(real.data)
    put(data, keys, 1.0)
    refused(tmp_path, data, f"{'.'.join(keys)}: unknown", on_disk=True)


@pytest.mark.parametrize("keys, value, path", [
    (("own", "upset_bisection_steps", "value"), True, "own.upset_bisection_steps"),
    (("own", "upset_bisection_steps", "value"), 9.0, "own.upset_bisection_steps"),
    (("own", "qcrit_target_fc", "value"), False, "own.qcrit_target_fc"),
    (("own", "qcrit_target_fc", "value"), "5 fC", "own.qcrit_target_fc"),
    (("own", "qcrit_target_fc", "value"), float("nan"), "own.qcrit_target_fc"),
    (("own", "upset_sweep_fc", "value"), 0.1, "own.upset_sweep_fc"),
    (("own", "upset_sweep_fc", "value"), [0.1, 0.5, 0.2, 100], "own.upset_sweep_fc"),
    (("own", "keeper_ratio_min", "reason"), "  ", "own.keeper_ratio_min.reason"),
    (("own", "keeper_ratio_min", "reason"), None, "own.keeper_ratio_min.reason"),
    (("own", "keeper_ratio_min"), 0.02, "own.keeper_ratio_min"),
    (("kit", "rules", "Cnt_f"), "0.11", "kit.rules.Cnt_f"),
    (("kit", "rules", "Cnt_f"), True, "kit.rules.Cnt_f"),
    (("kit", "generator"), "", "kit.generator"),
    (("measured", "cells"), 84.0, "measured.cells"),
    (("measured", "row_height_um", "agree"), True, "measured.row_height_um.agree"),
    (("measured", "row_height_um", "value"), "3.78", "measured.row_height_um.value"),
    (("measured", "rail_layer", "value"), "Metal9", "measured.rail_layer.value"),
    (("measured", "psd_edges_um", "value"), [-0.18, 0.18, 3.6], "measured.psd_edges_um.value"),
    (("measured", "psd_edges_um", "value"), [-0.18, 1.76, 0.18, 3.6], "measured.psd_edges_um.value"),
    (("measured", "row_height_um", "spread"), {3.78: 0}, "measured.row_height_um.spread.3.78"),
    (("measured", "row_height_um", "spread"), [3.78], "measured.row_height_um.spread"),
    (("cells", "TH23_1", "critical_pairs"), [["ZB"]], "cells.TH23_1.critical_pairs[0]"),
    (("cells", "TH23_1", "critical_pairs"), [["ZB", "ZB"]], "cells.TH23_1.critical_pairs[0]"),
    (("cells", "TH23_1", "critical_pairs"), "ZB Z", "cells.TH23_1.critical_pairs"),
    (("cells", "TH 23"), {"critical_pairs": [], "keepers": []}, "cells.TH 23"),
    (("cells", "TH23_1", "keepers"), "XN6", "cells.TH23_1.keepers"),
    (("cells", "TH23_1", "keepers", 0), ["ZB", "Z"], "cells.TH23_1.keepers[0]"),
    (("cells", "TH23_1", "keepers", 0), {"node": "ZB", "devices": ["XP3"], "fights": []}, "cells.TH23_1.keepers[0].from"),
    (("cells", "TH23_1", "keepers", 0, "gate"), "Z", "cells.TH23_1.keepers[0].gate"),
    (("cells", "TH23_1", "keepers", 0, "node"), " ", "cells.TH23_1.keepers[0].node"),
    (("cells", "TH23_1", "keepers", 0, "from"), "zb", "cells.TH23_1.keepers[0].from"),
    (("cells", "TH23_1", "keepers", 0, "devices"), [], "cells.TH23_1.keepers[0].devices"),
    (("cells", "TH23_1", "keepers", 0, "devices"), "XP3", "cells.TH23_1.keepers[0].devices"),
    (("cells", "TH23_1", "keepers", 0, "devices"), ["XP3", "XP3"], "cells.TH23_1.keepers[0].devices"),
    (("cells", "TH23_1", "keepers", 0, "devices"), ["X P3"], "cells.TH23_1.keepers[0].devices[0]"),
    (("cells", "TH23_1", "keepers", 0, "fights"), None, "cells.TH23_1.keepers[0].fights"),
    (("cells", "TH23_1", "keepers", 0, "fights"), ["XN0", 7], "cells.TH23_1.keepers[0].fights[1]"),
    (("cells", "TH23_1", "keepers", 0, "fights"), ["XN0", "XP3"], "cells.TH23_1.keepers[0].fights"),
    (("own",), [], "own"),
])
def test_wrong_type(real, tmp_path, keys, value, path):
    data = copy.deepcopy(real.data)
    put(data, keys, value)
    refused(tmp_path, data, f"{path}: ", on_disk=True)


# Check rules across keys

@pytest.mark.parametrize("keys, value, path", [
    (("own", "keeper_ratio_min", "value"), 0.12, "own.keeper_ratio_min"),
    (("own", "keeper_n_ratio_max", "value"), 0.02, "own.keeper_ratio_min"),
    (("own", "upset_pulse_rise_ps", "value"), 50, "own.upset_pulse_rise_ps"),
    (("own", "upset_sweep_fc", "value"), [0.2, 1, 100], "own.upset_sweep_fc"),
    (("measured", "row_height_um", "agree"), 83, "measured.row_height_um.spread"),
    (("measured", "row_height_um", "spread"), {3.78: 83}, "measured.row_height_um.spread"),
    (("measured", "psd_edges_um", "spread"), {"-0.18 0.18 1.76 3.6": 42, "1 2 3 4": 42},
     "measured.psd_edges_um.spread"),
    (("measured", "nwell_top_um", "value"), 1.7, "measured.nwell_top_um"),
    (("measured", "pin_track_offset_um", "value"), 0.48, "measured.pin_track_offset_um"),
])
def test_rules_across_keys(real, tmp_path, keys, value, path):
    data = copy.deepcopy(real.data)
    put(data, keys, value)
    refused(tmp_path, data, f"{path}")


# Refuse a kit rule of zero where it draws nothing

def test_every_required_rule_has_a_kind():
    assert sorted(table.RULE_KINDS) == sorted(table.REQUIRED_RULES)
    assert set(table.RULE_KINDS.values()) == {"width", "space", "size", "enclosure", "extension", "area"}


@pytest.mark.parametrize("name", table.REQUIRED_RULES)
def test_zero_rule(real, tmp_path, name):
    data = copy.deepcopy(real.data)
    data["kit"]["rules"][name] = 0
    if table.RULE_KINDS[name] in table.NONZERO_KINDS:
        print(f"{name} = 0 ({table.RULE_KINDS[name]}): refused")
        message = refused(tmp_path, data, f"kit.rules.{name}: 0 is not allowed", on_disk=True)
        assert table.RULE_KINDS[name] in message
    else:
        print(f"{name} = 0 ({table.RULE_KINDS[name]}): accepted")
        assert table.load(write(tmp_path, data)).kit(name) == 0.0


def test_zero_gate_width_is_refused(real, tmp_path):
    data = copy.deepcopy(real.data)
    data["kit"]["rules"]["Gat_a"] = 0
    refused(tmp_path, data, "kit.rules.Gat_a: 0 is not allowed, because a width rule must be above zero", on_disk=True)
    data["kit"]["rules"]["Gat_a"] = 0.005
    assert table.load(write(tmp_path, data)).kit("Gat_a") == 0.005


def test_zero_metal_enclosure_is_accepted(real, tmp_path):
    data = copy.deepcopy(real.data)
    data["kit"]["rules"]["M1_c"] = 0
    assert table.load(write(tmp_path, data)).kit("M1_c") == 0.0


# Refuse a bad layout key of the own section

@pytest.mark.parametrize("key", ["side_margin_um"])
def test_layout_key(real, tmp_path, key):
    field = table.OWN[key]
    for value, words in ((None, "missing key"), (field.low - 0.001, "is below the allowed"),
                         (field.high + 0.001, "is above the allowed"), ("0.20", "is not a number"),
                         (True, "is not a number"), (float("inf"), "is not a number"), ([0.2], "is not a number")):
        data = copy.deepcopy(real.data)
        if value is None:
            del data["own"][key]
        else:
            data["own"][key]["value"] = value
        print(f"own.{key} = {value!r}")
        refused(tmp_path, data, f"own.{key}: {words}" if value is None else f"own.{key}: ", on_disk=True)
        if value is not None:
            refused(tmp_path, data, words, on_disk=True)
    assert real.own(key) == 0.20


# Refuse bad files

def test_missing_file(tmp_path):
    with pytest.raises(table.TableError, match="no such file"):
        table.load(tmp_path / "nokit.yaml")


@pytest.mark.parametrize("text, words", [
    ("own: [unclosed\n", "is not valid YAML"),
    ("- measured\n- kit\n", "is not a mapping of sections"),
    ("", "is not a mapping of sections"),
    ("own: {a: 1}\nown: {a: 2}\n", "is given twice"),
])
def test_garbled_file(tmp_path, text, words):
    path = tmp_path / "garbled.yaml"
    path.write_text(text)
    with pytest.raises(table.TableError) as error:
        table.load(path)
    assert "garbled.yaml" in str(error.value) and words in str(error.value)


# Read values by key

def test_real_table(real):
    assert real.path == ROOT / "rules/sg13g2_ncl.yaml"
    assert real.measured("row_height_um") == 3.78
    assert real.measured("site_width_um") == 0.48
    assert real.measured("rail_layer") == "Metal1"
    assert real.measured("psd_edges_um") == [-0.18, 0.18, 1.76, 3.6]
    assert real.measured("cells") == 84
    assert real.kit("Cnt_f") == 0.11
    assert real.kit("M1_c") == 0.0 and isinstance(real.kit("M1_c"), float)
    assert real.own("keeper_p_ratio_max") == 0.12
    assert real.own("upset_charge_range_fc") == [0.1, 100]
    assert real.pairs("TH23_1") == [("ZB", "Z")]
    assert real.pairs("sg13g2_dfrbp_1") == [("net6", "net4"), ("net5", "net2")]
    assert real.pairs("sg13g2_inv_1") == []


@pytest.mark.parametrize("call, words", [
    (lambda t: t.kit("V2_a"), "kit.rules.V2_a"),
    (lambda t: t.measured("row_width_um"), "measured.row_width_um"),
    (lambda t: t.own("qcrit"), "own.qcrit"),
])
def test_accessor_refuses_unknown(real, call, words):
    with pytest.raises(table.TableError, match=words):
        call(real)


# Exit from entry points

def test_main_guard(capsys):

    def bad_table():
        raise table.TableError("own.qcrit_target_fc: missing key")

    def crash():
        raise ValueError("boom")

    for function, code, words in ((bad_table, 2, "error: own.qcrit_target_fc: missing key"),
                                  (crash, 2, "error: crashed: boom"),
                                  (lambda: 1, 1, ""), (lambda: None, 0, "")):
        with pytest.raises(SystemExit) as stop:
            table.main_guard(function)
        assert stop.value.code == code
        assert words in capsys.readouterr().err


@pytest.mark.parametrize("arguments, code", [([], 0), (["rules/nokit.yaml"], 2)])
def test_command(arguments, code):
    command = [sys.executable, "-m", "lullgate.table", *arguments]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == code
    assert ("error: rules/nokit.yaml: no such file" in result.stderr) == (code == 2)
