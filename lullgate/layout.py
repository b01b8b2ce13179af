"""Layout primitives for lullgate cells"""

import math
import pathlib

import klayout.db as db
import yaml

from lullgate import cli
from lullgate.kit import LAYERS


class LayoutError(cli.CannotRun):
    pass


class Cell:
    """One row cell of the library, drawn in um on the kit's grid."""

    def __init__(self, name, table, sites):
        self.name, self.table, self.sites = name, table, sites
        self.grid = table.kit("grid")
        self.height = table.measured("row_height_um")
        self.width = sites * table.measured("site_width_um")
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*number) for key, number in LAYERS.items()}
        self.pins, self.nodes = {}, {}

    # Devices and their rows

    @staticmethod
    def check_devices(name, table, widths=(), lengths=()):
        """Refuse a device width under Act_a or a channel length under Gat_a, naming the constant."""
        for kind, sizes, rule in (("width", dict(widths), "Act_a"), ("length", dict(lengths), "Gat_a")):
            least = table.kit(rule)
            for key, value in sizes.items():
                number = isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                if not number or value < least - 1e-9:
                    raise LayoutError(f"{name}: {key} = {value!r} um is not a device {kind}: "
                                      f"it must be at least {rule} = {least:g} um")

    @staticmethod
    def rows(name, table, nmos_w, pmos_w):
        """(bottom, top) of the NMOS and of the PMOS diffusion. The PMOS starts NW_c inside the NWell, and the
        NMOS ends where the contact rows of the pads between them are one Metal1 space apart, the upper row
        with an end cap below it."""
        k, measured = table.kit, table.measured
        p_bottom = measured("nwell_bottom_um") + k("NW_c")
        n_top = p_bottom - 2 * (k("Cnt_e") + k("Cnt_a")) - k("M1_c1") - k("M1_b")
        n_bottom, p_top = n_top - nmos_w, p_bottom + pmos_w

        # Keep the gates inside their pSD and clear of the ties under the rails
        psd, tap = measured("psd_edges_um"), measured("tap_height_um") / 2
        tie = max(k("Act_b"), k("Gat_c") + k("Gat_d"))
        lowest = max(psd[1] + max(k("pSD_j"), k("pSD_d")), measured("vss_rail_centre_um") + tap + tie)
        highest = min(psd[3] - max(k("pSD_i"), k("pSD_c")), measured("vdd_rail_centre_um") - tap - tie)
        if n_bottom < lowest - 1e-9:
            raise LayoutError(f"{name}: an NMOS {nmos_w:g} um wide starts at {n_bottom:.3f} um, under the least {lowest:.3f} um")
        if p_top > highest + 1e-9:
            raise LayoutError(f"{name}: a PMOS {pmos_w:g} um wide ends at {p_top:.3f} um, over the most {highest:.3f} um")
        return (n_bottom, n_top), (p_bottom, p_top)

    # Units and grid

    def snap(self, value):
        steps = round(value / self.grid)
        if abs(steps * self.grid - value) > 1e-6:
            raise LayoutError(f"{self.name}: {value:.4f} um is off the {self.grid} um grid")
        return round(steps * self.grid * 1000)

    def box(self, layer, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise LayoutError(f"{self.name}: empty {layer} box ({x1:g}, {y1:g}; {x2:g}, {y2:g})")
        shape = db.Box(self.snap(x1), self.snap(y1), self.snap(x2), self.snap(y2))
        self.top.shapes(self.layer[layer]).insert(shape)
        return shape

    def region(self, layer):
        return db.Region(self.top.shapes(self.layer[layer])).merged()

    # Row template

    def template(self):
        """Boundary, rails, well and substrate ties, NWell and pSD, as measured on the kit's cells."""
        t, width, height = self.table, self.width, self.height
        rail = t.measured("rail_width_um")
        vss, vdd = t.measured("vss_rail_centre_um"), t.measured("vdd_rail_centre_um")
        tap = t.measured("tap_height_um")
        nwell_side = t.measured("nwell_side_overhang_um")
        psd_side = t.measured("psd_side_overhang_um")
        psd = t.measured("psd_edges_um")
        contact = t.kit("Cnt_a")

        self.box("prBoundary.boundary", 0, 0, width, height)

        # Rails with their pins
        for net, centre in (("VSS", vss), ("VDD", vdd)):
            self.box("Metal1", 0, centre - rail / 2, width, centre + rail / 2)
            self.pin(net, 0, centre - rail / 2, width, centre + rail / 2, label_at=(width / 2, centre))

        # Ties under the rails
        for centre in (vss, vdd):
            self.box("Activ", 0, centre - tap / 2, width, centre + tap / 2)
            site = t.measured("site_width_um")
            for k in range(self.sites):
                x = (k + 0.5) * site
                self.box("Cont", x - contact / 2, centre - contact / 2, x + contact / 2, centre + contact / 2)

        # Wells and implants
        self.box("NWell", -nwell_side, t.measured("nwell_bottom_um"), width + nwell_side, t.measured("nwell_top_um"))
        self.box("pSD", -psd_side, psd[0], width + psd_side, psd[1])
        self.box("pSD", -psd_side, psd[2], width + psd_side, psd[3])

    # Devices and wiring

    def contact(self, x, y):
        """A Cont centred at (x, y)."""
        half = self.table.kit("Cnt_a") / 2
        return self.box("Cont", x - half, y - half, x + half, y + half)

    def metal(self, x1, y1, x2, y2):
        return self.box("Metal1", x1, y1, x2, y2)

    def poly(self, x1, y1, x2, y2):
        return self.box("GatPoly", x1, y1, x2, y2)

    def activ(self, x1, y1, x2, y2):
        return self.box("Activ", x1, y1, x2, y2)

    def pin(self, net, x1, y1, x2, y2, label_at=None):
        """A Metal1 pin shape with its label, as the kit labels its own pins."""
        self.box("Metal1.pin", x1, y1, x2, y2)
        x, y = label_at or ((x1 + x2) / 2, (y1 + y2) / 2)
        text = db.Text(net, db.Trans(self.snap(x), self.snap(y)))
        self.top.shapes(self.layer["Metal1.text"]).insert(text)
        self.pins.setdefault(net, []).append((x1, y1, x2, y2))

    def track_pin(self, net, x1, y1, x2, y2):
        """A pin on the first x track that a Via1 landing fits on, within the given Metal1 box."""
        t = self.table
        pitch, offset = t.measured("pin_track_pitch_um"), t.measured("pin_track_offset_um")
        long, short = t.kit("V1_a") / 2 + t.kit("V1_c1"), t.kit("V1_a") / 2 + t.kit("V1_c")

        # Try the landing along x, then across
        for half_x, half_y in ((long, short), (short, long)):
            if (y2 - y1) < 2 * half_y - 1e-9:
                continue
            k = 0
            while offset + k * pitch - half_x < x1 - 1e-9:
                k += 1
            track = offset + k * pitch
            if track + half_x <= x2 + 1e-9:
                self.pin(net, x1, y1, x2, y2, label_at=(track, (y1 + y2) / 2))
                return track
        raise LayoutError(f"{self.name}: pin {net} in ({x1:g}, {y1:g}; {x2:g}, {y2:g}) covers no track with a Via1 landing")

    def track_right(self, x):
        """The first pin track at or right of x."""
        pitch, offset = self.table.measured("pin_track_pitch_um"), self.table.measured("pin_track_offset_um")
        return offset + math.ceil((x - offset) / pitch - 1e-9) * pitch

    def track_left(self, x):
        """The last pin track at or left of x."""
        pitch, offset = self.table.measured("pin_track_pitch_um"), self.table.measured("pin_track_offset_um")
        return offset + math.floor((x - offset) / pitch + 1e-9) * pitch

    def corner(self, space, rise):
        """The least offset, on the grid, of two shapes whose facing edges are rise apart across it, for
        their corners to be space apart."""
        run = math.sqrt(max(space ** 2 - rise ** 2, 0.0))
        return math.ceil(run / self.grid - 1e-6) * self.grid

    def least(self, side, other):
        """The other side of a Metal1 box, at least other, that gives the box the kit's least area. It
        grows in steps of two grid units, so that the centre of the box, and a pin's label, stay on the grid."""
        steps = math.ceil(max(other, self.table.kit("M1_d") / side) / (2 * self.grid) - 1e-9)
        return steps * 2 * self.grid

    def node(self, net, x, y):
        """A point on the Metal1 or diffusion of an internal net, for the decks and the upset study."""
        self.nodes[net] = [round(x, 4), round(y, 4)]

    # Output

    def write(self, gds, nodes=None):
        gds = pathlib.Path(gds)
        gds.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(str(gds), options)
        if nodes:
            nodes = pathlib.Path(nodes)
            nodes.parent.mkdir(parents=True, exist_ok=True)
            record = {
                "cell": self.name,
                "generator": f"cells/{self.name}/{self.name}.py",
                "nodes": {net: {"at_um": point} for net, point in sorted(self.nodes.items())},
                "critical_pairs": [list(pair) for pair in self.table.pairs(self.name)],
            }
            nodes.write_text(f"# Generated by cells/{self.name}/{self.name}.py; do not edit\n" + yaml.safe_dump(record, sort_keys=False))


def command(name, draw):
    """Command line of a cell generator: draw the cell from the table, then write its GDS and nodes file."""
    import argparse
    import sys

    from . import table as rule_table

    parser = argparse.ArgumentParser(prog=f"python3 cells/{name}/{name}.py", description=f"Draw {name} from the rule table")
    parser.add_argument("--table", default="rules/sg13g2_ncl.yaml")
    parser.add_argument("--gds", default=f"build/gds/{name}.gds")
    parser.add_argument("--nodes", default=f"build/cells/{name}.nodes.yaml")
    arguments = parser.parse_args()
    cell = draw(rule_table.load(arguments.table))
    cell.write(arguments.gds, arguments.nodes)
    print(f"{name}: wrote {arguments.gds} and {arguments.nodes} ({cell.sites} sites)", file=sys.stderr)
