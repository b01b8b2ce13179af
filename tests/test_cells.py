"""Cell generators"""

import importlib.util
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


def test_generator_refuses_a_zero_gate_width(tmp_path):
    text = (ROOT / "rules/sg13g2_ncl.yaml").read_text()
    zero = tmp_path / "zero.yaml"
    zero.write_text(re.sub(r"^(\s+)Gat_a: .*$", r"\1Gat_a: 0", text, count=1, flags=re.M))
    run, gds, _ = generate("TH23_1", tmp_path, zero)
    print(run.stderr)
    assert run.returncode == 2
    assert "kit.rules.Gat_a: 0 is not allowed" in run.stderr and "empty" not in run.stderr
    assert not gds.exists()


@pytest.mark.parametrize("cell", CELLS)
def test_devices_keep_the_side_margin(cell, tmp_path):
    run, gds, _ = generate(cell, tmp_path)
    assert run.returncode == 0, run.stderr
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    boundary = db.Region(top.shapes(layout.layer(189, 4))).bbox()
    rules = yaml.safe_load((ROOT / "rules/sg13g2_ncl.yaml").read_text())
    margin = round(rules["own"]["side_margin_um"]["value"] * 1000)

    # Leave out the ties under the rails, which run the whole width
    tie = round(rules["measured"]["tap_height_um"]["value"] * 500)
    devices = db.Region(top.shapes(layout.layer(1, 0))) & db.Region(db.Box(boundary.left, tie, boundary.right, boundary.top - tie))
    print(f"{cell}: Activ {devices.bbox().left - boundary.left} nm from the left, {boundary.right - devices.bbox().right} nm from the right")
    assert devices.bbox().left - boundary.left >= margin
    assert boundary.right - devices.bbox().right >= margin


# Refuse device sizes in the generators

def generator(cell):
    """The generator of a cell as a module, so that a test can change its device sizes."""
    spec = importlib.util.spec_from_file_location(f"generator_{cell}", ROOT / "cells" / cell / f"{cell}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("cell", ["TH23_1", "TH22_1"])
@pytest.mark.parametrize("constant, value, words", [
    ("KEEPER_L", -1.0, "KEEPER_L = -1.0 um is not a device length: it must be at least Gat_a = 0.13 um"),
    ("KEEPER_L", 0.0, "KEEPER_L = 0.0 um is not a device length: it must be at least Gat_a = 0.13 um"),
    ("KEEPER_L", 0.125, "KEEPER_L = 0.125 um is not a device length"),
    ("KEEPER_W", 0.145, "KEEPER_W = 0.145 um is not a device width: it must be at least Act_a = 0.15 um"),
    ("NMOS_W", 0.145, "NMOS_W = 0.145 um is not a device width: it must be at least Act_a = 0.15 um"),
])
def test_generator_refuses_a_device_size(cell, constant, value, words, monkeypatch):
    from lullgate import celement
    from lullgate import table as rule_table
    from lullgate.layout import LayoutError

    module = generator(cell)
    owner = module if hasattr(module, constant) else celement
    monkeypatch.setattr(owner, constant, value)
    print(f"{cell}: {constant} = {value} in {owner.__name__}")
    with pytest.raises(LayoutError) as error:
        module.draw(rule_table.load())
    assert str(error.value).startswith(f"{cell}: {words}"), str(error.value)


def test_generator_refuses_an_nmos_too_wide_for_its_row(monkeypatch):
    from lullgate import table as rule_table
    from lullgate.layout import LayoutError

    module = generator("TH23_1")
    monkeypatch.setattr(module, "NMOS_W", 0.755)
    with pytest.raises(LayoutError, match="TH23_1: an NMOS 0.755 um wide starts at 0.475 um"):
        module.draw(rule_table.load())
