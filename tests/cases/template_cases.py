#!/usr/bin/env python3
"""Template deck test inputs"""
# This script generates test inputs. It writes small GDS cells and a rule table into the
# folder given as its argument, for tests/test_template_deck.py. Each case starts from a
# clean cell drawn with lullgate.layout.Cell and its template(), then changes a few shapes.

import pathlib
import sys

import klayout.db as db
import yaml

from lullgate import table as rule_table
from lullgate.kit import LAYERS
from lullgate.layout import Cell

ROOT = pathlib.Path(__file__).resolve().parents[2]

SITES = 4
GRID = 0.005

# Place pins around the track at x = 0.48 (boxes in um)
PIN_ON_TRACK = (0.375, 1.0, 0.585, 1.29)     # the Via1 landing fits exactly
PIN_NARROW = (0.380, 1.0, 0.585, 1.29)       # one grid step short of the landing on the left
PIN_BETWEEN = (0.985, 2.2, 1.195, 2.49)      # covers no track line at all
PIN_TALL = (0.375, 1.0, 0.585, 1.3)          # one grid step to spare at each end
PIN_FLAT = (0.335, 1.0, 0.625, 1.21)         # only a turned landing fits, exactly

# Span two tracks with one grid step to spare beside the landing on the left one or on the right one
PIN_ROOM_LEFT = (0.365, 1.0, 1.065, 1.29)
PIN_ROOM_RIGHT = (0.375, 1.0, 1.075, 1.29)

# Cross Activ with one poly finger, plus a stub for the L-shaped gate
GATE_ACTIV = (1.0, 0.5, 1.6, 1.2)
GATE_POLY = (1.235, 0.32, 1.365, 1.38)
GATE_STUB = (1.365, 0.5, 1.5, 0.7)


def on_grid(value):
    return round(value / GRID) * GRID


def replace(cell, layer, old, new):
    """Swap one box of the cell for another, both in um."""
    shapes = cell.top.shapes(cell.layer[layer])
    target = db.Box(*(cell.snap(value) for value in old))
    found = [shape for shape in shapes.each() if shape.is_box() and shape.box == target]
    if len(found) != 1:
        raise SystemExit(f"template_cases: {cell.name} has {len(found)} {layer} boxes at {old}")
    shapes.erase(found[0])
    if new is not None:
        cell.box(layer, *new)


def draw(name, table, pins=(("A", PIN_ON_TRACK),), gates=((GATE_POLY,),)):
    cell = Cell(name, table, SITES)
    cell.template()

    # Add signal pins, on a track or not
    for net, box in pins:
        cell.metal(*box)
        if box == PIN_ON_TRACK:
            cell.track_pin(net, *box)
        else:
            left, bottom, right, top = box
            cell.pin(net, *box, label_at=(on_grid((left + right) / 2), on_grid((bottom + top) / 2)))

    # Add gates
    for index, polys in enumerate(gates):
        shift = 1.2 * index
        left, bottom, right, top = GATE_ACTIV
        cell.activ(left, bottom + shift, right, top + shift)
        for left, bottom, right, top in polys:
            cell.poly(left, bottom + shift, right, top + shift)
    return cell


def limit_cases(table):
    """One cell just past each limit of the template, keyed by the rule it breaks."""
    width = SITES * table.measured("site_width_um")
    rail = table.measured("rail_width_um") / 2
    nwell_side = table.measured("nwell_side_overhang_um")
    nwell = (-nwell_side, table.measured("nwell_bottom_um"), width + nwell_side, table.measured("nwell_top_um"))
    psd_side = table.measured("psd_side_overhang_um")
    psd = table.measured("psd_edges_um")
    upper_psd = (-psd_side, psd[2], width + psd_side, psd[3])
    vss_rail = (0, -rail, width, rail)
    vdd = table.measured("vdd_rail_centre_um")
    vdd_rail = (0, vdd - rail, width, vdd + rail)
    height = table.measured("row_height_um")

    cases = {}
    cell = draw("case_height", table)
    replace(cell, "prBoundary.boundary", (0, 0, width, height), (0, 0, width, height + GRID))
    cases["height"] = cell

    # Widen the boundary and both rails, since the label at mid-width would fall off the grid
    cell = draw("case_width", table)
    replace(cell, "prBoundary.boundary", (0, 0, width, height), (0, 0, width + GRID, height))
    for box in (vss_rail, vdd_rail):
        replace(cell, "Metal1", box, (box[0], box[1], box[2] + GRID, box[3]))
    cases["width"] = cell

    cell = draw("case_rail_width", table)
    replace(cell, "Metal1", vss_rail, (0, -rail, width, rail - GRID))
    cases["rail_width"] = cell

    cell = draw("case_rail_centre", table)
    replace(cell, "Metal1", vss_rail, (0, -rail + GRID, width, rail + GRID))
    cases["rail_centre"] = cell

    cell = draw("case_nwell_bottom", table)
    replace(cell, "NWell", nwell, (nwell[0], nwell[1] + GRID, nwell[2], nwell[3]))
    cases["nwell_bottom"] = cell

    # Lower the whole NWell, which must not count as a step inside as well
    cell = draw("case_nwell_low", table)
    replace(cell, "NWell", nwell, (nwell[0], nwell[1] - GRID, nwell[2], nwell[3]))
    cases["nwell_low"] = cell

    cell = draw("case_nwell_step", table)
    cell.box("NWell", 0.5, nwell[1] - GRID, 1.4, nwell[1])
    cases["nwell_step"] = cell

    cell = draw("case_psd_edge", table)
    replace(cell, "pSD", upper_psd, (upper_psd[0], upper_psd[1] + GRID, upper_psd[2], upper_psd[3]))
    cases["psd_edge"] = cell

    cases["pin_narrow"] = draw("case_pin_narrow", table, pins=(("A", PIN_NARROW),))
    cases["pin_between"] = draw("case_pin_between", table, pins=(("A", PIN_BETWEEN),))
    cases["gate"] = draw("case_gate", table, gates=((GATE_POLY, GATE_STUB),))
    return cases


def room_cases(table):
    """Clean cells whose pins leave a known room around the landing."""
    return {name: draw(f"case_{name}", table, pins=(("A", box),)) for name, box in (
        ("pin_tall", PIN_TALL), ("pin_flat", PIN_FLAT), ("pin_room_left", PIN_ROOM_LEFT), ("pin_room_right", PIN_ROOM_RIGHT))}


def write_ordered(path, cells, reverse):
    """Write cells into one GDS, with the cells, layers and shapes in the given or the reverse order."""
    layout = db.Layout()
    layout.dbu = 0.001
    keys = sorted(LAYERS, reverse=reverse)
    for source in (cells[::-1] if reverse else cells):
        target = layout.create_cell(source.name)
        for key in keys:
            layer = layout.layer(*LAYERS[key])
            shapes = list(source.top.shapes(source.layer[key]).each())
            for shape in (shapes[::-1] if reverse else shapes):
                target.shapes(layer).insert(shape)
    layout.write(str(path))


def main(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = rule_table.load(ROOT / "rules/sg13g2_ncl.yaml")

    # Write the clean cell and one cell past each limit
    draw("case_clean", table).write(folder / "clean.gds")
    for name, cell in limit_cases(table).items():
        cell.write(folder / f"{name}.gds")
    for name, cell in room_cases(table).items():
        cell.write(folder / f"{name}.gds")

    # Write two cells with two findings each, in both orders
    pair_pins = draw("case_pair_pins", table, pins=(("B", PIN_NARROW), ("A", PIN_BETWEEN)))
    pair_gates = draw("case_pair_gates", table, gates=((GATE_POLY, GATE_STUB), (GATE_POLY, GATE_STUB)))
    write_ordered(folder / "pairs_forward.gds", [pair_pins, pair_gates], reverse=False)
    write_ordered(folder / "pairs_reverse.gds", [pair_pins, pair_gates], reverse=True)

    # Write inputs that the deck cannot check
    cell = draw("case_no_boundary", table)
    replace(cell, "prBoundary.boundary", (0, 0, SITES * table.measured("site_width_um"), table.measured("row_height_um")), None)
    cell.write(folder / "no_boundary.gds")
    cell = draw("case_no_metal", table)
    cell.top.shapes(cell.layer["Metal1"]).clear()
    cell.write(folder / "no_metal.gds")
    (folder / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a GDS stream\n" * 4)
    (folder / "empty.gds").write_bytes(b"")

    # Drop the rail width from a copy of the table
    data = rule_table.read_yaml(ROOT / "rules/sg13g2_ncl.yaml")
    del data["measured"]["rail_width_um"]
    (folder / "table_missing_key.yaml").write_text(yaml.safe_dump(data, sort_keys=False))
    print(f"template_cases: wrote test inputs to {folder}", file=sys.stderr)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: template_cases.py FOLDER")
    main(sys.argv[1])
