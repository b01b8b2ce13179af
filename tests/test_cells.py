"""Cell generators"""

import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest
import yaml

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = sorted(path.name for path in (ROOT / "cells").iterdir() if (path / f"{path.name}.py").is_file())


def schematic_nets(cell):
    """Every net named on a device line of the cell's .subckt."""
    text = (ROOT / "cells" / cell / f"{cell}.spice").read_text()
    body = re.search(rf"^\.subckt\s+{cell}\s+(.*?)^\.ends", text, re.M | re.S | re.I)
    assert body, f"{cell}: no .subckt {cell} in the schematic"
    lines = body.group(1).replace("\n+", " ").splitlines()
    ports = lines[0].split()
    nets = set(ports)
    for line in lines[1:]:
        words = line.split()
        if words and words[0][0].upper() in "XM":
            nets.update(words[1:5])
    return ports, nets


def generate(cell, folder, table=ROOT / "rules/sg13g2_ncl.yaml"):
    gds, nodes = folder / f"{cell}.gds", folder / f"{cell}.nodes.yaml"
    run = subprocess.run([sys.executable, str(ROOT / "cells" / cell / f"{cell}.py"), "--table", str(table),
                          "--gds", str(gds), "--nodes", str(nodes)], capture_output=True, text=True, cwd=ROOT)
    return run, gds, nodes


@pytest.mark.parametrize("cell", CELLS)
def test_nodes_are_schematic_nets(cell, tmp_path):
    print(f"drawing {cell}")
    run, gds, nodes = generate(cell, tmp_path)
    assert run.returncode == 0, run.stderr
    record = yaml.safe_load(nodes.read_text())
    ports, nets = schematic_nets(cell)
    internal = nets - set(ports)
    named = set(record["nodes"])
    assert named <= nets, f"{cell}: nodes.yaml names {sorted(named - nets)}, which the schematic lacks"
    assert internal <= named, f"{cell}: internal nets {sorted(internal - named)} have no point in nodes.yaml"
    for pair in record["critical_pairs"]:
        assert set(pair) <= nets, f"{cell}: critical pair {pair} is not two nets of the schematic"


@pytest.mark.parametrize("cell", CELLS)
def test_node_points_lie_on_metal_or_diffusion(cell, tmp_path):
    run, gds, nodes = generate(cell, tmp_path)
    assert run.returncode == 0, run.stderr
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    shapes = db.Region()
    for layer in ((8, 0), (1, 0)):
        shapes += db.Region(top.shapes(layout.layer(*layer)))
    for net, entry in yaml.safe_load(nodes.read_text())["nodes"].items():
        x, y = entry["at_um"]
        point = db.Box(round(x * 1000) - 1, round(y * 1000) - 1, round(x * 1000) + 1, round(y * 1000) + 1)
        assert not (db.Region(point) & shapes).is_empty(), f"{cell}: node {net} at ({x}, {y}) is on no Metal1 or Activ"


@pytest.mark.parametrize("cell", CELLS)
def test_generator_refuses_a_broken_table(cell, tmp_path):
    text = (ROOT / "rules/sg13g2_ncl.yaml").read_text()
    broken = tmp_path / "broken.yaml"
    broken.write_text(re.sub(r"^(\s+)row_height_um:", r"\1row_height_typo:", text, count=1, flags=re.M))
    run, gds, nodes = generate(cell, tmp_path, broken)
    assert run.returncode == 2, run.stderr
    assert "row_height" in run.stderr
    assert not gds.exists()


def test_generator_refuses_a_missing_table(tmp_path):
    run, gds, _ = generate(CELLS[0], tmp_path, tmp_path / "nokit.yaml")
    assert run.returncode == 2
    assert "nokit.yaml" in run.stderr
