"""Review case S2 strike study"""

import importlib.util
import pathlib
import subprocess
import sys

import pytest

from lullgate import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("review_s2_strike", ROOT / "studies/review_s2_strike.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


@pytest.mark.parametrize("threshold, expected", [(7.0, None), (0.05, "< 0.1 fC"), (150.0, "> 100 fC")])
def test_bisection_brackets_the_threshold(monkeypatch, tmp_path, threshold, expected):
    monkeypatch.setattr(study, "upset", lambda corner, state, charge, folder: charge >= threshold)
    value, text = study.critical_charge("tt", "kept", tmp_path)
    if expected:
        assert text == expected
    else:
        low, high = map(float, text.replace(" fC", "").split(" to "))
        assert low < threshold <= high
        assert high / low < 1.02


@pytest.mark.parametrize("low, high, agrees", [(7.0, 7.1, True), (10.5, 10.7, False), (4.0, 4.1, False)])
def test_sweep_cross_check(monkeypatch, tmp_path, low, high, agrees):
    monkeypatch.setattr(study, "upset", lambda corner, state, charge, folder: charge >= 7.05)
    assert study.sweep_agrees("tt", "kept", tmp_path, low, high)[0] is agrees


def test_netlist_without_the_cell_is_refused(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt nokit A B\n.ends\n")
    with pytest.raises(spice.SpiceError, match="no .subckt TH23_1"):
        study.netlist_with_zb(path)


def test_missing_netlist_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "studies/review_s2_strike.py"), "--netlist", str(tmp_path / "none.spice")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "missing" in run.stderr
