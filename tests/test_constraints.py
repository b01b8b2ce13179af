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
