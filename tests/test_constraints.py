"""Constraint bench"""

import shutil
import subprocess

import pytest

from lullgate import constraints
from lullgate.char import liberty, run, sync
from test_seq_char import ROOT, command, fake_results, garbling_ngspice

TT_LIB = ROOT / "lib/lullgate_tt_1p20V_25C.lib"
FAULT = ROOT / "tests/faults/halved_setup.patch"


def test_bench_without_a_netlist_exits_2(tmp_path):
    done = command("lullgate.constraints", "--lib", str(TT_LIB), "--corner", "tt", "--netlists", str(tmp_path))
    assert done.returncode == 2 and "missing" in done.stderr


def test_bench_with_garbled_ngspice_output_exits_2(tmp_path):
    shutil.copy(ROOT / "cells/RSTSYNC_1/RSTSYNC_1.spice", tmp_path)
    out = sync.assemble("RSTSYNC_1", fake_results("RSTSYNC_1"), run.CORNERS["tt"], 88.9056)
    liberty.write(tmp_path / "x.lib", "x", run.CORNERS["tt"], "test", [out])
    done = command("lullgate.constraints", "--lib", str(tmp_path / "x.lib"), "--corner", "tt", "--cells", "RSTSYNC_1", "--netlists", str(tmp_path),
                   "--build", str(tmp_path / "build"), path=garbling_ngspice(tmp_path))
    assert done.returncode == 2 and "cannot read" in done.stderr


@pytest.mark.parametrize("value, past, short", [(40e-12, 42e-12, 28e-12), (-40e-12, -38e-12, -52e-12)])
def test_offsets_lie_past_and_short_of_the_value(value, past, short):
    found = constraints.offsets(constraints.Check("SYNC2R_1", "setup", 1, "D", (2e-11, 2e-11), value))
    assert found == pytest.approx((past, short))


# A listed point is judged past its value by 5 % of it or 2 ps, whichever is more: 2 ps up to 40 ps either way
@pytest.mark.parametrize("value, past", [(-14e-12, -12e-12), (7e-12, 9e-12), (-40e-12, -38e-12), (40.2e-12, 42.21e-12),
                                         (-51.2e-12, -48.64e-12), (-98e-12, -93.1e-12)])
def test_listed_point_lies_past_the_value_by_the_tolerance(value, past):
    found = constraints.offsets(constraints.Check("SYNC2R_1", "setup", 1, "D", (2.5e-9, 2.5e-9), value, listed=True))
    assert found == (pytest.approx(past),)


@pytest.mark.parametrize("found, ok", [((True,), True), ((False,), False)])
def test_listed_point_passes_when_the_first_stage_does_as_promised(found, ok):
    check = constraints.Check("SYNC2R_1", "setup", 1, "D", (2.5074e-9, 2.5074e-9), -14e-12, listed=True)
    passed, text = constraints.line(check, "tt", list(found))
    assert passed is ok and text.startswith("PASS" if ok else "FAIL") and "(listed)" in text
    with pytest.raises(constraints.BenchError, match="1 offsets"):
        constraints.line(check, "tt", [True, False])


POINTS = """# cell corner type edge slews
SYNC2R_1   tt  setup_rising    rise  2.5074 2.5074
RSTSYNC_1  ss  removal_rising  rise  0.0186 2.5074   # a comment
"""


def test_points_read_a_row_a_line(tmp_path):
    (tmp_path / "points").write_text(POINTS)
    found = constraints.read_points(tmp_path / "points")
    assert [(point.line, point.cell, point.corner, point.kind, point.edge) for point in found] == [
        (2, "SYNC2R_1", "tt", "setup", 1), (3, "RSTSYNC_1", "ss", "removal", 1)]
    assert found[1].slews == pytest.approx((0.0186e-9, 2.5074e-9))


@pytest.mark.parametrize("row, message", [
    ("SYNC2R_1 tt setup_rising rise 2.5074", "six fields"),
    ("SYNC2R_1 tt setup_rising rise 2.5074 2.5074 extra", "six fields"),
    ("TH23_1 tt setup_rising rise 2.5074 2.5074", "not a synchroniser"),
    ("SYNC2R_1 nokit setup_rising rise 2.5074 2.5074", "no corner nokit"),
    ("SYNC2R_1 tt setup_falling rise 2.5074 2.5074", "no timing type"),
    ("SYNC2R_1 tt setup_rising up 2.5074 2.5074", "rise or fall"),
    ("SYNC2R_1 tt setup_rising rise 2.5074 2,5074", "no number"),
    ("SYNC2R_1 tt setup_rising rise 2.5074 2.5074", "the same point as row 2"),
])
def test_garbled_point_fails(tmp_path, row, message):
    (tmp_path / "points").write_text(POINTS + row + "\n")
    with pytest.raises(constraints.BenchError, match=message):
        constraints.read_points(tmp_path / "points")


@pytest.mark.parametrize("text, message", [(None, "cannot read"), ("# nothing but a comment\n", "holds no point")])
def test_missing_or_empty_list_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "points").write_text(text)
    with pytest.raises(constraints.BenchError, match=message):
        constraints.read_points(tmp_path / "points")


def point(cell, kind, edge, slews):
    return constraints.Point(1, cell, "tt", kind, edge, slews)


def test_listed_point_takes_the_value_of_its_grid_point():
    slow = 2.5074e-9
    check = constraints.listed(str(TT_LIB), point("SYNC2R_1", "setup", 1, (slow, 0.0186e-9)))
    table = constraints.tables(str(TT_LIB), "SYNC2R_1")["setup", 1][1]
    assert check.listed and check.pin == "D" and check.slews == pytest.approx((slow, 0.0186e-9))
    assert check.value == next(value for value, *slews in table if slews == pytest.approx([slow, 0.0186e-9]))
    with pytest.raises(constraints.BenchError, match="no grid point at 0.3294 2.5074 ns"):
        constraints.listed(str(TT_LIB), point("SYNC2R_1", "setup", 1, (0.3294e-9, slow)))
    with pytest.raises(constraints.BenchError, match="no rise_constraint of its setup"):
        constraints.listed(str(TT_LIB), point("RSTSYNC_1", "setup", 1, (slow, slow)))


def test_point_of_a_cell_that_the_run_leaves_out_exits_2(tmp_path):
    (tmp_path / "points").write_text(POINTS)
    shutil.copy(ROOT / "cells/RSTSYNC_1/RSTSYNC_1.spice", tmp_path)
    done = command("lullgate.constraints", "--lib", str(TT_LIB), "--corner", "tt", "--cells", "RSTSYNC_1", "--netlists", str(tmp_path),
                   "--points", str(tmp_path / "points"), "--build", str(tmp_path / "build"))
    assert done.returncode == 2 and "this run leaves it out" in done.stderr


@pytest.mark.parametrize("found, ok", [((True, False), True), ((True, True), False), ((False, False), False)])
def test_check_passes_only_when_it_stores_past_and_not_short(found, ok):
    check = constraints.Check("SYNC2R_1", "hold", 0, "D", (2e-11, 2e-11), 3e-11)
    passed, text = constraints.line(check, "tt", list(found))
    assert passed is ok and text.startswith("PASS" if ok else "FAIL")


@pytest.mark.parametrize("sharp, slow, chosen", [(40e-12, 300e-12, (0, 0)), (30e-12, 300e-12, (1, 1))])
def test_check_takes_the_best_resolved_grid_point(tmp_path, sharp, slow, chosen):
    results = fake_results("RSTSYNC_1")
    for key in [key for key in results if key[1] == "constraint"]:
        results[key] = dict(results[key], value=sharp if key[4:] == (0, 0) else slow if key[4:] == (6, 6) else 1e-12)
    liberty.write(tmp_path / "x.lib", "x", run.CORNERS["tt"], "test", [sync.assemble("RSTSYNC_1", results, run.CORNERS["tt"], 88.9056)])
    checks = constraints.stated(str(tmp_path / "x.lib"), "RSTSYNC_1")
    assert [check.kind for check in checks] == ["recovery", "removal"]
    ends = (sync.SLEWS[0], sync.SLEWS[-1])
    assert all(check.slews == (ends[chosen[0]], ends[chosen[1]]) for check in checks)


def test_lib_without_a_constraint_exits_2(tmp_path):
    liberty.write(tmp_path / "x.lib", "x", run.CORNERS["tt"], "test", [sync.assemble("RSTSYNC_1", fake_results("RSTSYNC_1"), run.CORNERS["tt"], 88.9056)])
    text = (tmp_path / "x.lib").read_text().replace("timing_type : removal_rising;", "timing_type : skew_rising;")
    (tmp_path / "x.lib").write_text(text)
    (tmp_path / "RSTSYNC_1.spice").write_text((ROOT / "cells/RSTSYNC_1/RSTSYNC_1.spice").read_text())
    done = command("lullgate.constraints", "--lib", str(tmp_path / "x.lib"), "--corner", "tt", "--cells", "RSTSYNC_1", "--netlists", str(tmp_path))
    assert done.returncode == 2 and "no rise_constraint of its removal" in done.stderr


@pytest.mark.ngspice
def test_halved_setup_fails_the_bench(tmp_path):
    shutil.copytree(ROOT / "lib", tmp_path / "lib")
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    done = command("lullgate.constraints", "--lib", str(tmp_path / TT_LIB.relative_to(ROOT)), "--corner", "tt", "--cells", "SYNC2R_1",
                   "--build", str(tmp_path / "build"))
    assert done.returncode == 1
    failed = [line for line in done.stdout.splitlines() if line.startswith("FAIL")]
    assert failed and all(" setup " in line for line in failed)
