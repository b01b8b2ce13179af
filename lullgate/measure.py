"""Kit row measurement"""

import collections
import json
import math
import os
import pathlib
import sys

import klayout.db as db

from lullgate import cli, kit, table
from lullgate.kit import LAYERS

RAIL_LAYERS = ("Metal1", "Metal2")
SUPPLY_NAMES = ("VDD", "VSS")
RAILS = ("VSS", "VDD")

# A lone odd cell must not collapse the site grid, and cells that happen to be
# an even number of sites wide must not double it.
SITE_SHARE = 0.9

HEADER = (
    "# Rule table of lullgate-decks for IHP SG13G2\n"
    "# The measured and kit sections are written by `python3 -m lullgate.measure`;"
    " never edit them by hand.\n"
)

NOTES = {
    "row_height_um": "Height of the prBoundary box",
    "site_width_um": "Largest grid that the cell widths are multiples of (spread: each cell's own grid)",
    "rail_layer": "Layer of the full-width rails touching y = 0 and y = height",
    "rail_width_um": "Width of the full-width rail band",
    "vss_rail_centre_um": "Centre of the rail band at y = 0",
    "vdd_rail_centre_um": "Centre of the rail band at y = height",
    "tap_height_um": "Height of the full-width Activ strip through each rail centre",
    "nwell_bottom_um": "Lower edge of NWell where it crosses the left and right boundary",
    "nwell_side_overhang_um": "NWell past the left and right boundary",
    "nwell_top_um": "Upper edge of NWell where it crosses the left and right boundary",
    "psd_edges_um": "Sorted y of every pSD edge",
    "psd_side_overhang_um": "pSD past the left and right boundary",
    "pin_track_pitch_um": "Signal pins with a Via1 landing centred on x = offset + k * pitch",
    "pin_track_offset_um": "Offset of those tracks from the cell origin",
}


class MeasureError(table.TableError):
    """An input that the measurement cannot use."""


class Split(tuple):
    """Two sides of one cell that disagree, counted apart from any single value."""

    def key(self):
        (first, first_side), (second, second_side) = self
        return (f"{table.format_number(first)} at {first_side}, "
                f"{table.format_number(second)} at {second_side}")


def progress(message):
    print(f"measure: {message}", file=sys.stderr, flush=True)


def sides(first, second, names):
    if first == second:
        return first
    return Split(((first, names[0]), (second, names[1])))


# Read the inputs

def read_rules(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: is not valid JSON ({error})") from None
    rules = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(rules, dict):
        raise MeasureError(f"{path}: drc_rules: missing or not a mapping")

    # Copy the required rules
    copied = {}
    for name in table.REQUIRED_RULES:
        if name not in rules:
            raise MeasureError(f"{path}: drc_rules.{name}: required rule is missing")
        value = rules[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise MeasureError(f"{path}: drc_rules.{name}: {value!r} is not a number")
        copied[name] = value
    return copied


def read_layout(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"{path}: cannot be read as GDS ({' '.join(str(error).split())})") from None
    cells = list(layout.top_cells())
    if not cells:
        raise MeasureError(f"{path}: holds no cells")
    return layout, cells


# Measure shapes

def full_width_band(region, left, right, y):
    """Return (bottom, top) of the stretch through y where region spans left..right, or None."""
    if region.is_empty():
        return None
    box = region.bbox()
    strip = db.Box(left, box.bottom, right, box.top)
    gaps = db.Region(strip) - region
    spans = sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in gaps.each_merged())

    # Walk the covered stretches between the gaps
    start = box.bottom
    for low, high in spans + [(box.top, box.top)]:
        if low > start and start <= y <= low:
            return start, low
        start = max(start, high)
    return None


def vertical_span(region, x, y):
    """Return (bottom, top) of the region on the line through x that contains y, or None."""
    if region.is_empty():
        return None
    box = region.bbox()
    if not box.left <= x < box.right:
        return None
    cut = region & db.Region(db.Box(x, box.bottom, x + 1, box.top))
    for polygon in cut.each_merged():
        span = polygon.bbox()
        if span.bottom <= y <= span.top:
            return span.bottom, span.top
    return None


def lands_via(polygon, x, margin_x, margin_y):
    """True when a Via1 landing centred on x fits inside the pin polygon."""
    box = polygon.bbox()
    strip = db.Box(x - margin_x, box.bottom, x + margin_x, box.top)
    gaps = db.Region(strip) - db.Region(polygon)
    spans = sorted((gap.bbox().bottom, gap.bbox().top) for gap in gaps.each_merged())

    # Look for a fully covered stretch tall enough
    start = box.bottom
    for low, high in spans + [(box.top, box.top)]:
        if low - start >= 2 * margin_y:
            return True
        start = max(start, high)
    return False


def on_track(polygon, pitch, offset, margin_x, margin_y):
    """True when a Via1 landing fits on a track, with its end enclosure along y or, turned, along x."""
    box = polygon.bbox()
    for across, along in ((margin_x, margin_y), (margin_y, margin_x)):
        first = math.ceil((box.left + across - offset) / pitch)
        last = math.floor((box.right - across - offset) / pitch)
        if any(lands_via(polygon, offset + k * pitch, across, along) for k in range(first, last + 1)):
            return True
    return False


# Measure one cell

def measure_cell(layout, cell):
    """Return the cell's quantities in dbu, its width and its signal pin polygons."""

    def region(name):
        layer = layout.find_layer(*LAYERS[name])
        if layer is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(layer))

    # Read the boundary
    boundary = region("prBoundary.boundary").merged()
    if boundary.is_empty():
        raise MeasureError(f"cell {cell.name}: no prBoundary (189/4) shape")
    if boundary.count() != 1 or not boundary[0].is_box():
        raise MeasureError(f"cell {cell.name}: prBoundary (189/4) is not one rectangle")
    frame = boundary.bbox()

    # Work from the boundary's lower left corner
    shift = db.Trans(-frame.left, -frame.bottom)
    width, height = frame.width(), frame.height()
    found = {}

    def local(name):
        return region(name).transformed(shift)

    # Find the rails
    for layer_name in RAIL_LAYERS:
        shapes = local(layer_name)
        vss = full_width_band(shapes, 0, width, 0)
        vdd = full_width_band(shapes, 0, width, height)
        if vss and vdd:
            break
    else:
        raise MeasureError(f"cell {cell.name}: no rails found (no full-width "
                           f"{' or '.join(RAIL_LAYERS)} shape touching y = 0 and y = height)")
    vss_centre = (vss[0] + vss[1]) / 2
    vdd_centre = (vdd[0] + vdd[1]) / 2
    found["row_height_um"] = height
    found["rail_layer"] = layer_name
    found["rail_width_um"] = sides(vss[1] - vss[0], vdd[1] - vdd[0], RAILS)
    found["vss_rail_centre_um"] = vss_centre
    found["vdd_rail_centre_um"] = vdd_centre

    # Measure the taps under the rails
    activ = local("Activ")
    taps = [full_width_band(activ, 0, width, centre) for centre in (vss_centre, vdd_centre)]
    for tap, supply in zip(taps, RAILS):
        if tap is None:
            raise MeasureError(f"cell {cell.name}: no full-width Activ tap through the {supply} rail")
    found["tap_height_um"] = sides(taps[0][1] - taps[0][0], taps[1][1] - taps[1][0], RAILS)

    # Measure NWell at the sides
    nwell = local("NWell")
    spans = [vertical_span(nwell, 0, vdd_centre), vertical_span(nwell, width - 1, vdd_centre)]
    for span, side in zip(spans, ("left", "right")):
        if span is None:
            raise MeasureError(f"cell {cell.name}: no NWell under the VDD rail at the {side} boundary")
    found["nwell_bottom_um"] = sides(spans[0][0], spans[1][0], ("left", "right"))
    found["nwell_top_um"] = sides(spans[0][1], spans[1][1], ("left", "right"))
    found["nwell_side_overhang_um"] = sides(-nwell.bbox().left, nwell.bbox().right - width,
                                            ("left", "right"))

    # Measure pSD
    psd = local("pSD").merged()
    if psd.is_empty():
        raise MeasureError(f"cell {cell.name}: no pSD (14/0) shape")
    edges = set()
    for polygon in psd.each():
        edges.update(point.y for point in polygon.each_point_hull())
        for hole in range(polygon.holes()):
            edges.update(point.y for point in polygon.each_point_hole(hole))
    edges = sorted(edges)
    found["psd_edges_um"] = tuple(edges)
    found["psd_side_overhang_um"] = sides(-psd.bbox().left, psd.bbox().right - width,
                                          ("left", "right"))

    # Collect the signal pins
    texts = []
    text_layer = layout.find_layer(*LAYERS["Metal1.text"])
    if text_layer is not None:
        for text in db.Texts(cell.begin_shapes_rec(text_layer)).transformed(shift).each():
            texts.append((text.string, db.Point(text.x, text.y)))
    pins, unlabelled = [], 0
    for polygon in local("Metal1.pin").each_merged():
        names = {name for name, point in texts if polygon.inside(point)}
        if not names:
            unlabelled += 1
        elif names - set(SUPPLY_NAMES):
            pins.append(polygon)
    return found, width, pins, unlabelled


# Count the samples

def tally(samples):
    """Return the mode and the counts. Ties go to the smaller value, so cell order cannot matter."""
    counts = collections.Counter(samples)
    single = [value for value in counts if not isinstance(value, Split)]
    if not single:
        return None, counts
    best = min(single, key=lambda value: (-counts[value], value))
    return best, counts


def site_grid(widths):
    """Return the largest grid that at least SITE_SHARE of the widths are multiples of."""
    candidates = set()
    for width in widths:
        for d in range(1, math.isqrt(width) + 1):
            if width % d == 0:
                candidates.update((d, width // d))
    for grid in sorted(candidates, reverse=True):
        if sum(width % grid == 0 for width in widths) >= SITE_SHARE * len(widths):
            return grid
    return 1


def to_um(value, dbu):
    if isinstance(value, Split):
        return Split(((to_um(v, dbu), side) for v, side in value))
    if isinstance(value, tuple):
        return [to_um(v, dbu) for v in value]
    if isinstance(value, str):
        return value
    return round(value * dbu, 6)


def counted_entry(key, samples, dbu):
    best, counts = tally(samples)
    splits = [count for value, count in counts.items() if isinstance(value, Split)]
    if best is None or (splits and max(splits) > counts[best]):
        raise MeasureError(f"{key}: most cells differ between their two sides, so no single value fits")
    spread = {}
    for value, count in sorted(counts.items(), key=lambda item: (-item[1], str(item[0]))):
        converted = to_um(value, dbu)
        spread[converted.key() if isinstance(converted, Split) else table.spread_key(converted)] = count
    return {"value": to_um(best, dbu), "agree": counts[best], "spread": spread}


def measure(layout, cells, rules):
    dbu = layout.dbu

    # Measure each cell
    per_cell, widths, pins, unlabelled = [], [], [], 0
    for cell in cells:
        found, width, cell_pins, cell_unlabelled = measure_cell(layout, cell)
        per_cell.append(found)
        widths.append(width)
        pins.extend(cell_pins)
        unlabelled += cell_unlabelled
        progress(f"{cell.name}: {to_um(width, dbu)} x {to_um(found['row_height_um'], dbu)} um, "
                 f"{len(cell_pins)} signal pins")
    if unlabelled:
        progress(f"{unlabelled} Metal1 pin shapes carry no label and are not counted as pins")

    # Count each quantity
    site = site_grid(widths)
    section = {"cells": len(cells)}
    for key in ("row_height_um", "site_width_um", "rail_layer", "rail_width_um",
                "vss_rail_centre_um", "vdd_rail_centre_um", "tap_height_um",
                "nwell_bottom_um", "nwell_side_overhang_um", "nwell_top_um",
                "psd_edges_um", "psd_side_overhang_um"):
        if key == "site_width_um":
            samples = [math.gcd(width, site) for width in widths]
        else:
            samples = [found[key] for found in per_cell]
        section[key] = counted_entry(key, samples, dbu)

    # Place the signal pins on tracks
    if not pins:
        raise MeasureError("no signal pins found (Metal1 pin shapes labelled with a signal name)")
    margin_x = round((rules["V1_a"] / 2 + rules["V1_c"]) / dbu)
    margin_y = round((rules["V1_a"] / 2 + rules["V1_c1"]) / dbu)
    counts = {}
    for offset in sorted({0, site // 2}):
        counts[offset] = sum(on_track(pin, site, offset, margin_x, margin_y) for pin in pins)
        progress(f"{counts[offset]} of {len(pins)} signal pins on tracks at "
                 f"{to_um(offset, dbu)} + k * {to_um(site, dbu)} um")
    offset = min(counts, key=lambda value: (-counts[value], value))
    section["pin_track_pitch_um"] = {"value": to_um(site, dbu), "agree": counts[offset], "of": len(pins)}
    section["pin_track_offset_um"] = {"value": to_um(offset, dbu), "agree": counts[offset], "of": len(pins)}
    return section


# Write the table

def render_scalar(value):
    if isinstance(value, str):
        if value.replace("_", "").isalnum() and not value[0].isdigit():
            return value
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(render_scalar(v) for v in value) + "]"
    return table.format_number(value)


def render_measured(section):
    lines = ["measured:"]
    for key in ("generator", "source", "cells"):
        lines.append(f"  {key}: {render_scalar(section[key])}")
    for key, entry in section.items():
        if not isinstance(entry, dict):
            continue
        lines.append(f"  # {NOTES[key]}")
        lines.append(f"  {key}:")
        for field, value in entry.items():
            if field != "spread":
                lines.append(f"    {field}: {render_scalar(value)}")
            elif len(value) <= 4:
                pairs = ", ".join(f"{render_scalar(k)}: {n}" for k, n in value.items())
                lines.append(f"    spread: {{{pairs}}}")
            else:
                lines.append("    spread:")
                lines.extend(f"      {render_scalar(k)}: {n}" for k, n in value.items())
    return "\n".join(lines) + "\n"


def render_kit(section):
    lines = ["kit:"]
    for key in ("generator", "source"):
        lines.append(f"  {key}: {render_scalar(section[key])}")
    lines.append("  rules:")
    lines.extend(f"    {name}: {render_scalar(value)}" for name, value in section["rules"].items())
    return "\n".join(lines) + "\n"


def splice(text, generated):
    """Replace the generated top-level sections of text and keep every other line as it is."""
    lines = text.splitlines(keepends=True)
    if lines and not lines[-1].endswith("\n"):
        lines[-1] += "\n"
    starts = [i for i, line in enumerate(lines)
              if line[:1].isalpha() and ":" in line and not line.startswith("#")]

    # Cut each block short of the comments that lead into the next section
    blocks = {}
    for n, start in enumerate(starts):
        end = starts[n + 1] if n + 1 < len(starts) else len(lines)
        while end > start + 1 and (not lines[end - 1].strip() or lines[end - 1].startswith("#")):
            end -= 1
        blocks[lines[start].split(":", 1)[0].strip()] = (start, end)

    # Replace in place, or insert ahead of the first section
    missing = [name for name in generated if name not in blocks]
    for name in sorted((name for name in generated if name in blocks),
                       key=lambda name: blocks[name][0], reverse=True):
        start, end = blocks[name]
        lines[start:end] = [generated[name]]
    if missing:
        at = starts[0] if starts else len(lines)
        insert = "".join(generated[name] + "\n" for name in missing)
        lines[at:at] = [insert]
    return "".join(lines)


def write_table(path, measured, kit_section):
    path = pathlib.Path(path)
    generated = {"measured": render_measured(measured), "kit": render_kit(kit_section)}
    if path.exists():
        existing = table.read_yaml(path)
        if not isinstance(existing, dict):
            raise MeasureError(f"{path}: exists but is not a mapping of sections, so it is not rewritten")
        text = splice(path.read_text(), generated)
    else:
        if not path.parent.is_dir():
            raise MeasureError(f"{path.parent}: no such folder")
        text = HEADER + "\n" + generated["measured"] + "\n" + generated["kit"]

    # Write beside the table, then rename over it
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)


def main(argv=None):
    parser = cli.parser("lullgate.measure", "Measure the kit's cells into the rule table.")
    parser.add_argument("--gds", required=True, help="kit standard cell GDS")
    parser.add_argument("--rules", required=True, help="kit DRC rule value JSON (drc_rules)")
    parser.add_argument("--out", required=True, help="rule table to write")
    args = parser.parse_args(argv)
    command = (f"python3 -m lullgate.measure --gds {kit.show(args.gds)} "
               f"--rules {kit.show(args.rules)} --out {kit.show(args.out)}")

    # Read the inputs
    progress(f"reading {args.rules}")
    rules = read_rules(args.rules)
    progress(f"reading {args.gds}")
    layout, cells = read_layout(args.gds)
    progress(f"{len(cells)} {'cell' if len(cells) == 1 else 'cells'}, dbu {layout.dbu} um")

    # Measure and check the sections
    measured = {"generator": command, "source": kit.show(args.gds)}
    measured.update(measure(layout, cells, rules))
    kit_section = {"generator": command, "source": kit.show(args.rules), "rules": rules}
    table.check_section("measured", measured)
    table.check_section("kit", kit_section)
    for key, entry in measured.items():
        if isinstance(entry, dict):
            share = f"{entry['agree']} of {entry.get('of', measured['cells'])}"
            progress(f"{key} = {render_scalar(entry['value'])} ({share})")

    # Write the table
    write_table(args.out, measured, kit_section)
    progress(f"wrote the measured and kit sections of {args.out}")
    try:
        table.load(args.out)
        progress(f"{args.out} loads")
    except table.TableError as error:
        progress(f"{args.out} does not load yet: {error}")
    return cli.CLEAN


if __name__ == "__main__":
    cli.main_guard(main)
