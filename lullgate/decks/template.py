"""Row template deck"""

import collections
import math
import sys

import klayout.db as db

from lullgate import cli, kit, measure, table
from lullgate.decks import common
from lullgate.decks.common import DeckError, plural
from lullgate.kit import LAYERS

NEEDED = ("prBoundary.boundary", "Metal1", "NWell", "pSD")

# List the rules in report order
RULES = ("height", "width", "rail", "nwell_bottom", "nwell_step", "psd", "pin_label",
         "pin_no_track", "pin_no_landing", "gate")


# Keep a shorter note for the kit summary with each report line
Finding = collections.namedtuple("Finding", "rule key text note")

# Hold one row of a cell's table of figures
Row = collections.namedtuple("Row", "figure measured expected ok")


def progress(message):
    cli.progress("template", message)


# Convert the row template to database units

class Template:

    def __init__(self, rules, dbu):
        self.dbu = dbu

        def units(value):
            return round(value / dbu)

        value = rules.measured
        self.height = units(value("row_height_um"))
        self.site = units(value("site_width_um"))
        self.rail_width = units(value("rail_width_um"))
        self.rails = (("VSS", units(value("vss_rail_centre_um"))), ("VDD", units(value("vdd_rail_centre_um"))))
        self.nwell_bottom = units(value("nwell_bottom_um"))
        self.psd_edges = [units(y) for y in value("psd_edges_um")]
        self.pitch = units(value("pin_track_pitch_um"))
        self.offset = units(value("pin_track_offset_um"))
        self.margin_x = units(rules.kit("V1_a") / 2 + rules.kit("V1_c"))
        self.margin_y = units(rules.kit("V1_a") / 2 + rules.kit("V1_c1"))
        self.decimals = max(3, len(f"{dbu:.9f}".rstrip("0").split(".")[1]))

    def um(self, value):
        return f"{value * self.dbu:.{self.decimals}f}"

    def span(self, low, high):
        return f"{self.um(low)}..{self.um(high)}"

    def nearest_track(self, x):
        return self.offset + round((x - self.offset) / self.pitch) * self.pitch

    def landing_text(self):
        return f"{self.um(2 * self.margin_x)} by {self.um(2 * self.margin_y)} um landing"

    def landing(self, polygon):
        """(track x, room across, room along, turned) of the roomiest Via1 landing on the pin, or None.

        The room is the metal to spare at each side of the landing and at each end. A turned landing,
        with its end enclosure along x, is taken only when no upright one fits, as measure.on_track does.
        """
        box = polygon.bbox()
        for turned, (across, along) in enumerate(((self.margin_x, self.margin_y), (self.margin_y, self.margin_x))):
            first = math.ceil((box.left + across - self.offset) / self.pitch)
            last = math.floor((box.right - across - self.offset) / self.pitch)
            found = []
            for k in range(first, last + 1):
                x = self.offset + k * self.pitch
                if measure.lands_via(polygon, x, across, along):
                    found.append((x, room(polygon, x, across, along, 0), room(polygon, x, across, along, 1), bool(turned)))
            if found:
                return max(found, key=lambda item: (min(item[1], item[2]), item[1] + item[2], -item[0]))
        return None

    def covered_tracks(self, polygon):
        """Every track line that crosses the polygon, whether or not a via fits there."""
        box = polygon.bbox()
        shape = db.Region(polygon)
        first = -((self.offset - box.left) // self.pitch)
        last = (box.right - self.offset) // self.pitch
        tracks = [self.offset + k * self.pitch for k in range(first, last + 1)]
        return [x for x in tracks if not (shape & db.Region(db.Box(x - 1, box.bottom, x + 1, box.top))).is_empty()]


def room(polygon, x, across, along, direction):
    """The most that the landing can grow, across (direction 0) or along (1), and still fit, in dbu."""
    box = polygon.bbox()
    low, high = 0, max(box.width(), box.height())
    while low < high:
        middle = (low + high + 1) // 2
        grown = (across + middle, along) if direction == 0 else (across, along + middle)
        if measure.lands_via(polygon, x, *grown):
            low = middle
        else:
            high = middle - 1
    return low


# Check one cell

def check_cell(layout, cell, template, source):
    """Return the cell's (rows, findings). Raise DeckError when a layer that the checks need is empty."""
    um, span = template.um, template.span
    findings, rows = [], []

    def region(name):
        layer = layout.find_layer(*LAYERS[name])
        if layer is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(layer))

    def add(rule, key, text, note=None):
        findings.append(Finding(rule, key, text, note or text.split(": ", 1)[1]))

    def row(figure, measured, expected, ok):
        rows.append(Row(figure, measured, expected, ok))

    # Refuse a cell without the layers of the row
    for name in NEEDED:
        if region(name).is_empty():
            raise DeckError(f"{source}: cell {cell.name}: no {name} ({'/'.join(map(str, LAYERS[name]))}) shape")
    boundary = region("prBoundary.boundary").merged()
    if boundary.count() != 1 or not boundary[0].is_box():
        raise DeckError(f"{source}: cell {cell.name}: prBoundary.boundary (189/4) is not one rectangle")

    # Work from the boundary's lower left corner
    frame = boundary.bbox()
    shift = db.Trans(-frame.left, -frame.bottom)
    width, height = frame.width(), frame.height()

    def local(name):
        return region(name).transformed(shift).merged()

    # Check height and width
    row("height", f"{um(height)} um", f"{um(template.height)} um", height == template.height)
    if height != template.height:
        add("height", (), f"height: {um(height)} um, expected {um(template.height)} um "
                          f"(prBoundary y {span(0, height)} um)")
    sites = f"{width // template.site}" if width % template.site == 0 else f"{width / template.site:.2f}"
    row("width", f"{um(width)} um, {sites} sites", f"whole {um(template.site)} um sites", width % template.site == 0)
    if width % template.site:
        nearest = max(1, round(width / template.site))
        add("width", (), f"width: {um(width)} um, expected a multiple of the {um(template.site)} um site "
                         f"(nearest {um(nearest * template.site)} um, prBoundary x {span(0, width)} um)")

    # Find the rails
    metal = local("Metal1")
    half = template.rail_width // 2
    for rank, (name, centre) in enumerate(template.rails):
        band = measure.full_width_band(metal, 0, width, centre)
        expected = (centre - half, centre + template.rail_width - half)
        row(f"{name} rail", f"y {span(*band)} um" if band else "none", f"y {span(*expected)} um", band == expected)
        if band is None:
            add("rail", (rank,), f"{name} rail: no full-width Metal1 through y {um(centre)} um, expected "
                                 f"y {span(*expected)} um ({um(template.rail_width)} um wide)")
        elif band != expected:
            add("rail", (rank,), f"{name} rail: full-width Metal1 at y {span(*band)} um, expected "
                                 f"y {span(*expected)} um ({um(template.rail_width)} um wide "
                                 f"centred on {um(centre)} um)")

    # Read NWell at the sides
    nwell = local("NWell")
    vdd_centre = template.rails[1][1]
    sides, wrong, shown = [], [], []
    for side, x in (("left", 0), ("right", width - 1)):
        found = measure.vertical_span(nwell, x, vdd_centre)
        at = um(0 if side == "left" else width)
        shown.append(f"{side} {um(found[0]) + ' um' if found else 'none'}")
        if found is None:
            wrong.append(f"none under the VDD rail at the {side} side (x {at} um)")
            continue
        sides.append(found[0])
        if found[0] != template.nwell_bottom:
            wrong.append(f"{um(found[0])} um at the {side} side (x {at} um)")
    row("NWell bottom", ", ".join(shown), f"{um(template.nwell_bottom)} um", not wrong)
    if wrong:
        add("nwell_bottom", (), f"NWell bottom: {', '.join(wrong)}, expected {um(template.nwell_bottom)} um")

    # Look for NWell inside, below the lower of the table's and the sides' edges
    floor = min([template.nwell_bottom] + sides)
    lowest = nwell.bbox().bottom
    inside = nwell & db.Region(db.Box(0, lowest, width, floor)) if lowest < floor else db.Region()
    if inside.is_empty():
        row("NWell inside", f"lowest edge {um(lowest)} um", f"none below {um(floor)} um", True)
    else:
        pieces = sorted((polygon.bbox() for polygon in inside.each_merged()),
                        key=lambda box: (box.left, box.bottom, box.right, box.top))
        where = ", ".join(f"x {span(box.left, box.right)} um" for box in pieces)
        row("NWell inside", f"lowest edge {um(inside.bbox().bottom)} um", f"none below {um(floor)} um", False)
        add("nwell_step", (), f"NWell step: steps down inside to {um(inside.bbox().bottom)} um, "
                              f"expected no edge below {um(floor)} um ({where})",
            f"down to {um(inside.bbox().bottom)} um at {where}")

    # Compare the pSD edges
    psd = local("pSD")
    edges = set()
    for polygon in psd.each():
        edges.update(point.y for point in polygon.each_point_hull())
        for hole in range(polygon.holes()):
            edges.update(point.y for point in polygon.each_point_hole(hole))
    edges = sorted(edges)
    row("pSD edges", f"y {' '.join(um(y) for y in edges)} um", f"y {' '.join(um(y) for y in template.psd_edges)} um",
        edges == template.psd_edges)
    if edges != template.psd_edges:
        extra = [y for y in edges if y not in template.psd_edges]
        missing = [y for y in template.psd_edges if y not in edges]
        notes = []
        for y in extra:
            xs = [x for polygon in psd.each() for edge in polygon.each_edge()
                  if edge.p1.y == y == edge.p2.y for x in (edge.p1.x, edge.p2.x)]
            notes.append(f"extra y {um(y)} at x {span(min(xs), max(xs))} um")
        notes.extend(f"missing y {um(y)}" for y in missing)
        add("psd", (), f"pSD edges: y {' '.join(um(y) for y in edges)} um, expected "
                       f"y {' '.join(um(y) for y in template.psd_edges)} um ({', '.join(notes)})",
            "; ".join(part for part in (
                f"extra y {' '.join(um(y) for y in extra)} um" if extra else "",
                f"missing y {' '.join(um(y) for y in missing)} um" if missing else "") if part))

    # Check the signal pins
    texts = []
    text_layer = layout.find_layer(*LAYERS["Metal1.text"])
    if text_layer is not None:
        for text in db.Texts(cell.begin_shapes_rec(text_layer)).transformed(shift).each():
            if text.string not in measure.SUPPLY_NAMES:
                texts.append((text.string, db.Point(text.x, text.y)))
    pin_shapes = list(local("Metal1.pin").each())
    metal_shapes = list(metal.each())
    landing = template.landing_text()
    seen = set()
    for name, point in sorted(texts, key=lambda item: (item[0], item[1].x, item[1].y)):
        label = f"label at {um(point.x)}, {um(point.y)} um"
        under = [shape for shape in pin_shapes if shape.inside(point)]
        if not under:
            row(f"pin {name}", f"{label}, on no pin shape", landing, False)
            add("pin_label", (name, point.x, point.y), f"pin {name}: {label} is on no Metal1 pin shape (8/2)",
                f"{name} (no pin shape)")
            continue
        if not any(shape.inside(point) for shape in metal_shapes):
            row(f"pin {name}", f"{label}, on no Metal1", landing, False)
            add("pin_label", (name, point.x, point.y), f"pin {name}: {label} is on no Metal1 (8/0)",
                f"{name} (no Metal1)")
            continue

        # Land the via on the pin shape, which is all of the pin that the LEF gives a router
        polygon = min(under, key=lambda shape: shape.area())
        if (name, polygon.to_s()) in seen:
            continue
        seen.add((name, polygon.to_s()))
        found = template.landing(polygon)
        if found:
            x, across, along, turned = found
            row(f"pin {name}", f"track {um(x)} um, room {um(across)} side, {um(along)} end"
                               + (" (turned)" if turned else ""), landing, True)
            continue

        # Say whether the pin misses every track line or only lacks room for the landing
        box = polygon.bbox()
        covered = template.covered_tracks(polygon)
        centre = (box.left + box.right) // 2
        nearest = min(covered, key=lambda x: (abs(x - centre), x)) if covered else template.nearest_track(centre)
        where = f"nearest track {um(nearest)} um, pin spans {span(box.left, box.right)} um by " \
                f"{span(box.bottom, box.top)} um, {label}"
        if covered:
            row(f"pin {name}", f"track {um(nearest)} um, no room", landing, False)
            add("pin_no_landing", (name, box.left, box.bottom),
                f"pin {name}: off track, no x track with a Via1 landing ({where})", name)
        else:
            row(f"pin {name}", f"on no track, nearest {um(nearest)} um", landing, False)
            add("pin_no_track", (name, box.left, box.bottom),
                f"pin {name}: off track, covers no x track ({where})", name)

    # Check the gate shapes
    gates = (local("GatPoly") & local("Activ")).merged()
    count = 0
    for polygon in gates.each():
        count += 1
        if polygon.is_box():
            continue
        box = polygon.bbox()
        corners = polygon.num_points_hull() + sum(polygon.num_points_hole(h) for h in range(polygon.holes()))
        add("gate", (box.left, box.bottom, box.right, box.top),
            f"gate: not a rectangle, {corners} corners (x {span(box.left, box.right)} um, "
            f"y {span(box.bottom, box.top)} um)")
    odd = sum(1 for finding in findings if finding.rule == "gate")
    row("gates", f"{plural(count, 'gate')}, {plural(count - odd, 'rectangle')}", "rectangles", not odd)

    findings.sort(key=lambda finding: (RULES.index(finding.rule), finding.key, finding.text))
    return rows, findings


# Write the reports

def table_lines(rows):
    """A cell's figures as aligned columns under a heading line, indented by two spaces."""
    lines = [("Figure", "Measured", "Template", "Verdict")]
    lines += [(row.figure, row.measured, row.expected, "ok" if row.ok else "violation") for row in rows]
    widths = [max(len(line[column]) for line in lines) for column in range(3)]
    return ["  " + "  ".join(word.ljust(width) for word, width in zip(line, widths)) + "  " + line[3] for line in lines]


def render(library, table_path, sources, command, results):
    lines = [f"Template deck report of {library}", f"Table: {table_path}", f"GDS: {' '.join(sources)}",
             f"Command: {command}",
             "Pin room: um of Metal1 to spare at the sides and ends of the roomiest Via1 landing on an x track "
             "(turned: ends along x)"]
    clean = 0
    total = 0
    for name, rows, findings in results:
        lines.append("")
        if findings:
            lines.append(f"{name}: {plural(len(findings), 'violation')}")
        else:
            lines.append(f"{name}: clean")
            clean += 1
        lines.extend(table_lines(rows))
        lines.extend(f"  {name} {finding.text}" for finding in findings)
        total += len(findings)
    lines.append("")
    lines.append(f"template {library}: {plural(len(results), 'cell')}, {clean} clean, "
                 f"{plural(total, 'violation')}")
    return "\n".join(lines) + "\n"


SUMMARY_GROUPS = (
    ("height", "Height differs from the row", "height"),
    ("width", "Width is not a multiple of the site", "width"),
    ("rail", "Rails differ from the template", "rails"),
    ("nwell_bottom", "NWell bottom differs at a side", "NWell bottom at the sides"),
    ("nwell_step", "NWell steps down inside the cell", "NWell inside"),
    ("psd", "pSD edges differ", "pSD edges"),
    ("pin_label", "Pin labels on no pin shape", "pin labels"),
    ("pin_no_track", "Pins that cover no x track", "pins on a track line"),
    ("pin_no_landing", "Pins that cover a track without room for a Via1 landing", "room for Via1 landings"),
    ("gate", "Gates that are not rectangles", "gate shapes"),
)


def render_summary(library, command, report_path, results):
    """Short summary of a kit run, grouped by rule, for doc/reports."""
    total = sum(len(findings) for _, _, findings in results)
    clean = sum(1 for _, _, findings in results if not findings)
    lines = [
        f"# Template deck summary of {library}, generated by `make kit-report`; do not edit.",
        f"# Command: {command}",
        f"# Every finding is listed in {report_path}.",
        "",
        f"template {library}: {plural(len(results), 'cell')}, {clean} clean, "
        f"{plural(total, 'violation')} in {plural(len(results) - clean, 'cell')}",
    ]
    agree = [phrase for rule, _, phrase in SUMMARY_GROUPS
             if not any(finding.rule == rule for _, _, findings in results for finding in findings)]
    if agree:
        lines.append(f"No cell differs in {', '.join(agree[:-1])}{' or ' if len(agree) > 1 else ''}{agree[-1]}.")

    # List one line a cell under each broken rule
    for rule, title, _ in SUMMARY_GROUPS:
        notes = collections.defaultdict(list)
        for name, _, findings in results:
            notes[name].extend(finding.note for finding in findings if finding.rule == rule)
        cells = sorted(name for name in notes if notes[name])
        if not cells:
            continue
        count = sum(len(notes[name]) for name in cells)
        if rule.startswith("pin"):
            heading = f"{title} ({plural(count, 'pin')} in {plural(len(cells), 'cell')}):"
        else:
            heading = f"{title} ({plural(len(cells), 'cell')}):"
        column = max(len(name) for name in cells) + 2
        lines.extend(["", heading])
        lines.extend(f"  {name:<{column}}{' '.join(notes[name]) if rule.startswith('pin') else '; '.join(notes[name])}"
                     for name in cells)
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = common.parser("template", "Check cells against the row template.", cells=True)
    parser.add_argument("--summary", help="also write a short summary grouped by rule")
    arguments = parser.parse_args(argv)
    out, command = common.start("template", arguments, argv)

    # Read the inputs
    rules = table.load(arguments.table)
    progress(f"table {arguments.table} loads")
    names = common.parse_cells(arguments.cells) if arguments.cells is not None else None
    cells = common.read_library(arguments.gds, names, progress)
    progress(f"{plural(len(cells), 'cell')} to check")

    # Check each cell
    templates, results = {}, []
    for name, layout, cell, source in cells:
        template = templates.setdefault(id(layout), Template(rules, layout.dbu))
        rows, findings = check_cell(layout, cell, template, source)
        results.append((name, rows, findings))

    # Write the report
    sources = [kit.show(path) for path in arguments.gds]
    report = render(arguments.library, arguments.table, sources, command, results)
    common.write_text(out, report)
    sys.stdout.write(report)
    progress(f"wrote {out}")
    if arguments.summary:
        common.write_text(arguments.summary, render_summary(arguments.library, command, out, results))
        progress(f"wrote {arguments.summary}")
    return common.verdict(any(findings for _, _, findings in results))


if __name__ == "__main__":
    cli.main_guard(main)
