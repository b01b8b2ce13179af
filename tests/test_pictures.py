"""Cell pictures"""

import os
import pathlib
import struct
import subprocess
import sys

import pytest

from lullgate import library, pictures

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLE = ROOT / "rules/sg13g2_ncl.yaml"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("picture_cases")
    subprocess.run([sys.executable, str(ROOT / "tests/cases/template_cases.py"), str(folder)], check=True)
    return folder


def draw(*arguments, environment=None):
    command = [sys.executable, "-m", "lullgate.pictures", *map(str, arguments)]
    print("run:", " ".join(command))
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)


def size_of(png):
    """(width, height) from the PNG header."""
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n", png
    return struct.unpack(">II", data[16:24])


# Draw a cell

def test_draws_a_cell(cases, tmp_path):
    result = draw("--gds", cases / "clean.gds", "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    png = tmp_path / "case_clean.png"
    assert size_of(png) == (252, 438)
    assert png.stat().st_size <= pictures.LIMIT_BYTES
    assert "case_clean: 252 by 438 pixels at 100 per um" in result.stderr


def test_shrinks_to_the_limit(cases, tmp_path, monkeypatch):
    pictures.main(["--gds", str(cases / "clean.gds"), "--out", str(tmp_path / "full")])
    full = (tmp_path / "full/case_clean.png").stat().st_size
    monkeypatch.setattr(pictures, "LIMIT_BYTES", full - 1)
    pictures.main(["--gds", str(cases / "clean.gds"), "--out", str(tmp_path / "small")])
    assert size_of(tmp_path / "small/case_clean.png") == (round(2.52 * 90), round(4.38 * 90))


def test_fails_when_no_scale_fits(cases, tmp_path, monkeypatch):
    monkeypatch.setattr(pictures, "LIMIT_BYTES", 100)
    with pytest.raises(pictures.PictureError, match="no picture under 100 bytes at 20 pixels per um or more"):
        pictures.main(["--gds", str(cases / "clean.gds"), "--out", str(tmp_path)])
    assert not list(tmp_path.iterdir())


# Refuse what cannot be drawn

def test_missing_gds_exits_2(cases, tmp_path):
    result = draw("--gds", cases / "clean.gds", tmp_path / "TH23_1.gds", "--out", tmp_path / "out")
    assert result.returncode == 2, result.stderr
    assert "TH23_1.gds: missing; make cells draws it" in result.stderr
    assert not (tmp_path / "out/case_clean.png").exists()


@pytest.mark.parametrize("gds, words", [
    ("pairs_forward.gds", "2 top cells (case_pair_gates, case_pair_pins), expected one"),
    ("no_boundary.gds", "cell case_no_boundary has no prBoundary.boundary (189/4) shape"),
    ("garbled.gds", "garbled.gds: cannot be read as GDS"),
])
def test_refuses(cases, tmp_path, gds, words):
    result = draw("--gds", cases / gds, "--out", tmp_path)
    assert result.returncode == 2, result.stderr
    assert words in result.stderr, result.stderr
    assert not list(tmp_path.iterdir())


def test_missing_layer_properties_exit_2(cases, tmp_path):
    result = draw("--gds", cases / "clean.gds", "--out", tmp_path / "out", environment=dict(os.environ, PDK_ROOT=str(tmp_path)))
    assert result.returncode == 2
    assert "sg13g2.lyp: missing; pictures needs it" in result.stderr


# Keep the committed pictures small and current

def test_committed_pictures_are_small():
    for name in library.cells():
        png = ROOT / "doc/cells" / f"{name}.png"
        assert png.is_file(), f"{png}: missing, run make pictures"
        assert png.stat().st_size <= pictures.LIMIT_BYTES, png


def test_committed_picture_is_current(tmp_path):
    generator = ROOT / "cells/TH22_1/TH22_1.py"
    gds = tmp_path / "TH22_1.gds"
    print("drawing TH22_1")
    subprocess.run([sys.executable, str(generator), "--table", str(TABLE), "--gds", str(gds),
                    "--nodes", str(tmp_path / "TH22_1.nodes.yaml")], check=True, cwd=ROOT)
    result = draw("--gds", gds, "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "TH22_1.png").read_bytes() == (ROOT / "doc/cells/TH22_1.png").read_bytes(), "run make pictures"
