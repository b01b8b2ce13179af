#!/usr/bin/env python3
"""Kit measurement test inputs"""
# This script generates test inputs. It writes small GDS files and DRC rule JSON
# files into the folder given as its argument, for tests/test_measure.py.

import json
import pathlib
import sys

import klayout.db as db

BOUNDARY = (189, 4)
ACTIV = (1, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)

# Kit-like rule values (um) for every rule the measurement copies
RULES = {
    "grid": 0.005, "Act_a": 0.15, "Act_b": 0.21, "Gat_a": 0.13, "Gat_b": 0.18,
    "Gat_c": 0.18, "Gat_d": 0.07, "Cnt_a": 0.16, "Cnt_b": 0.18, "Cnt_c": 0.07,
    "Cnt_d": 0.07, "Cnt_e": 0.14, "Cnt_f": 0.11, "Cnt_g1": 0.09, "Cnt_g2": 0.09,
    "M1_a": 0.16, "M1_b": 0.18, "M1_c": 0.0, "M1_c1": 0.05, "M1_d": 0.09,
    "NW_c": 0.31, "NW_d": 0.31, "NW_e": 0.24, "NW_f": 0.24, "pSD_c": 0.18,
    "pSD_c1": 0.03, "pSD_d": 0.18, "pSD_i": 0.3, "pSD_j": 0.3, "V1_a": 0.19,
    "V1_c": 0.01, "V1_c1": 0.05, "Act_d": 0.122, "Gat_e": 0.09, "pSD_a": 0.31,
    "pSD_b": 0.31, "pSD_k": 0.25, "Act_c": 0.23, "Mn_a": 0.2, "Mn_b": 0.21, "Mn_c": 0.005,
    "Mn_d": 0.144, "V1_b": 0.22,
}

# Signal pins (dbu) around the tracks at x = 480 and x = 240
PIN_ON_TRACK = (375, 1000, 585, 1290)       # exactly 0.105 either side of x = 0.48 and 0.29 tall
PIN_SHORT = (375, 2000, 585, 2289)          # 1 nm short of the Via1 landing height
PIN_NARROW = (376, 1000, 585, 1290)         # 1 nm short of the Via1 landing on the left
PIN_HALF_TRACK = (135, 2000, 345, 2400)     # lands only on x = 0.24
PIN_L_SHAPE = [(820, 600), (1100, 600), (1100, 800), (1065, 800), (1065, 1500), (820, 1500)]


def box(layout, cell, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(db.Box(left, bottom, right, top))


def pin(layout, cell, name, shape):
    polygon = db.Polygon([db.Point(x, y) for x, y in shape]) if isinstance(shape, list) \
        else db.Polygon(db.Box(*shape))
    cell.shapes(layout.layer(*METAL1)).insert(polygon)
    cell.shapes(layout.layer(*METAL1_PIN)).insert(polygon)
    centre = polygon.bbox().center()
    if isinstance(shape, list):
        centre = db.Point(shape[0][0] + 100, shape[0][1] + 100)
    cell.shapes(layout.layer(*METAL1_TEXT)).insert(db.Text(name, db.Trans(centre)))


def draw_cell(layout, name, width, height=3780, pins=(), boundary=True, rails=True,
              nwell_step=False, nwell_right=240, psd_notch=False):
    """Draw one row cell in the way the kit draws its own."""
    cell = layout.create_cell(name)

    # Boundary and rails with a finger each
    if boundary:
        box(layout, cell, BOUNDARY, 0, 0, width, height)
    if rails:
        finger = (width - 260, width - 100)
        rail = db.Region(db.Box(0, -220, width, 220)) + db.Region(db.Box(finger[0], 220, finger[1], 900))
        rail += db.Region(db.Box(0, height - 220, width, height + 220))
        rail += db.Region(db.Box(finger[0], 2600, finger[1], height - 220))
        cell.shapes(layout.layer(*METAL1)).insert(rail.merged())
        for label, y in (("VSS", 0), ("VDD", height)):
            box(layout, cell, METAL1_PIN, 0, y - 220, width, y + 220)
            cell.shapes(layout.layer(*METAL1_TEXT)).insert(db.Text(label, db.Trans(width // 2, y)))
    else:
        box(layout, cell, METAL1, 0, -220, width - 10, 220)
        box(layout, cell, METAL1, 0, height - 220, width, height + 220)

    # Taps and one device strip
    box(layout, cell, ACTIV, 0, -150, width, 150)
    box(layout, cell, ACTIV, 0, height - 150, width, height + 150)
    box(layout, cell, ACTIV, 310, 590, width - 100, 1330)

    # Wells and implants
    box(layout, cell, NWELL, -240, 1750, width + nwell_right, height + 390)
    if nwell_step:
        box(layout, cell, NWELL, 300, 1600, width - 300, 1750)
    box(layout, cell, PSD, -70, -180, width + 70, 180)
    box(layout, cell, PSD, -70, 1760, width + 70, 3600)
    if psd_notch:
        box(layout, cell, PSD, 300, 1660, width - 300, 1760)

    for label, shape in pins:
        pin(layout, cell, label, shape)
    return cell


def write_gds(path, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, options in cells:
        draw_cell(layout, name, **options)
    layout.write(str(path))


CELLS = [
    ("case_inv", {"width": 960, "pins": [("A", PIN_ON_TRACK), ("Y", PIN_SHORT)]}),
    ("case_nand", {"width": 1440, "nwell_step": True, "psd_notch": True,
                   "pins": [("A", PIN_NARROW), ("B", PIN_HALF_TRACK), ("Y", PIN_L_SHAPE)]}),
    ("case_fill", {"width": 480, "nwell_right": 300}),
]


def rows(heights):
    return [(f"case_row{i}", {"width": 960, "height": h, "pins": [("A", PIN_ON_TRACK)]})
            for i, h in enumerate(heights)]


def main(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Write the cell libraries
    write_gds(folder / "cells.gds", CELLS)
    write_gds(folder / "cells_reversed.gds", CELLS[::-1])
    for name, heights in (("taller", (3500, 3780, 3780)), ("shorter", (3900, 3780, 3780)),
                          ("tie", (3500, 3780))):
        write_gds(folder / f"{name}.gds", rows(heights))
        write_gds(folder / f"{name}_reversed.gds", rows(heights)[::-1])
    write_gds(folder / "no_boundary.gds", CELLS[:1] + [("case_loose", {"width": 960, "boundary": False})])
    write_gds(folder / "no_rails.gds", [("case_short_rail", {"width": 960, "rails": False})])
    (folder / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a GDS stream\n" * 4)

    # Write the rule files
    (folder / "rules.json").write_text(json.dumps({"drc_rules": dict(RULES, LBE_h="No value")}, indent=1))
    missing = dict(RULES)
    del missing["V1_c1"]
    (folder / "rules_without_V1_c1.json").write_text(json.dumps({"drc_rules": missing}))
    (folder / "rules_garbled.json").write_text('{"drc_rules": {"grid": 0.005,')
    print(f"measure_case: wrote test inputs to {folder}", file=sys.stderr)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: measure_case.py FOLDER")
    main(sys.argv[1])
