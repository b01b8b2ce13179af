"""Datasheet"""

import pathlib
import subprocess
import sys

import pytest

from lullgate import datasheet

ROOT = pathlib.Path(__file__).resolve().parent.parent


def table(value_at_point):
    rows = [[0.1] * 7 for _ in range(7)]
    rows[datasheet.SLEW_INDEX][datasheet.LOAD_INDEX] = value_at_point
    return "values (" + ", ".join('"' + ", ".join(map(str, row)) + '"' for row in rows) + ");"


def cell(first, second):
    return f"""cell (probe) {{ area : 5.0; cell_leakage_power : 10;
  pin (A) {{ direction : input; capacitance : 0.002; }}
  pin (Z) {{ direction : output;
    timing () {{ related_pin : "A"; cell_rise (t) {{ {table(first)} }} }}
    timing () {{ related_pin : "A"; cell_rise (t) {{ {table(second)} }} }}
  }} }}"""


@pytest.mark.parametrize("first, second", [(0.3, 0.5), (0.5, 0.3)])
def test_worst_side_state_is_taken_in_both_orders(first, second):
    (name, body), = datasheet.groups(cell(first, second), "cell")
    assert datasheet.cell_figures(name, body)["delay"][("A to Z", "rise")] == 0.5


def test_short_table_fails():
    text = cell(0.3, 0.5).replace('"0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1");', '"0.1");', 1)
    (name, body), = datasheet.groups(text, "cell")
    with pytest.raises(datasheet.DatasheetError, match="values where 49"):
        datasheet.cell_figures(name, body)


def test_missing_liberty_exits_2(tmp_path):
    run = subprocess.run([sys.executable, "-m", "lullgate.datasheet", "--tt", str(tmp_path / "nokit.lib"), "--out", str(tmp_path / "d.md")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 2
    assert "nokit.lib: missing" in run.stderr


def test_committed_datasheet_is_current(tmp_path):
    out = tmp_path / "datasheet.md"
    run = subprocess.run([sys.executable, "-m", "lullgate.datasheet", "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    fresh = out.read_text().replace(str(out), "doc/datasheet.md")
    assert fresh == (ROOT / "doc/datasheet.md").read_text()
