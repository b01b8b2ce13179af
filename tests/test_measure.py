"""Kit measurement tests"""

import pathlib
import subprocess
import sys

import pytest
import yaml

from lullgate import kit, measure, table

ROOT = pathlib.Path(__file__).resolve().parent.parent

EXPECTED = {
    "cells": 3,
    "row_height_um": {"value": 3.78, "agree": 3, "spread": {3.78: 3}},
    "site_width_um": {"value": 0.48, "agree": 3, "spread": {0.48: 3}},
    "rail_layer": {"value": "Metal1", "agree": 3, "spread": {"Metal1": 3}},
    "rail_width_um": {"value": 0.44, "agree": 3, "spread": {0.44: 3}},
    "vss_rail_centre_um": {"value": 0.0, "agree": 3, "spread": {0.0: 3}},
    "vdd_rail_centre_um": {"value": 3.78, "agree": 3, "spread": {3.78: 3}},
    "tap_height_um": {"value": 0.3, "agree": 3, "spread": {0.3: 3}},
    "nwell_bottom_um": {"value": 1.75, "agree": 3, "spread": {1.75: 3}},
    "nwell_side_overhang_um": {"value": 0.24, "agree": 2,
                               "spread": {0.24: 2, "0.24 at left, 0.3 at right": 1}},
    "nwell_top_um": {"value": 4.17, "agree": 3, "spread": {4.17: 3}},
    "psd_edges_um": {"value": [-0.18, 0.18, 1.76, 3.6], "agree": 2,
                     "spread": {"-0.18 0.18 1.76 3.6": 2, "-0.18 0.18 1.66 1.76 3.6": 1}},
    "psd_side_overhang_um": {"value": 0.07, "agree": 3, "spread": {0.07: 3}},
    "pin_track_pitch_um": {"value": 0.48, "agree": 2, "of": 5},
    "pin_track_offset_um": {"value": 0.0, "agree": 2, "of": 5},
}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("measure_case")
    subprocess.run([sys.executable, str(ROOT / "tests/cases/measure_case.py"), str(folder)], check=True)
    return folder


def run(cases, gds, rules="rules.json", out=None):
    out = out or cases / "out.yaml"
    command = [sys.executable, "-m", "lullgate.measure", "--gds", str(cases / gds),
               "--rules", str(cases / rules), "--out", str(out)]
    print("run:", " ".join(command))
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def measured(cases, gds, tmp_path):
    out = tmp_path / f"{gds}.yaml"
    result = run(cases, gds, out=out)
    assert result.returncode == 0, result.stderr
    return yaml.safe_load(out.read_text()), result.stderr


# Measure known geometry

@pytest.mark.parametrize("gds", ["cells.gds", "cells_reversed.gds"])
def test_known_cells(cases, gds, tmp_path):
    data, _ = measured(cases, gds, tmp_path)
    section = data["measured"]
    for key, expected in EXPECTED.items():
        assert section[key] == expected, key
    assert data["kit"]["rules"]["V1_c1"] == 0.05
    assert list(data["kit"]["rules"]) == list(table.REQUIRED_RULES)
    table.check_section("measured", section)
    table.check_section("kit", data["kit"])


@pytest.mark.parametrize("name, value, agree", [("taller", 3.78, 2), ("shorter", 3.78, 2), ("tie", 3.5, 1)])
def test_mode_in_both_orders(cases, tmp_path, name, value, agree):
    orders = []
    for gds in (f"{name}.gds", f"{name}_reversed.gds"):
        data, log = measured(cases, gds, tmp_path)
        entry = data["measured"]["row_height_um"]
        assert (entry["value"], entry["agree"]) == (value, agree), gds
        orders.append([line.split(":")[1].strip() for line in log.splitlines() if "case_row" in line])
    assert orders[0] == orders[1][::-1] and orders[0] != orders[1]


def test_tally_ties_and_counts():
    assert measure.tally([2, 1, 1])[0] == 1
    assert measure.tally([1, 2, 2])[0] == 2
    assert measure.tally([2, 2, 1])[0] == 2
    assert measure.tally([2, 1])[0] == measure.tally([1, 2])[0] == 1
    split = measure.Split(((1, "left"), (2, "right")))
    assert measure.tally([split, split, 3])[0] == 3


def test_site_grid():
    assert measure.site_grid([960, 1440, 480]) == 480
    assert measure.site_grid([960] * 9 + [1920]) == 960
    assert measure.site_grid([960] * 8 + [1440, 480]) == 480


def test_via_landing_limits():
    polygon = measure.db.Polygon(measure.db.Box(375, 1000, 585, 1290))
    assert measure.on_track(polygon, 480, 0, 105, 145)
    assert not measure.on_track(polygon, 480, 0, 106, 145)
    assert not measure.on_track(polygon, 480, 0, 105, 146)
    assert not measure.on_track(polygon, 480, 240, 105, 145)


def test_via_landing_turned():
    wide = measure.db.Polygon(measure.db.Box(335, 1000, 625, 1210))
    assert measure.on_track(wide, 480, 0, 105, 145)
    assert not measure.on_track(measure.db.Polygon(measure.db.Box(336, 1000, 625, 1210)), 480, 0, 105, 145)
    assert not measure.on_track(measure.db.Polygon(measure.db.Box(335, 1000, 625, 1209)), 480, 0, 105, 145)


def test_keeps_typed_sections(cases, tmp_path):
    out = tmp_path / "table.yaml"
    typed = ("# Header kept\n\n"
             "measured: {cells: 1}\n\n"
             "# Comment of the own section\n"
             "own:\n  keeper_p_ratio_max: {value: 0.12, reason: \"kept\"}  # trailing note\n\n"
             "kit: {}\n\n"
             "cells:\n  # pair note\n  TH23_1: {critical_pairs: [[ZB, Z]]}\n")
    out.write_text(typed)
    result = run(cases, "cells.gds", out=out)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    for line in typed.splitlines():
        if line and not line.startswith(("measured", "kit")):
            assert line in text, line
    data = yaml.safe_load(text)
    assert data["measured"]["cells"] == 3 and "rules" in data["kit"]
    assert list(data) == ["measured", "own", "kit", "cells"]

    # Run again and change nothing
    first = text
    assert run(cases, "cells.gds", out=out).returncode == 0
    assert out.read_text() == first


# Refuse bad inputs

@pytest.mark.parametrize("gds, rules, words", [
    ("no_boundary.gds", "rules.json", "case_loose: no prBoundary"),
    ("no_rails.gds", "rules.json", "no rails found"),
    ("garbled.gds", "rules.json", "cannot be read as GDS"),
    ("missing.gds", "rules.json", "no such file"),
    ("cells.gds", "rules_without_V1_c1.json", "drc_rules.V1_c1: required rule is missing"),
    ("cells.gds", "rules_garbled.json", "is not valid JSON"),
    ("cells.gds", "missing.json", "no such file"),
])
def test_refuses(cases, tmp_path, gds, rules, words):
    out = tmp_path / "out.yaml"
    result = run(cases, gds, rules, out)
    assert result.returncode == 2, result.stderr
    assert "error: " in result.stderr and words in result.stderr
    assert not out.exists()


def test_refuses_garbled_table(cases, tmp_path):
    out = tmp_path / "out.yaml"
    out.write_text("own: [unclosed\n")
    result = run(cases, "cells.gds", out=out)
    assert result.returncode == 2 and "is not valid YAML" in result.stderr
    assert out.read_text() == "own: [unclosed\n"


# Compare with the kit

def test_committed_table_matches_kit(tmp_path):
    out = tmp_path / "kit.yaml"
    command = [sys.executable, "-m", "lullgate.measure", "--gds", str(kit.path("gds")),
               "--rules", str(kit.path("rules")), "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    fresh = yaml.safe_load(out.read_text())
    committed = table.load().data
    for section in ("measured", "kit"):
        for key in fresh[section]:
            if key != "generator":
                assert fresh[section][key] == committed[section][key], f"{section}.{key}"
