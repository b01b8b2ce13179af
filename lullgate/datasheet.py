"""Datasheet of the library from its Liberty files"""

import collections
import dataclasses
import os
import pathlib
import re

from lullgate import cli, kit, specify
from lullgate.library import liberty_files

KIT_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_dfrbp_1")
SLEW_INDEX, LOAD_INDEX = 2, 1
EDGES = ("rise", "fall")
CHECKS = {"setup_rising": "setup", "hold_rising": "hold", "recovery_rising": "recovery", "removal_rising": "removal"}
WAKE = ("SLEEP2", "SLEEP1", "removal_falling")
NUMBER_WORDS = {2: "two", 3: "three", 4: "four", 5: "five"}
SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLE = "total_output_net_capacitance"
UPSET_REPORT = "doc/reports/upset-bench.txt"
CELEMENT_REPORT = "doc/reports/celement-TH22_1.txt"
WRITTEN_BY = re.compile(r"^# Written by (python3 -m lullgate\.char\.celement\b.*)$")
LEAST = re.compile(r"^least (\S+) (\S+) ([0-9.]+) fC ")
GATES_REPORT = "doc/reports/compare-gates.txt"
GATES_COLUMN = re.compile(r"^(rise|fall|cycle|idle)_(ps|fJ)@([0-9.]+)pF$")
GATES_FIXED = ("area_um2", "leakage_mean_pW", "leakage_max_pW", "qcrit_fC")
OUT_OF_LIMITS = re.compile(r"^# (\d+) cross-checks out of their limits$")

FUNCTIONS = {
    "TH23_1": "Z rises when at least two of A, B and C are 1, falls when all three are 0, and holds otherwise.",
    "TH34W2_1": "Z rises when 2A + B + C + D >= 3, falls when all four inputs are 0, and holds otherwise.",
    "TH22R_1": "Z rises when A and B are 1 and RESET_B is 1, falls when A and B are 0 or RESET_B is 0, "
               "and holds otherwise.",
    "TH22_1": "Z rises when A and B are 1, falls when both are 0, and holds otherwise (a C-element).",
    "TH22_2": "Z rises when A and B are 1, falls when both are 0, and holds otherwise, as in TH22_1. "
              "The output inverter has two fingers.",
    "TH33_1": "Z rises when A, B and C are 1, falls when all three are 0, and holds otherwise.",
    "TH23S_1": "Z rises when at least two of A, B and C are 1 while SLEEP1 and SLEEP2 are 0, falls only while SLEEP2 is 1, "
               "and holds otherwise. Enter sleep with SLEEP2 first and leave it with SLEEP1 first. "
               "SLEEP1 = 1 with SLEEP2 = 0 is not allowed.",
    "SYNC2R_1": "Q takes D two rising CLK edges later. RESET_B low clears both stages and Q at once, without a clock.",
    "SYNC3R_1": "Q takes D three rising CLK edges later. RESET_B low clears all three stages and Q at once, without a clock.",
    "RSTSYNC_1": "RESET_B_SYNC falls with RESET_B and rises at the second rising CLK edge after RESET_B rises.",
}

DATA_INPUT = "Data input of weight 1"
GATE_OUTPUT = "Output of the gate"
PIN_ROLES = {
    "TH23_1": {"Z": GATE_OUTPUT, "A": DATA_INPUT, "B": DATA_INPUT, "C": DATA_INPUT},
    "TH34W2_1": {"Z": GATE_OUTPUT, "A": "Data input of weight 2", "B": DATA_INPUT, "C": DATA_INPUT, "D": DATA_INPUT},
    "TH22R_1": {"Z": GATE_OUTPUT, "A": DATA_INPUT, "B": DATA_INPUT, "RESET_B": "Reset to NULL, active low"},
    "TH22_1": {"Z": GATE_OUTPUT, "A": DATA_INPUT, "B": DATA_INPUT},
    "TH22_2": {"Z": GATE_OUTPUT, "A": DATA_INPUT, "B": DATA_INPUT},
    "TH33_1": {"Z": GATE_OUTPUT, "A": DATA_INPUT, "B": DATA_INPUT, "C": DATA_INPUT},
    "TH23S_1": {"Z": GATE_OUTPUT, "A": DATA_INPUT, "B": DATA_INPUT, "C": DATA_INPUT,
                "SLEEP1": "Sleep of the hold pull-up and pull-down of ZB while high, rises after SLEEP2 and falls before it",
                "SLEEP2": "Sleep of the set network and the output stage, holds Z at 0 while high"},
    "SYNC2R_1": {"Q": "Stage 2, D as it was two rising CLK edges before", "CLK": "Clock, rising edge",
                 "D": "Taken into stage 1 at the rising edge of CLK", "RESET_B": "Asynchronous clear, active low"},
    "SYNC3R_1": {"Q": "Stage 3, D as it was three rising CLK edges before", "CLK": "Clock, rising edge",
                 "D": "Taken into stage 1 at the rising edge of CLK", "RESET_B": "Asynchronous clear, active low"},
    "RSTSYNC_1": {"RESET_B_SYNC": "Stage 2, the reset of the clock domain", "CLK": "Clock, rising edge",
                  "RESET_B": "Asynchronous clear, active low"},
}

CAPACITANCE_FF = {"ff": 1.0, "pf": 1000.0}
VOLTS = {"1V": 1.0, "1mV": 1e-3}
POWER_PW = {"1pW": 1.0, "1nW": 1e3, "1uW": 1e6, "1mW": 1e9}
ENERGY_UNITS = {1.0: "fJ", 1000.0: "pJ"}


class DatasheetError(cli.CannotRun):
    pass


@dataclasses.dataclass
class Library:
    path: str              # as the datasheet shows it
    group: specify.Group
    time: float            # ns per unit
    capacitance: float     # fF per unit
    energy: float          # fJ per unit
    leakage: float         # pW per unit
    vdd: float             # nominal supply, V

    def cells(self):
        return {group.names[0]: group for group in self.group.groups if group.kind == "cell" and group.names}

    def template(self, group):
        return next((other for other in self.group.groups
                     if other.kind in ("lu_table_template", "power_lut_template") and other.names == group.names), None)


def read(path):
    """The Liberty file at path with its units."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    group = specify.read_library(str(path))
    shown = kit.show(path)
    attributes = group.attributes
    load = specify.complex_value(group, "capacitive_load_unit")
    if not load or len(load) != 2 or load[1].lower() not in CAPACITANCE_FF:
        raise DatasheetError(f"{shown}: capacitive_load_unit {load} is not in ff or pf")
    for name, known in (("voltage_unit", VOLTS), ("leakage_power_unit", POWER_PW)):
        if attributes.get(name) not in known:
            raise DatasheetError(f"{shown}: {name} {attributes.get(name)!r} is not one of {', '.join(known)}")
    capacitance = specify.numbers([load[0]], f"{shown} capacitive_load_unit")[0] * CAPACITANCE_FF[load[1].lower()]
    volts = VOLTS[attributes["voltage_unit"]]
    vdd = specify.numbers([attributes.get("nom_voltage", "nan")], f"{shown} nom_voltage")[0] * volts

    # Read energy in the library's capacitance unit times its voltage unit squared
    return Library(shown, group, specify.NS_PER_UNIT[attributes["time_unit"]], capacitance,
                   capacitance * volts ** 2, POWER_PW[attributes["leakage_power_unit"]], vdd)


def read_upset(path):
    """{cell: {corner: least critical charge in fC}} from the least lines of an upset report."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing; python3 -m lullgate.upset --report writes it")
    found = {}
    for line in path.read_text().splitlines():
        match = LEAST.match(line)
        if match:
            corner, cell, value = match.groups()
            found.setdefault(cell, {})[corner] = float(value)
    if not found:
        raise DatasheetError(f"{path}: no line of least critical charge")
    return found


@dataclasses.dataclass
class Comparison:
    """The report of the gates without a kit counterpart."""

    command: str           # the command that wrote it
    run: str               # its run line
    slew: float            # ns
    loads: list            # pF, as its columns name them
    rows: list             # (corner, cell, source, {column: value or None})
    failed: int            # cross-checks out of their limits


def read_gates(path):
    """The comparison report of python3 -m lullgate.char.gates, checked line by line."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing; make compare-gates writes it")
    lines = path.read_text().splitlines()
    commands = [match[1] for match in map(re.compile(r"^# Generated by (.+); do not edit$").match, lines) if match]
    runs = [line[len("# run: "):] for line in lines if line.startswith("# run: ")]
    slews = [float(match[1]) for match in map(re.compile(r"^# input slew ([0-9.]+) ns;").match, lines) if match]
    if len(commands) != 1 or len(runs) != 1 or len(slews) != 1:
        raise DatasheetError(f"{path}: needs one generator line, one run line and one input slew line")
    titles = [at for at, line in enumerate(lines) if line.split()[:3] == ["corner", "cell", "source"]]
    if len(titles) != 1:
        raise DatasheetError(f"{path}: needs one heading line of corner, cell and source")
    columns = lines[titles[0]].split()[3:]
    loads = sorted({float(match[3]) for match in map(GATES_COLUMN.match, columns) if match})
    wanted = list(GATES_FIXED) + [f"{kind}_{unit}@{load:g}pF" for kind, unit in (("rise", "ps"), ("fall", "ps"), ("cycle", "fJ"))
                                  for load in loads] + [f"idle_fJ@{loads[0]:g}pF" if loads else "idle_fJ"]
    absent = [column for column in wanted if column not in columns]
    if len(loads) != 2 or absent:
        raise DatasheetError(f"{path}: the heading needs two loads and the column {absent[0] if absent else 'of each'}")
    rows = []
    for number_of_line, line in enumerate(lines[titles[0] + 1:], titles[0] + 2):
        if not line.strip() or line.startswith(("#", "check ", "compare ")):
            continue
        words = line.split()
        if len(words) != 3 + len(columns):
            raise DatasheetError(f"{path}: line {number_of_line} has {len(words)} fields where {3 + len(columns)} were expected")
        try:
            values = {column: None if word == "-" else float(word) for column, word in zip(columns, words[3:])}
        except ValueError:
            raise DatasheetError(f"{path}: line {number_of_line} holds a value that is no number") from None
        rows.append((words[0], words[1], words[2], values))
    if not rows:
        raise DatasheetError(f"{path}: no row of figures")
    failed = [int(match[1]) for match in map(OUT_OF_LIMITS.match, lines) if match]
    if len(failed) != 1:
        raise DatasheetError(f"{path}: needs one line with the count of cross-checks out of their limits")
    return Comparison(commands[0], runs[0], slews[0], loads, rows, failed[0])


def comparison_lines(comparison, path):
    """The datasheet's section on the gates without a kit counterpart."""
    first, second = (f"{load:g}" for load in comparison.loads)
    compared = list(dict.fromkeys(cell for _, cell, _, _ in comparison.rows if cell not in ("TH23_1", "sg13g2_dfrbp_1")))
    named = ", ".join(compared[:-1]) + f" or {compared[-1]}" if len(compared) > 1 else "".join(compared)
    checks = ("None of these checks is out of its limits." if not comparison.failed
              else f"{comparison.failed} of these checks are out of their limits.")
    lines = ["", "## Gates without a kit counterpart", "",
             f"No kit cell approaches {named}, so they are compared with TH23_1 and with "
             "sg13g2_dfrbp_1. The figures are simulated on the netlists of `signoff extract`, at an input slew of "
             f"{comparison.slew:g} ns and at two loads ({first} and {second} pF). They are read from `{path}`, "
             f"which `{comparison.command}` wrote ({comparison.run}).", "",
             "For a gate, rise and fall run from the input that arrives last to Z, the worst over every minimal set of "
             "inputs that sets the gate, each input of the set arriving last in turn. The energy of a cycle is drawn "
             "from VDD while the set rises and falls again, with the load, and is the mean over the same cycles. "
             "For sg13g2_dfrbp_1, rise and fall run from CLK to Q, and its cycle is two clock cycles in which Q rises "
             "once and falls once. It also draws the idle energy in every clock cycle, with D held. The charge of "
             "the input pins is not counted for either. Leakage is the mean and the largest over every held state. "
             "The rows marked kit-liberty are read from the kit's Liberty files, which give no energy of this kind. "
             "The critical charge is the least of the upset report that the command names.", "",
             "The report compares each energy step between the two loads with C·V² of the step in load, one "
             "gate's delays and leakage with its own Liberty, and the idle energy of sg13g2_dfrbp_1 with the kit's "
             f"Liberty. {checks}", "",
             row(["Corner", "Cell", "Source", "Area (um2)", f"Rise at {first} pF (ps)", f"Rise at {second} pF (ps)",
                  f"Fall at {first} pF (ps)", f"Fall at {second} pF (ps)", f"Cycle energy at {first} pF (fJ)",
                  f"Cycle energy at {second} pF (fJ)", "Idle energy (fJ)", "Leakage, mean (pW)", "Leakage, largest (pW)",
                  "Critical charge (fC)"]), row(["---"] * 14)]
    for corner, cell, source, values in comparison.rows:
        keys = ["area_um2", f"rise_ps@{first}pF", f"rise_ps@{second}pF", f"fall_ps@{first}pF", f"fall_ps@{second}pF",
                f"cycle_fJ@{first}pF", f"cycle_fJ@{second}pF", f"idle_fJ@{first}pF"]
        words = [number(values[key], 2 if key == "area_um2" else 1) for key in keys]
        words += [number(values["leakage_mean_pW"], 0), number(values["leakage_max_pW"], 0), number(values["qcrit_fC"], 2)]
        lines.append(row([corner, cell, source] + [word or "-" for word in words]))
    return lines


def charge_words(charges, name, corners):
    return [f"{charges[name][corner]:.2f}" if corner in charges.get(name, {}) else "not run" for corner in corners]


def read_celement(path):
    """(command, table lines, other lines) of the report of TH22_1 against the kit's C-element."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing; python3 -m lullgate.char.celement --report writes it")
    lines = path.read_text().splitlines()
    written = WRITTEN_BY.match(lines[0]) if lines else None
    if not written:
        raise DatasheetError(f"{path}: does not begin with the command that wrote it")
    table = [line for line in lines[1:] if line.startswith("|")]
    if len(table) < 3:
        raise DatasheetError(f"{path}: holds no table")
    other = [line for line in lines[1:] if line.strip() and not line.startswith("|")]
    return written[1], table, other




# Read tables

class Point:
    """The one slew and load that every figure is read at, checked across all tables."""

    def __init__(self):
        self.slew = self.load = self.first = None

    def value(self, group, library, what):
        """The table's entry at the chosen slew and load."""
        template = library.template(group)
        if template is not None:
            variables = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
            if variables[0] not in SLEW_VARIABLES or variables[1] not in (LOAD_VARIABLE, None):
                raise DatasheetError(f"{what}: template {group.names[0]} is {variables}, not slew by load")
        slews, loads, rows = grid(group, library, what)
        if len(slews) <= SLEW_INDEX or len(loads) <= LOAD_INDEX:
            raise DatasheetError(f"{what}: {len(slews)} by {len(loads)} values, too few for slew point "
                                 f"{SLEW_INDEX + 1} and load point {LOAD_INDEX + 1}")
        slew, load = round(slews[SLEW_INDEX] * library.time, 6), round(loads[LOAD_INDEX] * library.capacitance, 6)
        if self.first is None:
            self.slew, self.load, self.first = slew, load, what
        elif (slew, load) != (self.slew, self.load):
            raise DatasheetError(f"{what}: read at slew {slew:g} ns and load {load:g} fF, but {self.first} "
                                 f"at slew {self.slew:g} ns and load {self.load:g} fF")
        return rows[SLEW_INDEX][LOAD_INDEX]


def grid(group, library, what):
    """(index_1, index_2, rows of values) of a table, its indices from the table or else from its template."""
    template = library.template(group)
    indices = []
    for name in ("index_1", "index_2"):
        words = specify.complex_value(group, name)
        if words is None and template is not None:
            words = specify.complex_value(template, name)
        if words is None:
            raise DatasheetError(f"{what}: no {name}")
        indices.append(specify.numbers(words, f"{what} {name}"))
    words = specify.complex_value(group, "values")
    if words is None:
        raise DatasheetError(f"{what}: no values")
    rows = [specify.numbers([word], f"{what} values") for word in words]
    if len(rows) != len(indices[0]) or any(len(row) != len(indices[1]) for row in rows):
        found = sum(len(row) for row in rows)
        raise DatasheetError(f"{what}: {found} values where {len(indices[0])} by {len(indices[1])} were expected")
    return indices[0], indices[1], rows


def table_of(parent, kind, what):
    found = [group for group in parent.groups if group.kind == kind]
    if len(found) > 1:
        raise DatasheetError(f"{what}: {len(found)} {kind} tables in one group")
    return found[0] if found else None


# Read one cell

def larger(old, new):
    return new if old is None else max(old, new)


def pins_of(cell):
    """[(name, group)] of the signal pins, in the Liberty's order."""
    return [(name, group) for group in cell.groups if group.kind == "pin" for name in group.names]


def cell_figures(name, cell, library, point, own=True):
    """{area, leakage, pins, arcs, checks} of one cell.

    arcs maps "A to Z" to {edge: {delay, slew, energy}}, each the worst over the timing groups of the arc.
    Only the library's own cells must carry an energy for every delay.
    """
    where = f"{library.path}: {name}"
    area = cell.attributes.get("area")
    leakage = cell.attributes.get("cell_leakage_power")
    if area is None:
        raise DatasheetError(f"{where}: no area")
    if leakage is None:
        raise DatasheetError(f"{where}: no cell_leakage_power")
    figures = {"area": specify.numbers([area], f"{where} area")[0],
               "leakage": specify.numbers([leakage], f"{where} cell_leakage_power")[0] * library.leakage,
               "pins": {}, "arcs": collections.defaultdict(dict), "checks": [], "wake": None, "asleep": None}

    # Average the leakage of the states where both sleep inputs are 1
    asleep = []
    for group in (item for item in cell.groups if item.kind == "leakage_power"):
        terms = set(group.attributes.get("when", "").replace(" ", "").split("&"))
        if {"SLEEP1", "SLEEP2"} <= terms:
            asleep += specify.numbers([group.attributes.get("value", "nan")], f"{where} leakage_power value")
    if asleep:
        figures["asleep"] = sum(asleep) / len(asleep) * library.leakage

    for pin, group in pins_of(cell):
        direction = group.attributes.get("direction", "")
        capacitance = group.attributes.get("capacitance")
        if direction == "input" and capacitance is None:
            raise DatasheetError(f"{where}: input {pin} has no capacitance")
        femtofarads = specify.numbers([capacitance], f"{where} {pin} capacitance")[0] * library.capacitance if capacitance else None
        figures["pins"][pin] = (direction, femtofarads if direction == "input" else None)

        # Take delay and slew of each arc, the worst over its timing groups
        for timing in (item for item in group.groups if item.kind == "timing"):
            related = timing.attributes.get("related_pin", "").split()
            if not related:
                raise DatasheetError(f"{where}: a timing group of {pin} has no related_pin (line {timing.line})")
            kind = timing.attributes.get("timing_type", "combinational")
            if (pin, related[0], kind) == WAKE:
                table = table_of(timing, "fall_constraint", f"{where} {pin} {kind}")
                if table is None:
                    raise DatasheetError(f"{where}: the {kind} of {pin} has no fall_constraint (line {timing.line})")
                slews, clocks, rows = grid(table, library, f"{where} {pin} {kind} fall_constraint")
                figures["wake"] = {"slews": [value * library.time for value in slews], "clocks": [value * library.time for value in clocks],
                                   "values": [[value * library.time for value in row] for row in rows]}
                continue
            if kind in CHECKS:
                for edge in EDGES:
                    table = table_of(timing, f"{edge}_constraint", f"{where} {pin} {kind}")
                    if table is not None:
                        slews, clocks, rows = grid(table, library, f"{where} {pin} {kind} {edge}_constraint")
                        figures["checks"].append({"pin": pin, "related": related[0], "check": CHECKS[kind], "edge": edge,
                                                  "slews": [value * library.time for value in slews],
                                                  "clocks": [value * library.time for value in clocks],
                                                  "values": [[value * library.time for value in row] for row in rows]})
                continue
            for edge in EDGES:
                delay = table_of(timing, f"cell_{edge}", f"{where} {related[0]} to {pin}")
                if delay is None:
                    continue
                for source in related:
                    arc = f"{source} to {pin}"
                    transition = table_of(timing, f"{edge}_transition", f"{where} {arc}")
                    if transition is None:
                        raise DatasheetError(f"{where}: {arc} has cell_{edge} but no {edge}_transition (line {timing.line})")
                    found = figures["arcs"][arc].setdefault(edge, {"delay": None, "slew": None, "energy": None})
                    found["delay"] = larger(found["delay"], point.value(delay, library, f"{where} {arc} cell_{edge}") * library.time)
                    found["slew"] = larger(found["slew"], point.value(transition, library, f"{where} {arc} {edge}_transition") * library.time)

        # Take the energy of each arc from the output's internal_power tables
        if not own:
            continue
        for power in (item for item in group.groups if item.kind == "internal_power"):
            for source in power.attributes.get("related_pin", "").split():
                arc = f"{source} to {pin}"
                for edge in EDGES:
                    table = table_of(power, f"{edge}_power", f"{where} {arc} internal_power")
                    if table is None or edge not in figures["arcs"].get(arc, {}):
                        continue
                    found = figures["arcs"][arc][edge]
                    found["energy"] = larger(found["energy"], point.value(table, library, f"{where} {arc} {edge}_power") * library.energy)

    # Refuse an own arc without its energy
    if own:
        for arc, edges in figures["arcs"].items():
            for edge, found in edges.items():
                if found["energy"] is None:
                    raise DatasheetError(f"{where}: {arc} has cell_{edge} but no {edge}_power in an internal_power group")
    figures["supplies"] = [(group.names[0], group.attributes.get("pg_type", "")) for group in cell.groups if group.kind == "pg_pin"]
    return figures


# Write the datasheet

def row(words):
    return "| " + " | ".join(words) + " |"


def number(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def compare(own):
    """{cell: {corner: figures}}, after checking that both corners hold the same cells and pins."""
    corners = list(own)
    names = {corner: list(cells) for corner, (_, cells) in own.items()}
    first = corners[0]
    for corner in corners[1:]:
        if sorted(names[corner]) != sorted(names[first]):
            raise DatasheetError(f"cells {' '.join(sorted(names[first]))} at {first}, {' '.join(sorted(names[corner]))} at {corner}")
    found = {name: {corner: own[corner][1][name] for corner in corners} for name in names[first]}
    for name, by_corner in found.items():
        pins = {corner: list(figures["pins"]) for corner, figures in by_corner.items()}
        for corner in corners[1:]:
            if pins[corner] != pins[first]:
                raise DatasheetError(f"{name}: pins {' '.join(pins[first])} at {first}, {' '.join(pins[corner])} at {corner}")
        if name not in FUNCTIONS:
            raise DatasheetError(f"{name}: no function in lullgate.datasheet.FUNCTIONS")
        missing = [pin for pin in pins[first] if pin not in PIN_ROLES.get(name, {})]
        if missing:
            raise DatasheetError(f"{name}: no role of pin {missing[0]} in lullgate.datasheet.PIN_ROLES")
    return found


def listed(words):
    """Words joined as in a sentence: "a", "a and b", "a, b and c"."""
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def write(own, reference, point, generator, pictures, picture_command, charges, upset_path, comparison=None, gates_path="", celement=None):
    """The datasheet text.

    own maps a corner to (Library, {cell: figures}), reference a corner to (Library, {kit cell: figures}),
    pictures a cell to the path of its picture, relative to the datasheet, and charges a cell to its least
    critical charge at each corner.
    """
    cells, corners = compare(own), tuple(own)
    tt = own[corners[0]][0]
    load_pf = point.load / 1000
    lines = [f"<!-- Generated by {generator}; do not edit. -->", "", "# Datasheet of the lullgate cells", "",
             "The lullgate cells are self-timed cells for IHP SG13G2 that fit the rows of sg13g2_stdcell. Every figure "
             f"of these cells below is read from the Liberty files {listed(f'`{own[corner][0].path}`' for corner in corners)}, "
             "which the characteriser writes from the netlists of `signoff extract` and which signoff's arcs check simulates "
             f"again at {listed(corners)}.", "",
             f"Delays, output slews and energies are read at one point of the tables, an input slew of {point.slew:g} ns "
             f"and a load of {load_pf:g} pF. A delay runs from 50 % of the input to 50 % of the output, and a slew "
             "from 20 % to 80 % of the output swing. Rise and fall name the edge of the output. Each delay is the worst "
             "over the side states of its arc (the `when` conditions of its timing groups), and each slew is that of the "
             "side state with the worst delay, so another side state can give a slower slew.", "",
             "The energy of an arc is the entry of the output's `internal_power` table for the arc's input, "
             f"read at the same point and converted from {ENERGY_UNITS.get(tt.energy, 'its unit')} to fJ. The characteriser writes one such table for each "
             "input, the mean over the side states. It holds the energy that the cell draws from VDD during the "
             "transition, less the leakage over the same time, and it does not include the load. A rising output "
             "draws a further C·VDD² from VDD to charge the load ("
             f"{listed(f'{load_pf * own[corner][0].vdd ** 2 * 1000:.1f} fJ at {corner}' for corner in corners)} "
             f"for {load_pf:g} pF), and a falling output draws nothing more.", "",
             "Each picture is drawn from the cell's built GDS (`build/gds/CELL.gds`) with the layer colours of the "
             f"kit's KLayout layer properties. `make pictures` writes them with `{picture_command}`.", "",
             "The critical charge of a cell is the least charge of a strike that upsets it, over its state-holding "
             "nodes in the states where only a keeper or a closed latch holds them. It is read from "
             f"`{upset_path}`, which the upset bench wrote from the netlists of `signoff extract`.", "",
             "## Cells", "",
             row(["Cell", "Area (um2)"] + [f"Leakage at {corner} (pW)" for corner in corners]
                 + [f"Critical charge at {corner} (fC)" for corner in corners]), row(["---"] * (2 + 2 * len(corners)))]
    for name, by_corner in cells.items():
        lines.append(row([name, f"{by_corner['tt']['area']:.2f}"] + [f"{by_corner[corner]['leakage']:.0f}" for corner in corners]
                         + charge_words(charges, name, corners)))

    # Compare with kit cells
    lines += ["", "The kit's cells for comparison are read from the kit's own Liberty files "
              f"({listed(f'`{reference[corner][0].path}`' for corner in corners)}), which come from the kit's "
              "characterisation, not from this project's runs. The worst rise and fall are over all arcs of the cell, "
              "at the same point as the lullgate figures. The critical charge of a kit cell comes from the same "
              "upset bench, and only the cells that it struck have one.", "",
              row(["Kit cell", "Area (um2)"] + [f"Leakage at {corner} (pW)" for corner in corners]
                  + [f"Worst {edge} at {corner} (ns)" for corner in corners for edge in EDGES]
                  + [f"Critical charge at {corner} (fC)" for corner in corners]), row(["---"] * (2 + 4 * len(corners)))]
    for name in KIT_CELLS:
        words = [name, f"{reference['tt'][1][name]['area']:.2f}"]
        words += [f"{reference[corner][1][name]['leakage']:.0f}" for corner in corners]
        for corner in corners:
            arcs = reference[corner][1][name]["arcs"].values()
            for edge in EDGES:
                worst = [edges[edge]["delay"] for edges in arcs if edge in edges]
                words.append(number(max(worst) if worst else None, 3))
        lines.append(row(words + charge_words(charges, name, corners)))

    # Compare TH22_1 with the kit's C-element
    if celement:
        path, (command, table, other) = celement
        lines += ["", "## TH22_1 against a C-element of kit cells", "",
                  "TH22_1 is compared with a C-element built from sg13g2_o21ai_1, sg13g2_a21oi_1 and two sg13g2_inv_1 "
                  "(ZB = a21oi(A, B, m), where m is Z(A + B) from o21ai and an inverter, and Z is ZB inverted). Both "
                  "circuits run in the same benches on the netlists of `signoff extract`, at an input slew of "
                  f"{point.slew:g} ns. The kit circuit runs once without the wiring between its cells and once with "
                  "that wiring estimated as Metal1 to VSS (kit cells, wired). Each delay is the worse of A and B as "
                  "the later input, which is named after the value. The energy of a cycle is drawn from VDD while A "
                  "and then B rise and fall again, less the leakage over the same time, and it includes the load. "
                  f"The figures are read from `{path}`, which `{command}` wrote.", ""]
        lines += table + ["", "The same run printed these results:", ""] + [f"- {line}" for line in other]

    # Describe each cell
    for name, by_corner in cells.items():
        lines += ["", f"## {name}", "", FUNCTIONS[name], "", f"![{name}, drawn from build/gds/{name}.gds]({pictures[name]})", "",
                  row(["Pin", "Direction"] + [f"Capacitance at {corner} (fF)" for corner in corners] + ["Function"]),
                  row(["---"] * (3 + len(corners)))]
        for pin, (direction, _) in by_corner["tt"]["pins"].items():
            lines.append(row([pin, direction] + [number(by_corner[corner]["pins"][pin][1], 2) for corner in corners]
                             + [PIN_ROLES[name][pin]]))
        for supply, kind in by_corner["tt"]["supplies"]:
            role = (f"Supply, {listed(f'{own[corner][0].vdd:.2f} V at {corner}' for corner in corners)}"
                    if kind == "primary_power" else "Ground")
            lines.append(row([supply, "power" if kind == "primary_power" else "ground"] + [""] * len(corners) + [role]))
        lines += ["", row(["Corner", "Arc", "Rise (ns)", "Rise slew (ns)", "Rise energy (fJ)",
                           "Fall (ns)", "Fall slew (ns)", "Fall energy (fJ)"]), row(["---"] * 8)]
        for corner in corners:
            for arc, edges in by_corner[corner]["arcs"].items():
                words = [corner, arc]
                for edge in EDGES:
                    found = edges.get(edge, {})
                    words += [number(found.get("delay"), 3), number(found.get("slew"), 3), number(found.get("energy"), 1)]
                lines.append(row(words))

        # Give the wake gap and the leakage asleep of a sleep-gated gate
        if any(by_corner[corner]["wake"] for corner in corners):
            lines += wake_section(name, by_corner)

    # List the synchronisers' constraints
    checked = [(name, corner, check) for name, by_corner in cells.items() for corner in corners
               for check in by_corner[corner]["checks"]]
    if checked:
        _, _, first = checked[0]
        for name, corner, check in checked:
            if (check["slews"], check["clocks"]) != (first["slews"], first["clocks"]):
                raise DatasheetError(f"{name} {check['pin']} {check['check']} at {corner}: its slews differ from the other constraints")
        heads = [f"{slew:g} / {clock:g}" for slew in first["slews"] for clock in first["clocks"]]
        lines += ["", "## Setup, hold, recovery and removal", "",
                  "The synchronisers' setup, hold, recovery and removal below are judged by the project's own constraint "
                  "bench (`make constraints`), which checks each of them at one point of its table and at the points that "
                  "`signoff/constraint-points` lists, starting every run after a clock cycle. signoff does not "
                  "simulate them again, because its arcs check looks for a race at the output and a two-stage cell shows "
                  f"none. Each value is given at the slews of the constrained pin and of {first['related']}, "
                  f"in ns as the headings show (pin slew / {first['related']} slew).", "",
                  row(["Cell", "Corner", "Constraint", "Pin", "Pin edge"] + [f"At {head} ns" for head in heads]),
                  row(["---"] * (5 + len(heads)))]
        for name, corner, check in checked:
            values = [f"{value:.3f}" for line in check["values"] for value in line]
            lines.append(row([name, corner, check["check"], check["pin"], check["edge"]] + values))
    if comparison is not None:
        lines += comparison_lines(comparison, gates_path)
    return "\n".join(lines) + "\n"


def wake_section(name, by_corner):
    """The wake gap and leakage asleep of a sleep-gated gate at each corner of by_corner, tt first."""
    missing = [corner for corner in by_corner if not by_corner[corner]["wake"] or by_corner[corner]["asleep"] is None]
    if missing:
        raise DatasheetError(f"{name} at {missing[0]}: no removal_falling of SLEEP2 against SLEEP1, or no leakage state with SLEEP1 and SLEEP2 at 1")
    first = by_corner["tt"]["wake"]
    heads = [f"{slew:g} / {clock:g}" for slew in first["slews"] for clock in first["clocks"]]
    gap = specify.model_gap([value for corner in by_corner for line in by_corner[corner]["wake"]["values"] for value in line])
    count = NUMBER_WORDS.get(len(by_corner), str(len(by_corner)))
    lines = ["", f"SLEEP2 must fall no sooner than the wake gap after SLEEP1 falls, or Z may rise and {name} hold a false DATA. "
             "The Liberty files give the gap as a removal_falling constraint of SLEEP2 against SLEEP1, and the Verilog model "
             f"drives Z unknown when SLEEP2 falls less than {gap:.4f} ns after SLEEP1, the largest gap of the {count} files, at every "
             "corner. The project's wake bench (`python3 -m lullgate.wake check`) checks each "
             "value past and short of it. The gap is given at the slews of SLEEP2 and SLEEP1, in ns as the headings show "
             "(SLEEP2 slew / SLEEP1 slew).", "",
             row(["Corner", "Leakage asleep (pW)"] + [f"Wake gap at {head} ns" for head in heads]), row(["---"] * (2 + len(heads)))]
    for corner in by_corner:
        found = by_corner[corner]["wake"]
        if (found["slews"], found["clocks"]) != (first["slews"], first["clocks"]):
            raise DatasheetError(f"{name} at {corner}: the wake gap's slews differ from those at tt")
        lines.append(row([corner, f"{by_corner[corner]['asleep']:.0f}"] + [f"{value:.3f}" for line in found["values"] for value in line]))
    return lines


def main(argv=None):
    parser = cli.parser("lullgate.datasheet", "Write the datasheet from the committed Liberty files.")
    files = liberty_files()
    corners = tuple(files)
    for corner, path in files.items():
        parser.add_argument(f"--{corner}", default=path, help=f"own Liberty file at {corner}")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--pictures", default="doc/cells", help="folder of the cell pictures that make pictures writes")
    parser.add_argument("--upset", default=UPSET_REPORT, help="upset report with the least critical charge of each cell")
    parser.add_argument("--gates", default=GATES_REPORT, help="report of the gates without a kit counterpart")
    parser.add_argument("--celement", default=CELEMENT_REPORT, help="report of TH22_1 against the kit's C-element")
    arguments = parser.parse_args(argv)
    point = Point()

    # Read the own Liberty files, then the kit's
    libraries = {corner: read(getattr(arguments, corner)) for corner in corners}
    own = {}
    for corner, library in libraries.items():
        own[corner] = (library, {name: cell_figures(name, cell, library, point) for name, cell in library.cells().items()})
        cli.progress("datasheet", f"{corner}: {len(own[corner][1])} cells from {library.path}")
    kit.require("datasheet")
    reference = {}
    for corner in corners:
        library = read(kit.path(f"liberty {corner}"))
        cells = library.cells()
        absent = [name for name in KIT_CELLS if name not in cells]
        if absent:
            raise DatasheetError(f"{library.path}: no cell {absent[0]}")
        reference[corner] = (library, {name: cell_figures(name, cells[name], library, point, own=False) for name in KIT_CELLS})

    # Find the pictures
    out = pathlib.Path(arguments.out)
    pictures = {}
    for name in own["tt"][1]:
        picture = pathlib.Path(arguments.pictures) / f"{name}.png"
        if not picture.is_file():
            raise DatasheetError(f"{picture}: missing; make pictures draws it")
        pictures[name] = os.path.relpath(picture, out.parent)
    gds = " ".join(f"build/gds/{name}.gds" for name in own["tt"][1])
    picture_command = f"python3 -m lullgate.pictures --gds {gds} --out {arguments.pictures}"

    generator = " ".join(["python3 -m lullgate.datasheet"] + [f"--{corner} {getattr(arguments, corner)}" for corner in corners]
                         + [f"--out {arguments.out}"])
    if arguments.pictures != "doc/cells":
        generator += f" --pictures {arguments.pictures}"
    if arguments.upset != UPSET_REPORT:
        generator += f" --upset {arguments.upset}"
    if arguments.gates != GATES_REPORT:
        generator += f" --gates {arguments.gates}"
    if arguments.celement != CELEMENT_REPORT:
        generator += f" --celement {arguments.celement}"
    charges = read_upset(arguments.upset)
    comparison = read_gates(arguments.gates)
    celement = (arguments.celement, read_celement(arguments.celement))
    text = write(own, reference, point, generator, pictures, picture_command, charges, arguments.upset, comparison,
                 arguments.gates, celement)
    out.write_text(text)
    cli.progress("datasheet", f"wrote {out}")
    return cli.CLEAN


if __name__ == "__main__":
    cli.main_guard(main)
