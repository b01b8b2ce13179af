"""Template deck tests"""

import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from lullgate import kit

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLE = ROOT / "rules/sg13g2_ncl.yaml"
PATCH = ROOT / "tests/faults/pin_off_track.patch"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("template_cases")
    subprocess.run([sys.executable, str(ROOT / "tests/cases/template_cases.py"), str(folder)], check=True)
    return folder


def deck(*arguments, cwd=ROOT):
    command = [sys.executable, "-m", "lullgate.decks.template", *map(str, arguments)]
    print("run:", " ".join(command))
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True)


def findings(report):
    """Violation lines of a report, without their indent."""
    found, cell = [], None
    for line in report.splitlines():
        if line and not line.startswith(" "):
            cell = line.split(":")[0]
        elif cell and line.startswith(f"  {cell} "):
            found.append(line.strip())
    return found


def figures(report, cell):
    """{figure: (measured, template, verdict)} of one cell's table."""
    lines = report.split(f"\n{cell}: ", 1)[1].splitlines()[1:]
    assert re.split(r"\s{2,}", lines[0].strip()) == ["Figure", "Measured", "Template", "Verdict"]
    found = {}
    for line in lines[1:]:
        words = re.split(r"\s{2,}", line.strip())
        if len(words) != 4 or line.startswith(f"  {cell} "):
            break
        found[words[0]] = tuple(words[1:])
    return found


# Check a clean cell and one step past each limit

def test_clean_cell(cases, tmp_path):
    out = tmp_path / "clean.txt"
    result = deck("--library", "cases", "--gds", cases / "clean.gds", "--out", out)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "case_clean: clean" in result.stdout
    assert result.stdout.splitlines()[0] == "Template deck report of cases"
    assert result.stdout.splitlines()[-1] == "template cases: 1 cell, 1 clean, 0 violations"
    assert out.read_text() == result.stdout

    # Give every figure, measured and expected
    table = figures(result.stdout, "case_clean")
    assert table == {
        "height": ("3.780 um", "3.780 um", "ok"),
        "width": ("1.920 um, 4 sites", "whole 0.480 um sites", "ok"),
        "VSS rail": ("y -0.220..0.220 um", "y -0.220..0.220 um", "ok"),
        "VDD rail": ("y 3.560..4.000 um", "y 3.560..4.000 um", "ok"),
        "NWell bottom": ("left 1.750 um, right 1.750 um", "1.750 um", "ok"),
        "NWell inside": ("lowest edge 1.750 um", "none below 1.750 um", "ok"),
        "pSD edges": ("y -0.180 0.180 1.760 3.600 um", "y -0.180 0.180 1.760 3.600 um", "ok"),
        "pin A": ("track 0.480 um, room 0.000 side, 0.000 end", "0.210 by 0.290 um landing", "ok"),
        "gates": ("1 gate, 1 rectangle", "rectangles", "ok"),
    }


# Measure the room around each landing, and take the roomier track in both orders

@pytest.mark.parametrize("case, measured", [
    ("pin_tall", "track 0.480 um, room 0.000 side, 0.005 end"),
    ("pin_flat", "track 0.480 um, room 0.000 side, 0.000 end (turned)"),
    ("pin_room_left", "track 0.480 um, room 0.010 side, 0.000 end"),
    ("pin_room_right", "track 0.960 um, room 0.010 side, 0.000 end"),
])
def test_landing_room(cases, tmp_path, case, measured):
    result = deck("--library", "cases", "--gds", cases / f"{case}.gds", "--out", tmp_path / "out.txt")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout, f"case_{case}")["pin A"] == (measured, "0.210 by 0.290 um landing", "ok")


@pytest.mark.parametrize("case, words, figure, measured", [
    ("height", "height: 3.785 um, expected 3.780 um", "height", "3.785 um"),
    ("width", "width: 1.925 um, expected a multiple of the 0.480 um site", "width", "1.925 um, 4.01 sites"),
    ("rail_width", "VSS rail: full-width Metal1 at y -0.220..0.215 um, expected y -0.220..0.220 um",
     "VSS rail", "y -0.220..0.215 um"),
    ("rail_centre", "VSS rail: full-width Metal1 at y -0.215..0.225 um, expected y -0.220..0.220 um",
     "VSS rail", "y -0.215..0.225 um"),
    ("nwell_bottom", "NWell bottom: 1.755 um at the left side (x 0.000 um), 1.755 um at the right side",
     "NWell bottom", "left 1.755 um, right 1.755 um"),
    ("nwell_low", "NWell bottom: 1.745 um at the left side (x 0.000 um), 1.745 um at the right side",
     "NWell bottom", "left 1.745 um, right 1.745 um"),
    ("nwell_step", "NWell step: steps down inside to 1.745 um, expected no edge below 1.750 um (x 0.500..1.400 um)",
     "NWell inside", "lowest edge 1.745 um"),
    ("psd_edge", "pSD edges: y -0.180 0.180 1.765 3.600 um, expected y -0.180 0.180 1.760 3.600 um",
     "pSD edges", "y -0.180 0.180 1.765 3.600 um"),
    ("pin_narrow", "pin A: off track, no x track with a Via1 landing (nearest track 0.480 um, "
                   "pin spans 0.380..0.585 um", "pin A", "track 0.480 um, no room"),
    ("pin_between", "pin A: off track, covers no x track (nearest track 0.960 um, pin spans 0.985..1.195 um",
     "pin A", "on no track, nearest 0.960 um"),
    ("gate", "gate: not a rectangle, 6 corners (x 1.235..1.500 um, y 0.500..1.200 um)", "gates", "1 gate, 0 rectangles"),
])
def test_one_step_past_a_limit(cases, tmp_path, case, words, figure, measured):
    result = deck("--library", "cases", "--gds", cases / f"{case}.gds", "--out", tmp_path / "out.txt")
    assert result.returncode == 1, result.stdout + result.stderr
    lines = findings(result.stdout)
    assert len(lines) == 1, lines
    assert lines[0].startswith(f"case_{case} {words}"), lines[0]
    assert f"case_{case}: 1 violation" in result.stdout
    assert result.stdout.splitlines()[-1] == "template cases: 1 cell, 0 clean, 1 violation"

    # Mark the one figure past its limit in the table
    table = figures(result.stdout, f"case_{case}")
    assert [name for name, row in table.items() if row[2] == "violation"] == [figure]
    assert table[figure][0] == measured


def test_several_files_and_a_sample(cases, tmp_path):
    result = deck("--library", "cases", "--gds", cases / "height.gds", cases / "clean.gds",
                  "--gds", cases / "gate.gds", "--cells", "case_gate,case_clean", "--out", tmp_path / "out.txt")
    assert result.returncode == 1, result.stderr
    cells = [line.split(":")[0] for line in result.stdout.splitlines() if line.startswith("case_")]
    assert cells == ["case_clean", "case_gate"]
    assert result.stdout.splitlines()[-1] == "template cases: 2 cells, 1 clean, 1 violation"


# Compare the reports of both GDS orders

def test_report_does_not_depend_on_order(cases, tmp_path):
    forward, reverse = cases / "pairs_forward.gds", cases / "pairs_reverse.gds"
    assert forward.read_bytes() != reverse.read_bytes()
    reports = []
    for source in (forward, reverse):
        shutil.copy(source, tmp_path / "pairs.gds")
        result = deck("--library", "pairs", "--gds", "pairs.gds", "--table", TABLE, "--out", "pairs.txt", cwd=tmp_path)
        assert result.returncode == 1, result.stderr
        reports.append((tmp_path / "pairs.txt").read_bytes())
    assert reports[0] == reports[1]
    lines = findings(reports[0].decode())
    assert len(lines) == 4
    assert lines[0].startswith("case_pair_gates gate: not a rectangle, 6 corners (x 1.235..1.500 um, y 0.500")
    assert lines[1].startswith("case_pair_gates gate: not a rectangle, 6 corners (x 1.235..1.500 um, y 1.700")
    assert lines[2].startswith("case_pair_pins pin A: off track, covers no x track")
    assert lines[3].startswith("case_pair_pins pin B: off track, no x track with a Via1 landing")


# Refuse what cannot be checked

@pytest.mark.parametrize("gds, extra, words", [
    ("garbled.gds", [], "garbled.gds: cannot be read as GDS"),
    ("empty.gds", [], "empty.gds: cannot be read as GDS"),
    ("missing.gds", [], "missing.gds: no such file"),
    ("no_boundary.gds", [], "cell case_no_boundary: no prBoundary.boundary (189/4) shape"),
    ("no_metal.gds", [], "cell case_no_metal: no Metal1 (8/0) shape"),
    ("clean.gds", ["--cells", "case_clean,case_absent"], "no cell named case_absent"),
    ("clean.gds", ["--table", "{cases}/table_missing_key.yaml"], "measured.rail_width_um: missing key"),
    ("clean.gds", ["--cells", "case_clean,"], "--cells 'case_clean,': empty cell name"),
    ("clean.gds", ["--gds", "{cases}/clean.gds"], "cell case_clean is in more than one GDS"),
    ("clean.gds", ["--library", "bad/name"], "--library 'bad/name': not a library name"),
])
def test_refuses(cases, tmp_path, gds, extra, words):
    out = tmp_path / "out.txt"
    out.write_text("old report\n")
    extra = [word.format(cases=cases) for word in extra]
    library = [] if "--library" in extra else ["--library", "cases"]
    result = deck(*library, "--gds", cases / gds, "--out", out, *extra)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "error: " in result.stderr and words in result.stderr, result.stderr
    assert not out.exists() or "--library" in extra


# Check the real cells

def draw_th23(generator, folder, environment=None):
    gds = folder / "TH23_1.gds"
    run = subprocess.run([sys.executable, str(generator), "--table", str(TABLE), "--gds", str(gds),
                          "--nodes", str(folder / "TH23_1.nodes.yaml")],
                         capture_output=True, text=True, cwd=ROOT, env=environment)
    assert run.returncode == 0, run.stderr
    return gds


def test_th23_is_clean(tmp_path):
    print("drawing TH23_1")
    gds = draw_th23(ROOT / "cells/TH23_1/TH23_1.py", tmp_path)
    result = deck("--library", "lullgate", "--gds", gds, "--out", tmp_path / "out.txt")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "TH23_1: clean" in result.stdout


def test_planted_fault_is_caught(tmp_path):
    copy = tmp_path / "copy"
    (copy / "cells/TH23_1").mkdir(parents=True)
    shutil.copy(ROOT / "cells/TH23_1/TH23_1.py", copy / "cells/TH23_1/TH23_1.py")
    header = PATCH.read_text().split("\ndiff ", 1)[0]
    assert "deliberate test bug" in header.lower()

    # Apply the patch to the copy
    print("patching a copy of cells/TH23_1/TH23_1.py")
    applied = subprocess.run(["patch", "-p1", "--forward", "-d", str(copy), "-i", str(PATCH)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert "FAILED" not in applied.stdout and "fuzz" not in applied.stdout, applied.stdout

    # Draw the patched cell and run the deck
    gds = draw_th23(copy / "cells/TH23_1/TH23_1.py", tmp_path)
    result = deck("--library", "lullgate", "--gds", gds, "--out", tmp_path / "out.txt")
    assert result.returncode == 1, result.stdout + result.stderr
    lines = findings(result.stdout)
    assert len(lines) == 1 and "TH23_1 pin C: off track" in lines[0], lines


# Summarise the kit

def test_summary_groups_by_rule(cases, tmp_path):
    summary = tmp_path / "summary.txt"
    result = deck("--library", "pairs", "--gds", cases / "pairs_forward.gds", "--out", tmp_path / "out.txt",
                  "--summary", summary)
    assert result.returncode == 1, result.stderr
    lines = summary.read_text().splitlines()
    assert "generated by `make kit-report`" in lines[0] and lines[1].startswith("# Command: python3 -m")
    assert "template pairs: 2 cells, 0 clean, 4 violations in 2 cells" in lines
    assert "Pins that cover no x track (1 pin in 1 cell):" in lines
    assert "Pins that cover a track without room for a Via1 landing (1 pin in 1 cell):" in lines
    assert "Gates that are not rectangles (1 cell):" in lines
    assert any(line.split() == ["case_pair_pins", "A"] for line in lines)


def test_committed_kit_report_matches_kit(tmp_path):
    kit_gds = kit.path("gds")
    summary = tmp_path / "summary.txt"
    result = deck("--library", kit.LIBRARY, "--gds", kit_gds, "--out", tmp_path / "out.txt", "--summary", summary)
    assert result.returncode == 1, result.stderr

    def body(text):
        return [line for line in text.splitlines() if not line.startswith("#")]

    committed = (ROOT / "doc/reports/template-sg13g2_stdcell.txt").read_text()
    assert body(summary.read_text()) == body(committed), "run make kit-report and commit the report"
