"""Datasheet"""

import pathlib
import shutil
import subprocess
import sys

import pytest

from lullgate import datasheet

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/datasheet_case.lib"
HEADER = """library (probe) { time_unit : "1ns"; voltage_unit : "1V"; leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf); nom_voltage : 1.2;
  lu_table_template (delay) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174"); index_2 ("0.001, 0.0234"); }
"""


def values(at_point):
    return f'values ("0.1, 0.1", "0.1, 0.1", "0.1, {at_point}");'


def probe(tmp_path, first, second, kinds=("cell_rise", "rise_transition", "rise_power")):
    """A one-cell library whose arc A to Z has two timing groups and two internal_power groups."""
    delay, slew, power = kinds
    groups = "".join(f"""
    timing () {{ related_pin : "A"; {delay} (delay) {{ {values(first if at == 0 else second)} }}
      {slew} (delay) {{ {values(first if at == 0 else second)} }} }}
    internal_power () {{ related_pin : "A"; {power} (delay) {{ {values(first if at == 0 else second)} }} }}""" for at in (0, 1))
    path = tmp_path / "probe.lib"
    path.write_text(HEADER + f"""  cell (TH22_1) {{ area : 5.0; cell_leakage_power : 10;
    pin (A) {{ direction : input; capacitance : 0.002; }}
    pin (Z) {{ direction : output; {groups} }} }} }}
""")
    return path


def figures(path):
    library = datasheet.read(path)
    (name, cell), = library.cells().items()
    return datasheet.cell_figures(name, cell, library, datasheet.Point())


def run(tmp_path, tt=CASE, ss=CASE, ff=CASE, pictures=("TH22_1", "RSTSYNC_1"), cwd=ROOT, extra=()):
    folder = tmp_path / "cells"
    folder.mkdir(exist_ok=True)
    for name in pictures:
        (folder / f"{name}.png").write_bytes(b"")
    command = [sys.executable, "-m", "lullgate.datasheet", "--tt", str(tt), "--ss", str(ss), "--ff", str(ff),
               "--out", str(tmp_path / "datasheet.md"), "--pictures", str(folder), *extra]
    print("run:", " ".join(command))
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True)


# Read the figures at the chosen point

def test_case_shows_slew_and_energy_at_the_point(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "datasheet.md").read_text()
    assert "an input slew of 0.174 ns and a load of 0.0234 pF" in text
    assert "(33.7 fJ at tt, 33.7 fJ at ss and 33.7 fJ at ff for 0.0234 pF)" in text
    assert "| tt | A to Z | 0.210 | 0.124 | 12.5 | 0.263 | 0.127 | 22.8 |" in text
    assert "| ss | B to Z | 0.222 | 0.138 | 13.5 | 0.275 | 0.126 | 22.7 |" in text
    assert "| tt | CLK to RESET_B_SYNC | 0.487 | 0.107 | 38.0 |  |  |  |" in text
    assert "| A | input | 2.44 | 2.44 | 2.44 | Data input of weight 1 |" in text
    assert "| RSTSYNC_1 | tt | recovery | RESET_B | rise | -0.110 | -0.586 | 0.218 | -0.238 |" in text
    assert "judged by the project's own constraint bench (`make constraints`)" in text
    assert "![TH22_1, drawn from build/gds/TH22_1.gds](cells/TH22_1.png)" in text


@pytest.mark.parametrize("first, second", [(0.3, 0.5), (0.5, 0.3)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_worst_side_state_is_taken_in_both_orders(tmp_path, first, second, edge):
    found = figures(probe(tmp_path, first, second, (f"cell_{edge}", f"{edge}_transition", f"{edge}_power")))
    assert found["arcs"]["A to Z"][edge] == {"delay": 0.5, "slew": 0.5, "energy": 500.0}


# Refuse what the datasheet cannot show

@pytest.mark.parametrize("drop, words", [
    ('rise_transition (delay_template_3x2) { values ("0.1, 0.1", "0.1, 0.1", "0.1, 0.1377"); }',
     "TH22_1: B to Z has cell_rise but no rise_transition"),
    ('rise_power (energy_template_3x2) { values ("0.001, 0.001", "0.001, 0.001", "0.001, 0.0135189"); }',
     "TH22_1: B to Z has cell_rise but no rise_power"),
    ("cell_leakage_power : 271.4;", "TH22_1: no cell_leakage_power"),
    ("pin (A) { direction : input; capacitance : 0.0024373; }", "TH22_1: pins Z A B at tt, Z B at ss"),
])
def test_a_missing_table_is_named(tmp_path, drop, words):
    text = CASE.read_text()
    assert text.count(drop) == 1
    broken = tmp_path / "broken.lib"
    broken.write_text(text.replace(drop, ""))
    result = run(tmp_path, ss=broken) if "pins" in words else run(tmp_path, tt=broken)
    assert result.returncode == 2, result.stderr
    assert words in result.stderr, result.stderr


def test_short_table_fails(tmp_path):
    text = probe(tmp_path, 0.3, 0.5).read_text().replace('values ("0.1, 0.1", "0.1, 0.1", "0.1, 0.3");', 'values ("0.1, 0.1");', 1)
    (tmp_path / "short.lib").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="2 values where 3 by 2 were expected"):
        figures(tmp_path / "short.lib")


def test_table_at_another_point_fails(tmp_path):
    path = probe(tmp_path, 0.3, 0.5)
    before, group, after = path.read_text().rpartition('timing () { related_pin : "A"; cell_rise (delay) {')
    path.write_text(before + group + ' index_2 ("0.001, 0.0235");' + after)
    with pytest.raises(datasheet.DatasheetError, match="cell_rise: read at slew 0.174 ns and load 23.5 fF, but .* load 23.4 fF"):
        figures(path)


def test_unknown_cell_fails(tmp_path):
    renamed = tmp_path / "renamed.lib"
    renamed.write_text(CASE.read_text().replace("cell (TH22_1)", "cell (nokit_1)"))
    result = run(tmp_path, tt=renamed, ss=renamed, ff=renamed, pictures=("nokit_1", "RSTSYNC_1"))
    assert result.returncode == 2
    assert "nokit_1: no function" in result.stderr


def test_missing_picture_fails(tmp_path):
    result = run(tmp_path, pictures=("TH22_1",))
    assert result.returncode == 2
    assert "RSTSYNC_1.png: missing; make pictures draws it" in result.stderr


def test_missing_liberty_exits_2(tmp_path):
    result = run(tmp_path, tt=tmp_path / "nokit.lib")
    assert result.returncode == 2
    assert "nokit.lib: missing" in result.stderr


def test_missing_ff_liberty_exits_2(tmp_path):
    result = run(tmp_path, ff=tmp_path / "lullgate_ff_1p32V_m40C.lib")
    assert result.returncode == 2
    assert "lullgate_ff_1p32V_m40C.lib: missing" in result.stderr


def test_every_corner_has_its_columns(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "datasheet.md").read_text()
    assert "| Cell | Area (um2) | Leakage at tt (pW) | Leakage at ss (pW) | Leakage at ff (pW) |" in text
    assert "Worst rise at ff (ns) | Worst fall at ff (ns)" in text
    assert "--tt " in text and "--ss " in text and "--ff " in text


# Keep the committed datasheet current

def test_committed_datasheet_is_current(tmp_path):
    for folder in ("lib", "doc/cells", "doc/reports"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    command = [sys.executable, "-m", "lullgate.datasheet"]
    print("run:", " ".join(command), "in a copy of lib, doc/cells and doc/reports")
    result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "doc/datasheet.md").read_text() == (ROOT / "doc/datasheet.md").read_text()


# Read the critical charge of the upset report

UPSET_CASE = ROOT / "tests/cases/upset_case.txt"


def test_upset_report_gives_each_cell_at_each_corner():
    charges = datasheet.read_upset(UPSET_CASE)
    assert charges["TH22_1"] == {"tt": 6.21, "ss": 5.28}
    assert charges["RSTSYNC_1"] == {"tt": 10.65, "ss": 100.0}
    assert datasheet.charge_words(charges, "sg13g2_dfrbp_1", ("tt", "ss", "ff")) == ["12.50", "not run", "not run"]
    assert datasheet.charge_words(charges, "sg13g2_inv_1", ("tt", "ss")) == ["not run", "not run"]


def test_upset_report_without_least_lines_fails(tmp_path):
    path = tmp_path / "upset.txt"
    path.write_text("\n".join(UPSET_CASE.read_text().splitlines()[:3]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="no line of least critical charge"):
        datasheet.read_upset(path)


def test_missing_upset_report_exits_2(tmp_path):
    result = run(tmp_path, extra=("--upset", str(tmp_path / "none.txt")))
    assert result.returncode == 2
    assert "none.txt: missing" in result.stderr


def test_datasheet_shows_the_critical_charge(tmp_path):
    result = run(tmp_path, extra=("--upset", str(UPSET_CASE)))
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "datasheet.md").read_text()
    assert "| TH22_1 | " in text and " | 6.21 | 5.28 |" in text
    assert " | 12.50 | not run |" in text


# Wake gap and leakage asleep of the sleep-gated gate

def sleepy(tmp_path, wake=True, leakages=((("SLEEP1", "SLEEP2"), 100.0), (("SLEEP1", "SLEEP2"), 140.0), (("!SLEEP1", "SLEEP2"), 900.0))):
    """A one-cell library of TH23S_1 with a wake table and leakage states."""
    states = "".join(f' leakage_power () {{ value : {value}; when : "!A&!B&!C&{"&".join(terms)}"; }}' for terms, value in leakages)
    table = ('timing () { related_pin : "SLEEP1"; timing_type : removal_falling; '
             'fall_constraint (pair) { values ("0.40, 0.90", "0.50, 0.60"); } }') if wake else ""
    path = tmp_path / "sleepy.lib"
    path.write_text(HEADER + """  lu_table_template (pair) { variable_1 : constrained_pin_transition; variable_2 : related_pin_transition;
    index_1 ("0.0186, 2.5074"); index_2 ("0.0186, 2.5074"); }
""" + f"""  cell (TH23S_1) {{ area : 9.0; cell_leakage_power : 300;{states}
    pin (SLEEP2) {{ direction : input; capacitance : 0.002; {table} }} }} }}
""")
    return path


def test_wake_gap_and_leakage_asleep_are_read(tmp_path):
    found = figures(sleepy(tmp_path))
    assert found["asleep"] == pytest.approx(120.0)
    assert found["wake"]["values"] == [[0.40, 0.90], [0.50, 0.60]]
    lines = datasheet.wake_section("TH23S_1", {"tt": found, "ss": found})
    assert "| tt | 120 | 0.400 | 0.900 | 0.500 | 0.600 |" in lines


@pytest.mark.parametrize("slowest", ["tt", "ss"])
def test_wake_section_names_the_models_gap_the_largest_of_every_corner(tmp_path, slowest):
    found = figures(sleepy(tmp_path))
    slower = dict(found, wake=dict(found["wake"], values=[[0.40, 1.23451], [0.50, 0.60]]))
    by_corner = {corner: slower if corner == slowest else found for corner in ("tt", "ss")}
    text = " ".join(datasheet.wake_section("TH23S_1", by_corner))
    assert "drives Z unknown when SLEEP2 falls less than 1.2346 ns after SLEEP1, the largest gap of the two files, at every corner." in text


def test_wake_section_without_a_corner_fails(tmp_path):
    found = figures(sleepy(tmp_path))
    bare = figures(sleepy(tmp_path, wake=False))
    with pytest.raises(datasheet.DatasheetError, match="TH23S_1 at ss: no removal_falling"):
        datasheet.wake_section("TH23S_1", {"tt": found, "ss": bare})
