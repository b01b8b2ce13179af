"""Synchroniser layout"""

import math

from lullgate.layout import Cell, LayoutError

# NMOS and PMOS widths (um) of each part, as in the schematics
CLOCK = (0.74, 1.12)
RESET = (0.42, 0.64)
STAGES = (
    {"pass": (0.55, 0.84), "hold": (0.55, 0.84), "nand": (0.74, 1.12), "nor": (0.74, 1.12)},
    {"pass": (0.42, 0.64), "hold": (0.42, 0.64), "nand": (0.42, 0.64), "nor": (0.42, 0.64)},
    {"pass": (0.42, 0.64), "hold": (0.42, 0.64), "nand": (0.42, 0.64), "nor": (0.42, 0.64)},
)
BUFFER = (0.42, 0.64)
OUTPUT = (0.74, 1.12)
WIDE = (0.74, 1.12)


def widths():
    """Every device width above, by the name of its constant."""
    sizes = {"CLOCK": CLOCK, "RESET": RESET, "BUFFER": BUFFER, "OUTPUT": OUTPUT, "WIDE": WIDE}
    sizes.update({f"STAGES[{number}][{part!r}]": pair for number, stage in enumerate(STAGES) for part, pair in stage.items()})
    return {f"{key}[{side}]": width for key, pair in sizes.items() for side, width in enumerate(pair)}


class Geometry:
    """Rule values, pitches and rows of the synchroniser, all read from the table."""

    def __init__(self, table):
        k = table.kit
        self.contact, self.in_activ, self.to_gate = k("Cnt_a"), k("Cnt_c"), k("Cnt_f")
        self.gate, self.gate_space, self.endcap, self.poly_to_activ = k("Gat_a"), k("Gat_b"), k("Gat_c"), k("Gat_d")
        self.on_poly, self.contact_to_activ, self.contact_space = k("Cnt_d"), k("Cnt_e"), k("Cnt_b")
        self.metal_width, self.metal_space, self.endcap_metal = k("M1_a"), k("M1_b"), k("M1_c1")
        self.metal_area, self.activ_space, self.extension = k("M1_d"), k("Act_b"), k("Act_c")
        self.via, self.via_side, self.via_end, self.via_space = k("V1_a"), k("V1_c"), k("V1_c1"), k("V1_b")
        self.line = max(k("Mn_a"), self.via + 2 * k("Mn_c"))
        self.line_space, self.line_area = k("Mn_b"), k("Mn_d")
        self.grid = k("grid")
        self.side = table.own("side_margin_um")
        self.site = table.measured("site_width_um")
        self.pitch = table.measured("pin_track_pitch_um")
        self.offset = table.measured("pin_track_offset_um")
        contact = self.contact

        # Shapes
        self.pad = contact + 2 * self.on_poly
        self.half = contact / 2 + self.endcap_metal
        self.long = self.via / 2 + self.via_end
        self.short = self.via / 2 + self.via_side
        self.edge = self.in_activ + contact / 2

        # Pitches between columns
        self.to_column = contact / 2 + self.to_gate + self.gate / 2
        self.past_pad = self.pad / 2 + self.gate_space + self.gate / 2
        self.pad_to_pad = self.pad + self.gate_space
        self.past_landing = self.long + self.metal_space + self.half
        self.past_metal = 2 * self.half + self.metal_space
        self.island = 2 * self.edge + self.activ_space

        # Diffusion rows
        (self.n_bottom, self.n_top), (self.p_bottom, self.p_top) = Cell.rows("flop", table, *WIDE)
        self.n0, self.n1 = self.n_bottom + self.edge, self.n_top - self.edge
        self.p1, self.p3 = self.p_bottom + self.edge, self.p_top - self.edge
        self.p2 = self.p3 - contact - self.contact_space
        self.n_end, self.p_end = self.n_bottom - self.endcap, self.p_top + self.endcap
        self.vss, self.vdd = table.measured("vss_rail_centre_um"), table.measured("vdd_rail_centre_um")

        # Pad rows beside the wide devices and beside the narrow clocked ones
        self.low = self.n_top + self.contact_to_activ + contact / 2
        self.high = self.p_bottom - self.contact_to_activ - contact / 2
        narrow = [size for stage in STAGES for size in stage.values() if size != WIDE]
        self.narrow_n_top = self.n_bottom + max(n for n, _ in narrow)
        self.narrow_p_bottom = self.p_top - max(p for _, p in narrow)
        self.clock_low = self.narrow_n_top + self.contact_to_activ + contact / 2
        self.clock_high = self.narrow_p_bottom - self.contact_to_activ - contact / 2
        self.middle = (self.clock_low + self.clock_high) / 2

        # Stack the Metal2 lines from the one whose vias sit on the low pads
        line_pitch = self.line + self.line_space
        rst = self.n1 + contact / 2 + self.metal_space + self.short
        self.lines = {"ck": rst - line_pitch, "rst": rst, "reset": rst + line_pitch, "ckb": rst + 2 * line_pitch}
        self.check()

    def check(self):
        """Refuse a table under which the rows of this plan would collide."""
        contact, space, lines = self.contact, self.metal_space, self.lines
        gaps = (
            ("ck landing above the NMOS contacts", lines["ck"] - self.short - (self.n0 + contact / 2)),
            ("ckb landing below the PMOS contacts", self.p2 - contact / 2 - (lines["ckb"] + self.short)),
            ("middle row beside the clock pads", self.middle - self.clock_low - contact),
            ("RESET_B landing above the low row", lines["reset"] - self.short - (self.low + contact / 2)),
            ("rst landing below the high row", self.high - contact / 2 - (lines["rst"] + self.short)),
        )
        for what, gap in gaps:
            if gap < space - 1e-9:
                raise LayoutError(f"flop: {what} is {gap:.3f} um, under the {space} um Metal1 space")
        if self.clock_high + self.pad / 2 > self.narrow_p_bottom - self.poly_to_activ + 1e-9:
            raise LayoutError("flop: the ckb pads come too close to the narrow PMOS")

    def least(self, width, height):
        """Height of a Metal1 box of this width with at least the kit's least area, in steps of
        two grid units so that the box keeps its centre, and a pin its label, on the grid."""
        steps = math.ceil(max(height, self.metal_area / width) / (2 * self.grid) - 1e-9)
        return steps * 2 * self.grid

    def on_track(self, x):
        """The first pin track at or right of x."""
        return self.offset + math.ceil((x - self.offset) / self.pitch - 1e-9) * self.pitch

    def n_rows(self, width):
        return [self.n0] + ([self.n1] if self.n_bottom + width >= self.n1 + self.edge - 1e-9 else [])

    def p_rows(self, width):
        bottom = self.p_top - width
        return [y for y in (self.p1, self.p2) if bottom <= y - self.edge + 1e-9] + [self.p3]


def plan(g, count):
    """Centres of every contact and gate column, left to right, with each of the count stages' in its own mapping."""
    x = {}

    # Place the CLK inverter, its pin left of every line
    x["clock_supply"] = g.side + g.edge
    x["clk_in"] = x["clock_supply"] + g.to_column
    x["ckb"] = x["clk_in"] + g.past_metal

    # Place the RESET_B pin and inverter
    x["reset_pin"] = g.on_track(x["ckb"] + g.past_metal)
    x["reset_supply"] = x["reset_pin"] + g.past_metal
    x["reset_in"] = x["reset_supply"] + g.to_column
    x["rst"] = x["reset_in"] + g.past_landing

    # Place the ck inverter
    x["ck_supply"] = x["rst"] + g.island
    x["ckb_in"] = x["ck_supply"] + g.to_column
    x["ck"] = x["ckb_in"] + g.past_landing

    # Place the stages, the first input on a pin track
    x["stages"] = []
    start = g.on_track(x["ck"] + g.island)
    for _ in range(count):
        x["stages"].append({name: start + offset for name, offset in stage_plan(g).items()})
        start = x["stages"][-1]["out"] + g.island

    # Place the output buffer
    x["qb"] = start
    x["buffer_in"] = x["qb"] + g.to_column
    x["buffer_supply"] = x["buffer_in"] + g.to_column
    x["output_in"] = x["buffer_supply"] + g.to_column
    x["q"] = x["output_in"] + g.past_metal
    return x


def stage_plan(g):
    """Column offsets of one stage from its input column."""
    x = {"d": 0.0}

    # Place the master latch and the NAND
    x["pass_n"] = x["d"] + g.past_landing
    x["pass_p"] = x["pass_n"] + g.past_pad
    x["a"] = x["pass_p"] + g.past_landing
    x["hold"] = x["a"] + g.past_landing
    x["m_in"] = x["hold"] + g.pad_to_pad
    x["supply"] = x["m_in"] + g.to_column
    x["m_left"] = x["supply"] + g.island
    x["reset"] = x["m_left"] + g.to_column
    x["vdd"] = x["reset"] + g.to_column
    x["a_in"] = x["vdd"] + g.to_column
    x["m"] = x["a_in"] + g.past_metal

    # Place the slave latch and the NOR
    x["tg"] = x["m"] + g.past_landing
    x["x"] = x["tg"] + g.past_landing
    x["hold_n"] = x["x"] + g.past_landing
    x["hold_p"] = x["hold_n"] + g.past_pad
    x["y_in"] = x["hold_p"] + g.pad_to_pad
    x["supply2"] = x["y_in"] + g.to_column

    # Keep the y pad off the NOR's full-width diffusion, which starts a full extension before rst
    x["rst_in"] = max(x["supply2"] + g.to_column, x["y_in"] + g.pad / 2 + g.poly_to_activ + g.extension + g.gate / 2)
    x["y"] = x["rst_in"] + g.to_column
    x["x_in"] = x["y"] + g.to_column
    x["out"] = x["x_in"] + g.past_metal
    return x


class Flop:
    """A synchroniser of two or three stages with its clock, reset and output inverters."""

    def __init__(self, name, table, data, output, count):
        Cell.check_devices(name, table, widths=widths())
        self.g = g = Geometry(table)
        self.data, self.output, self.count = data, output, count
        self.x = plan(g, count)
        self.vias = {line: [] for line in g.lines}

        # Size the cell around the output pin
        q = self.x["q"]
        self.out_right = max(q + g.half, g.on_track(q - g.half + g.long) + g.long)
        sites = math.ceil((max(self.out_right, q + g.edge) + g.side) / g.site - 1e-9)
        self.cell = Cell(name, table, sites)

    # Primitives

    def contacts(self, x, rows):
        for y in rows:
            self.cell.contact(x, y)

    def strap(self, x, bottom, top):
        g = self.g
        self.cell.metal(x - g.half, bottom, x + g.half, top)

    def row(self, left, right, y):
        """Metal1 of contact height from left to right."""
        self.cell.metal(left, y - self.g.contact / 2, right, y + self.g.contact / 2)

    def nmos(self, left, right, width):
        self.cell.activ(left, self.g.n_bottom, right, self.g.n_bottom + width)

    def pmos(self, left, right, width):
        self.cell.activ(left, self.g.p_top - width, right, self.g.p_top)

    def step(self, gate):
        """Where a diffusion widens for a wide gate on its right, a full extension before the gate."""
        return gate - self.g.gate / 2 - self.g.extension

    def column(self, x, bottom, top):
        self.cell.poly(x - self.g.gate / 2, bottom, x + self.g.gate / 2, top)

    def pad(self, x, y, metal=True):
        """A poly pad and its contact, with Metal1 unless the caller draws it."""
        g = self.g
        self.cell.poly(x - g.pad / 2, y - g.pad / 2, x + g.pad / 2, y + g.pad / 2)
        self.cell.contact(x, y)
        if metal:
            self.row(x - g.half, x + g.half, y)

    def via(self, line, x):
        """A Via1 onto a Metal2 line; the caller draws the Metal1 under it."""
        g = self.g
        y = g.lines[line]
        self.cell.box("Via1", x - g.via / 2, y - g.via / 2, x + g.via / 2, y + g.via / 2)
        self.vias[line].append(x)

    def clock_pad(self, x, side):
        """A clocked gate's pad and Via1, onto the ck line below it or the ckb line above it."""
        g = self.g
        if side == "low":
            self.pad(x, g.clock_low, metal=False)
            self.cell.metal(x - g.long, g.lines["ck"] - g.short, x + g.long, g.clock_low + g.contact / 2)
            self.via("ck", x)
        else:
            self.pad(x, g.clock_high, metal=False)
            self.cell.metal(x - g.long, g.clock_high - g.contact / 2, x + g.long, g.lines["ckb"] + g.short)
            self.via("ckb", x)

    def landing(self, line, x, grow):
        """A Via1 and its landing, grown one way until the Metal1 has the least area."""
        g = self.g
        y = g.lines[line]
        width, height = 2 * g.long, 2 * g.short
        left, bottom, right, top = x - g.long, y - g.short, x + g.long, y + g.short
        if grow == "right":
            right += g.least(height, width) - width
        elif grow == "up":
            top += g.least(width, height) - height
        else:
            raise LayoutError(f"{self.cell.name}: landing grown {grow!r}, not right or up")
        self.cell.metal(left, bottom, right, top)
        self.via(line, x)

    def vss_strap(self, x, top_row):
        self.strap(x, self.g.vss, top_row + self.g.contact / 2)

    def vdd_strap(self, x, bottom_row):
        self.strap(x, bottom_row - self.g.contact / 2, self.g.vdd)

    # Blocks

    def draw(self):
        self.cell.template()
        self.inverters()
        for number, sizes in enumerate(STAGES[:self.count], start=1):
            self.stage(number, sizes)
        self.buffer()
        self.lines()
        self.check()
        return self.cell

    def inverters(self):
        """CLK to ckb, RESET_B to rst, ckb to ck."""
        g, x, cell = self.g, self.x, self.cell
        contact = g.contact
        islands = (("clock_supply", "clk_in", "ckb", CLOCK), ("reset_supply", "reset_in", "rst", RESET),
                   ("ck_supply", "ckb_in", "ck", CLOCK))

        # Draw diffusions, gates and supplies
        for supply, gate, output, (n_width, p_width) in islands:
            self.nmos(x[supply] - g.edge, x[output] + g.edge, n_width)
            self.pmos(x[supply] - g.edge, x[output] + g.edge, p_width)
            self.column(x[gate], g.n_end, g.p_end)
            self.contacts(x[supply], g.n_rows(n_width)[:1] + g.p_rows(p_width)[-2:])
            self.vss_strap(x[supply], g.n0)
            self.vdd_strap(x[supply], g.p_rows(p_width)[-2])

        # Join each output to its line, with no contact under the Via1
        self.contacts(x["ckb"], g.n_rows(CLOCK[0]) + g.p_rows(CLOCK[1])[1:])
        self.contacts(x["rst"], g.n_rows(RESET[0]) + g.p_rows(RESET[1]))
        self.contacts(x["ck"], g.n_rows(CLOCK[0])[:1] + g.p_rows(CLOCK[1]))
        for line in ("ckb", "rst", "ck"):
            self.strap(x[line], g.n0 - contact / 2, g.p3 + contact / 2)
            self.via(line, x[line])

        # Draw the CLK pin
        self.pad(x["clk_in"], g.low)
        track = g.on_track(x["clock_supply"] - g.half)
        left, right, bottom = track - g.long, x["clk_in"] + g.half, g.lines["rst"] - g.short
        clock_pin = (left, bottom, right, bottom + g.least(right - left, 2 * g.short))
        cell.metal(*clock_pin)
        cell.track_pin("CLK", *clock_pin)

        # Run RESET_B from its pad back to a pin that rises above the lines, so that a router's Via1
        # and vertical Metal2 clear them; the lines already pass over the RESET_B gate.
        self.pad(x["reset_in"], g.high)
        pin, bottom = x["reset_pin"], g.lines["reset"] - g.short
        cell.metal(pin - g.half, bottom, x["reset_in"] + g.long, bottom + 2 * g.short)
        self.via("reset", x["reset_in"])
        reset_pin = (pin - g.half, bottom, pin + g.half, g.p3 + contact / 2)
        cell.metal(*reset_pin)
        cell.track_pin("RESET_B", *reset_pin)

        # Feed the ck inverter from the ckb line, as the rst strap stands between
        self.pad(x["ckb_in"], g.high, metal=False)
        self.cell.metal(x["ckb_in"] - g.long, g.high - contact / 2, x["ckb_in"] + g.long, g.lines["ckb"] + g.short)
        self.via("ckb", x["ckb_in"])

        # Mark internal nodes
        for net in ("rst", "ckb", "ck"):
            cell.node(net, x[net], g.middle)

    def stage(self, number, sizes):
        """One master and slave latch with their NAND and NOR."""
        g, cell = self.g, self.cell
        contact, bar = g.contact, g.metal_width / 2
        x = self.x["stages"][number - 1]
        first = number == 1
        pass_n, pass_p = sizes["pass"]
        hold_n, hold_p = sizes["hold"]
        nand_n, nand_p = sizes["nand"]
        nor_n, nor_p = sizes["nor"]
        step = self.step(x["rst_in"])

        # Draw the NMOS island
        self.nmos(x["d"] - g.edge, x["a"], pass_n)
        self.nmos(x["a"], x["supply"], hold_n)
        self.nmos(x["supply"], x["m"] + g.edge, nand_n)
        self.nmos(x["m"] + g.edge, x["x"], pass_n)
        self.nmos(x["x"], x["supply2"] + g.edge, hold_n)
        self.nmos(step, x["out"] + g.edge, nor_n)

        # Draw the PMOS islands
        self.pmos(x["d"] - g.edge, x["a"], pass_p)
        self.pmos(x["a"], x["supply"] + g.edge, hold_p)
        self.pmos(x["m_left"] - g.edge, x["m"] + g.edge, nand_p)
        self.pmos(x["m"] + g.edge, x["x"], pass_p)
        self.pmos(x["x"], x["supply2"] + g.edge, hold_p)
        self.pmos(step, x["out"] + g.edge, nor_p)

        # Draw full-height gates
        for name in ("m_in", "reset", "a_in", "y_in", "rst_in", "x_in"):
            self.column(x[name], g.n_end, g.p_end)

        # Give the master's pass gate and the slave's feedback an NMOS-only column on ckb and a
        # PMOS-only column on ck, because the ckb line runs above the ck line and the two would cross.
        pad_top, pad_bottom = g.clock_high + g.pad / 2, g.clock_low - g.pad / 2
        for name in ("pass_n", "hold_n"):
            self.column(x[name], g.n_end, pad_top)
            self.clock_pad(x[name], "high")
        for name in ("pass_p", "hold_p"):
            self.column(x[name], pad_bottom, g.p_end)
            self.clock_pad(x[name], "low")

        # Split the other clocked gates
        for name in ("hold", "tg"):
            self.column(x[name], g.n_end, g.clock_low + g.pad / 2)
            self.column(x[name], g.clock_high - g.pad / 2, g.p_end)
            self.clock_pad(x[name], "low")
            self.clock_pad(x[name], "high")

        # Draw diffusion contacts
        self.contacts(x["d"], [g.n0] + g.p_rows(pass_p))
        self.contacts(x["a"], [g.n0] + g.p_rows(pass_p))
        self.contacts(x["supply"], [g.n0, g.p3])
        self.contacts(x["m_left"], [g.p2, g.p3])
        self.contacts(x["vdd"], [g.p3])
        self.contacts(x["m"], g.n_rows(nand_n) + g.p_rows(nand_p))
        self.contacts(x["x"], [g.n0] + g.p_rows(pass_p))
        self.contacts(x["supply2"], [g.n0] + g.p_rows(hold_p))
        self.contacts(x["y"], g.n_rows(nor_n))
        self.contacts(x["out"], [g.n0] + g.p_rows(nor_p))

        # Strap supplies
        self.vss_strap(x["supply"], g.n0)
        self.vdd_strap(x["supply"], g.p3)
        self.vdd_strap(x["vdd"], g.p3)
        self.vss_strap(x["supply2"], g.n0)
        self.vdd_strap(x["supply2"], g.p_rows(hold_p)[0])
        self.vss_strap(x["out"], g.n0)

        # Join d to D, VDD or the first stage's y
        top = g.vdd if first and self.data == "VDD" else g.p3 + contact / 2
        self.strap(x["d"], g.n0 - contact / 2, top)
        if not first:
            previous = self.x["stages"][number - 2]["out"]
            cell.metal(previous - g.half, g.n1 - contact / 2, x["d"] + g.half, g.p3 + contact / 2)
        if first and self.data == "D":
            cell.track_pin("D", x["d"] - g.half, g.n0 - contact / 2, x["d"] + g.half, g.p3 + contact / 2)

        # Route a along the middle row, then under the RESET_B pad on the low row
        self.strap(x["a"], g.n0 - contact / 2, g.p3 + contact / 2)
        self.row(x["a"], x["m_in"] + bar, g.middle)
        cell.metal(x["m_in"] - bar, g.low - contact / 2, x["m_in"] + bar, g.middle + contact / 2)
        self.row(x["m_in"] - bar, x["a_in"], g.low)
        self.pad(x["a_in"], g.low)

        # Route m along the PMOS middle row
        self.pad(x["m_in"], g.clock_high, metal=False)
        self.strap(x["m_in"], g.clock_high - contact / 2, g.p2 + contact / 2)
        self.row(x["m_in"] - g.half, x["m"] + g.half, g.p2)
        self.strap(x["m_left"], g.p2 - contact / 2, g.p3 + contact / 2)
        self.strap(x["m"], g.n0 - contact / 2, g.p3 + contact / 2)

        # Draw the RESET_B pad and via
        self.pad(x["reset"], g.high)
        self.landing("reset", x["reset"], "up")

        # Route x along the middle row, then over the rst pad on the high row
        self.strap(x["x"], g.n0 - contact / 2, g.p3 + contact / 2)
        self.row(x["x"], x["hold_p"] + bar, g.middle)
        cell.metal(x["hold_p"] - bar, g.middle - contact / 2, x["hold_p"] + bar, g.high + contact / 2)
        self.row(x["hold_p"] - bar, x["x_in"], g.high)
        self.pad(x["x_in"], g.high)

        # Route y along the NMOS top row
        self.pad(x["y_in"], g.clock_low, metal=False)
        self.strap(x["y_in"], g.n1 - contact / 2, g.clock_low + contact / 2)
        self.row(x["y_in"] - g.half, x["out"] + g.half, g.n1)
        self.strap(x["y"], g.n0 - contact / 2, g.n1 + contact / 2)
        self.strap(x["out"], g.n1 - contact / 2, g.p3 + contact / 2)

        # Draw the rst pad and via
        self.pad(x["rst_in"], g.low)
        self.landing("rst", x["rst_in"], "right")

        # Mark internal nodes
        middle_n = g.n_bottom + min(pass_n, hold_n) / 2
        middle_p = g.p_top - min(pass_p, hold_p) / 2
        for net, point in (
            ("a", (x["a"], g.middle)),
            ("m", (x["m"], g.middle)),
            ("x", (x["x"], g.middle)),
            ("y", (x["out"], g.middle)),
            ("nm", (x["vdd"], g.n_bottom + nand_n / 2)),
            ("gm", ((x["hold"] + x["m_in"]) / 2, middle_n)),
            ("fm", ((x["hold"] + x["m_in"]) / 2, middle_p)),
            ("gs", ((x["hold_n"] + x["hold_p"]) / 2, middle_n)),
            ("fs", ((x["hold_p"] + x["y_in"]) / 2, middle_p)),
            ("ps", (x["y"], g.p_top - nor_p / 2)),
        ):
            cell.node(f"{net}{number}", *point)

    def buffer(self):
        """y2 to qb, qb to the output."""
        g, x, cell = self.g, self.x, self.cell
        contact = g.contact
        step = self.step(x["output_in"])

        # Draw diffusions
        self.nmos(x["qb"] - g.edge, x["buffer_supply"] + g.edge, BUFFER[0])
        self.nmos(step, x["q"] + g.edge, OUTPUT[0])
        self.pmos(x["qb"] - g.edge, x["buffer_supply"] + g.edge, BUFFER[1])
        self.pmos(step, x["q"] + g.edge, OUTPUT[1])

        # Draw gates, the output gate with a pad on each row
        self.column(x["buffer_in"], g.n_end, g.p_end)
        self.column(x["output_in"], g.n_end, g.p_end)
        self.pad(x["buffer_in"], g.low)
        self.pad(x["output_in"], g.low)
        self.pad(x["output_in"], g.high)
        self.cell.poly(x["output_in"] - g.pad / 2, g.low, x["output_in"] + g.pad / 2, g.high)
        self.row(x["stages"][-1]["out"], x["buffer_in"], g.low)

        # Draw contacts and supplies
        self.contacts(x["qb"], [g.n0] + g.p_rows(BUFFER[1]))
        self.contacts(x["buffer_supply"], [g.n0] + g.p_rows(BUFFER[1]))
        self.contacts(x["q"], g.n_rows(OUTPUT[0]) + g.p_rows(OUTPUT[1]))
        self.vss_strap(x["buffer_supply"], g.n0)
        self.vdd_strap(x["buffer_supply"], g.p2)

        # Join the two halves of qb through the output gate, so that y2 passes between them
        self.strap(x["qb"], g.n0 - contact / 2, g.n1 + contact / 2)
        self.strap(x["qb"], g.p1 - contact / 2, g.p3 + contact / 2)
        self.row(x["qb"] - g.half, x["output_in"] + g.half, g.n1)
        self.row(x["qb"] - g.half, x["output_in"] + g.half, g.p1)
        self.strap(x["output_in"], g.n1 - contact / 2, g.low + contact / 2)
        self.strap(x["output_in"], g.high - contact / 2, g.p1 + contact / 2)

        # Draw the output and its pin
        cell.metal(x["q"] - g.half, g.n0 - contact / 2, self.out_right, g.p3 + contact / 2)
        cell.track_pin(self.output, x["q"] - g.half, g.low - contact / 2, self.out_right, g.high + contact / 2)
        cell.node("qb", x["qb"], g.n1)

    def lines(self):
        """ck, rst, RESET_B and ckb on Metal2, each ending a column past its outermost vias."""
        g, cell = self.g, self.cell
        for line, y in g.lines.items():
            left, right = min(self.vias[line]) - g.to_column, max(self.vias[line]) + g.to_column
            if (right - left) * g.line < g.line_area:
                raise LayoutError(f"{cell.name}: the {line} line has under {g.line_area} um2 of Metal2")
            cell.box("Metal2", left, y - g.line / 2, right, y + g.line / 2)

    def check(self):
        """Refuse Metal1 under the least area and Via1 closer than the least space."""
        g, cell = self.g, self.cell
        least = round(g.metal_area * 1e6)
        for polygon in cell.region("Metal1").each():
            if polygon.area() < least:
                box = polygon.bbox()
                raise LayoutError(f"{cell.name}: Metal1 at ({box.left / 1000:g}, {box.bottom / 1000:g}) "
                                  f"has {polygon.area() / 1e6:.4f} um2, under {g.metal_area} um2")
        close = cell.region("Via1").space_check(round(g.via_space * 1000))
        if not close.is_empty():
            box = next(iter(close.each())).bbox()
            raise LayoutError(f"{cell.name}: Via1 closer than {g.via_space} um near "
                              f"({box.left / 1000:g}, {box.bottom / 1000:g})")


def draw(name, table, data, output, count=2):
    """A synchroniser cell of count stages whose first stage takes D from a pin ("D") or is tied to VDD ("VDD")."""
    if data not in ("D", "VDD"):
        raise LayoutError(f"{name}: data input {data!r} is neither D nor VDD")
    if not isinstance(count, int) or not 2 <= count <= len(STAGES):
        raise LayoutError(f"{name}: {count!r} stages, where the generator draws 2 to {len(STAGES)}")
    return Flop(name, table, data, output, count).draw()
