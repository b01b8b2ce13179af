"""Cell LEF writer"""

import os
import re
import sys

import klayout.db as db

from lullgate import cli, spice
from lullgate.kit import LAYERS

SUPPLY_PINS = {
    "VDD": "POWER",
    "VSS": "GROUND",
}

VERILOG_DIRECTIONS = {
    "input": "INPUT",
    "output": "OUTPUT",
    "inout": "INOUT",
}

# Layers that a pin's net runs through, and the cuts that join them
CONDUCTORS = ("Metal1", "Via1", "Metal2", "Cont", "GatPoly", "diffusion")
LINKS = (("Metal1", "Via1"), ("Via1", "Metal2"), ("Metal1", "Cont"), ("Cont", "GatPoly"), ("Cont", "diffusion"))
DEVICE_LAYERS = ("Activ", "GatPoly", "Cont")

VERILOG_TYPES = {
    "wire", "reg", "logic", "signed", "unsigned", "tri", "tri0", "tri1",
    "wand", "wor", "supply0", "supply1", "var", "integer",
}


class LefError(cli.CannotRun):
    pass


# Schematic ports

def read_subckt_ports(path, name):
    return spice.read_subckt(path, name).ports


# Verilog port directions

VERILOG_TOKEN = re.compile(
    r"\\\S+"
    r"|[A-Za-z_][A-Za-z0-9_$]*"
    r"|\d[\d_]*(?:'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)?"
    r"|'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+"
    r"|\S"
)


def skip_group(tokens, i, opening, closing):
    # Return the index just past the group that opens at tokens[i]
    depth = 0
    while i < len(tokens):
        if tokens[i] == opening:
            depth += 1
        elif tokens[i] == closing:
            depth -= 1
            if depth == 0:
                return i + 1
        i += 1
    raise LefError("unbalanced '" + opening + "'")


def skip_value(tokens, i):
    # Return the index of the ',' or ')' or ';' that ends an initial value
    depth = 0
    while i < len(tokens):
        token = tokens[i]
        if token in ("(", "[", "{"):
            depth += 1
        elif token in (")", "]", "}"):
            if depth == 0:
                return i
            depth -= 1
        elif token in (",", ";") and depth == 0:
            return i
        i += 1
    return i


def read_verilog_ports(path, name):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise LefError(f"{path}: verilog file not found")
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"{path}: cannot read verilog file ({error})")

    # Strip strings, comments, attributes and directives in one left-to-right pass
    text = re.sub(r'"(?:\\.|[^"\\\n])*"|//[^\n]*|/\*.*?\*/|\(\*(?!\)).*?\*\)', " ", text, flags=re.S)
    text = re.sub(r"`[^\n]*", " ", text)
    tokens = VERILOG_TOKEN.findall(text)

    # Find module NAME
    starts = [
        i for i in range(len(tokens) - 1)
        if tokens[i] in ("module", "macromodule") and tokens[i + 1] == name
    ]
    if not starts:
        raise LefError(f"{path}: no 'module {name}'")
    i = starts[0] + 2
    try:
        end = tokens.index("endmodule", i)
    except ValueError:
        raise LefError(f"{path}: module {name} has no endmodule")
    tokens = tokens[:end]

    header = []
    directions = {}

    def declare(port, direction, where):
        if port in directions and directions[port] != direction:
            raise LefError(f"{path}: port {port} of module {name} is declared both "
                           f"{directions[port].lower()} and {direction.lower()}")
        directions[port] = direction
        if where == "body" and port not in header:
            raise LefError(f"{path}: {direction.lower()} {port} is not in the port list of module {name}")

    try:
        # Skip the parameter list
        if i < len(tokens) and tokens[i] == "#":
            i = skip_group(tokens, i + 1, "(", ")")

        # Read the port list, ANSI or not
        if i < len(tokens) and tokens[i] == "(":
            close = skip_group(tokens, i, "(", ")") - 1
            direction = None
            j = i + 1
            while j < close:
                token = tokens[j]
                if token in VERILOG_DIRECTIONS:
                    direction = VERILOG_DIRECTIONS[token]
                elif token == "[":
                    j = skip_group(tokens, j, "[", "]") - 1
                elif token == "=":
                    j = skip_value(tokens, j + 1) - 1
                elif token in VERILOG_TYPES or token == ",":
                    pass
                elif re.match(r"[A-Za-z_\\]", token):
                    header.append(token)
                    if direction:
                        declare(token, direction, "header")
                else:
                    raise LefError(f"{path}: cannot read the port list of module {name} at '{token}'")
                j += 1
            i = close + 1

        # Read declarations in the body, skipping functions and tasks
        while i < len(tokens):
            token = tokens[i]
            if token in ("function", "task"):
                try:
                    i = tokens.index("end" + token, i)
                except ValueError:
                    raise LefError(f"{path}: {token} without end{token} in module {name}")
            elif token in VERILOG_DIRECTIONS:
                direction = VERILOG_DIRECTIONS[token]
                i += 1
                while i < len(tokens) and tokens[i] != ";":
                    if tokens[i] == "[":
                        i = skip_group(tokens, i, "[", "]") - 1
                    elif tokens[i] == "=":
                        i = skip_value(tokens, i + 1) - 1
                    elif tokens[i] not in VERILOG_TYPES and re.match(r"[A-Za-z_\\]", tokens[i]):
                        declare(tokens[i], direction, "body")
                    i += 1
            i += 1
    except LefError as error:
        if str(error).startswith(path):
            raise
        raise LefError(f"{path}: module {name}: {error}")

    # Require a direction on every port
    for port in header:
        if port not in directions:
            raise LefError(f"{path}: port {port} of module {name} has no direction")
    return directions


# Layout

def um(value, dbu, path):
    # Keep up to 3 decimals and refuse anything finer than 1 nm
    nanometres = value * dbu * 1000.0
    rounded = round(nanometres)
    if abs(nanometres - rounded) > 1e-6:
        raise LefError(f"{path}: coordinate {value * dbu:g} um is off the 1 nm grid")
    text = f"{rounded / 1000.0:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def rectangles(region, path, what):
    boxes = []
    for piece in region.decompose_convex_to_region(db.Polygon.PO_any).each():
        if not piece.is_box():
            raise LefError(f"{path}: {what} is not Manhattan near {piece.bbox()}")
        box = piece.bbox()
        boxes.append((box.left, box.bottom, box.right, box.top))
    return sorted(boxes)


def read_layout(path):
    if not os.path.isfile(path):
        raise LefError(f"{path}: GDS file not found")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LefError(f"{path}: cannot read GDS ({str(error).splitlines()[0]})")

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(c.name for c in tops) or "none"
        raise LefError(f"{path}: expected one top cell, found {len(tops)} ({names})")
    top = tops[0]

    # Map layer/datatype to index
    layers = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layers[(info.layer, info.datatype)] = index

    def region(key):
        if key not in layers:
            return db.Region()
        return db.Region(top.begin_shapes_rec(layers[key]))

    def texts(key):
        if key not in layers:
            return db.Texts()
        return db.Texts(top.begin_shapes_rec(layers[key]))

    # Keep the layout alive because the regions below still read from it
    return {
        "layout": layout,
        "name": top.name,
        "dbu": layout.dbu,
        "boundary": region(LAYERS["prBoundary.boundary"]),
        "metal1": region(LAYERS["Metal1"]).merged(),
        "pins": region(LAYERS["Metal1.pin"]).merged(),
        "labels": texts(LAYERS["Metal1.text"]),
        "via1": region(LAYERS["Via1"]).merged(),
        "metal2": region(LAYERS["Metal2"]).merged(),
        "activ": region(LAYERS["Activ"]).merged(),
        "gatpoly": region(LAYERS["GatPoly"]).merged(),
        "cont": region(LAYERS["Cont"]).merged(),
    }


# Antenna areas

def trace_net(start, conductors):
    """The shapes of each conductor on the net of the Metal1 in start."""
    net = {layer: db.Region() for layer in CONDUCTORS}
    net["Metal1"] = start.dup()
    count = None
    while count != sum(region.count() for region in net.values()):
        count = sum(region.count() for region in net.values())
        for first, second in LINKS:
            net[second] = (net[second] + conductors[second].overlapping(net[first])).merged()
            net[first] = (net[first] + conductors[first].overlapping(net[second])).merged()
    return net


def antenna_areas(cell, port_pins, port_metal, directions, gds_path):
    """Gate and diffusion area of each signal pin, in database units squared."""
    name = cell["name"]

    # Require the device layers
    for layer_name in DEVICE_LAYERS:
        if cell[layer_name.lower()].is_empty():
            number, datatype = LAYERS[layer_name]
            raise LefError(f"{gds_path}: cell {name} has no {layer_name} ({number}/{datatype}), "
                           f"so the antenna areas of its pins cannot be found")

    # Split Activ into gates and diffusion
    activ, gatpoly = cell["activ"], cell["gatpoly"]
    gates = (activ & gatpoly).merged()
    conductors = {
        "Metal1": cell["metal1"],
        "Via1": cell["via1"],
        "Metal2": cell["metal2"],
        "Cont": cell["cont"],
        "GatPoly": gatpoly,
        "diffusion": (activ - gatpoly).merged(),
    }

    areas = {}
    for port, direction in directions.items():
        net = trace_net(port_metal[port], conductors)

        # Refuse a net that reaches another pin below or above Metal1
        for other, shapes in port_pins.items():
            if other != port and not net["Metal1"].interacting(shapes).is_empty():
                raise LefError(f"{gds_path}: pins {port} and {other} of cell {name} are one net "
                               f"through Cont, diffusion, GatPoly, Via1 or Metal2")

        gate = gates.overlapping(net["GatPoly"]).area()
        diffusion = net["diffusion"].area()

        # Keep only the drains of an output, as the kit does, because they guard the gates it drives
        if direction == "OUTPUT":
            if diffusion == 0:
                raise LefError(f"{gds_path}: output {port} of cell {name} reaches no diffusion")
            gate = 0
        elif gate == 0 and diffusion == 0:
            raise LefError(f"{gds_path}: {direction.lower()} {port} of cell {name} reaches no gate "
                           f"and no diffusion")
        areas[port] = (gate, diffusion)
    return areas


# Pins and obstructions

def build_macro(gds_path, spice_path, verilog_path):
    cell = read_layout(gds_path)
    name = cell["name"]
    dbu = cell["dbu"]

    ports = read_subckt_ports(spice_path, name)
    directions = read_verilog_ports(verilog_path, name)

    # Check the boundary
    boundary = cell["boundary"]
    if boundary.is_empty():
        raise LefError(f"{gds_path}: cell {name} has no prBoundary (189/4)")
    if not boundary.merged().is_box():
        raise LefError(f"{gds_path}: prBoundary (189/4) of cell {name} is not one rectangle")
    bbox = boundary.bbox()
    if bbox.left != 0 or bbox.bottom != 0:
        raise LefError(f"{gds_path}: prBoundary of cell {name} starts at "
                       f"({bbox.left * dbu:g}, {bbox.bottom * dbu:g}) um, not at the origin")

    # Match the port lists
    for port in ports:
        if port in SUPPLY_PINS:
            continue
        if port not in directions:
            raise LefError(f"{verilog_path}: signal port {port} of {spice_path} is missing "
                           f"from module {name}")
    for port in directions:
        if port not in ports:
            raise LefError(f"{verilog_path}: port {port} of module {name} is not in "
                           f".subckt {name} of {spice_path}")

    # Attach each label to its pin shape
    pins = cell["pins"]
    port_pins = {port: db.Region() for port in ports}
    for label in cell["labels"].each():
        text = label.string
        x, y = label.position().x * dbu, label.position().y * dbu
        if text not in port_pins:
            raise LefError(f"{gds_path}: label '{text}' at ({x:g}, {y:g}) um is not a port "
                           f"of .subckt {name} in {spice_path}")
        under = pins.interacting(db.Texts(label))
        if under.is_empty():
            raise LefError(f"{gds_path}: label '{text}' at ({x:g}, {y:g}) um is not on a "
                           f"Metal1 pin shape (8/2)")
        port_pins[text] += under
    for port in ports:
        if port_pins[port].is_empty():
            raise LefError(f"{gds_path}: port {port} of .subckt {name} has no label on "
                           f"Metal1 text (8/25)")

    # Collect the Metal1 connected to each pin
    metal1 = cell["metal1"]
    port_metal = {}
    owner = {}
    for port in ports:
        connected = metal1.interacting(port_pins[port])
        if connected.is_empty():
            raise LefError(f"{gds_path}: pin {port} has no Metal1 (8/0) under its pin shape")
        for polygon in connected.each():
            key = str(polygon)
            if key in owner:
                raise LefError(f"{gds_path}: Metal1 at {polygon.bbox()} connects pins "
                               f"{owner[key]} and {port}")
            owner[key] = port
        port_metal[port] = connected

    antenna = antenna_areas(cell, port_pins, port_metal, directions, gds_path)

    # Gather the obstructions
    labelled = db.Region()
    for port in ports:
        labelled += port_pins[port]
    obstructions = []
    for layer_name, region in (
        ("Metal1", metal1.not_interacting(labelled)),
        ("Via1", cell["via1"]),
        ("Metal2", cell["metal2"]),
    ):
        if not region.is_empty():
            obstructions.append((layer_name, rectangles(region, gds_path, layer_name)))

    return {
        "name": name,
        "dbu": dbu,
        "size": (bbox.right, bbox.top),
        "ports": ports,
        "directions": directions,
        "metal": {port: rectangles(port_metal[port], gds_path, f"Metal1 of pin {port}") for port in ports},
        "antenna": antenna,
        "obstructions": obstructions,
    }


# LEF text

def display_path(path):
    path = os.path.normpath(path)
    if os.path.isabs(path):
        relative = os.path.relpath(path)
        if not relative.startswith(".."):
            return relative
    return path


def area_text(area, dbu):
    # Write square um to 6 decimals, which is exact for shapes on the 1 nm grid
    square_nm = round(area * (dbu * 1000.0) ** 2)
    return f"{square_nm / 1e6:.6f}".rstrip("0").rstrip(".")


def write_lef(macro, sources, gds_path):
    name = macro["name"]
    dbu = macro["dbu"]

    def rect_lines(boxes, indent):
        return [indent + "RECT " + " ".join(um(v, dbu, gds_path) for v in box) + " ;"
                for box in boxes]

    gds, schematic, verilog = (display_path(p) for p in sources)
    lines = [
        f"# Generated by python3 -m lullgate.lef from {gds}, {schematic} and {verilog}; do not edit",
        "",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {um(macro['size'][0], dbu, gds_path)} BY {um(macro['size'][1], dbu, gds_path)} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]

    # Write the pins in .subckt order
    for port in macro["ports"]:
        lines.append(f"  PIN {port}")
        if port in SUPPLY_PINS:
            lines += [
                "    DIRECTION INOUT ;",
                f"    USE {SUPPLY_PINS[port]} ;",
                "    SHAPE ABUTMENT ;",
            ]
        else:
            lines += [
                f"    DIRECTION {macro['directions'][port]} ;",
                "    USE SIGNAL ;",
            ]

            # Place the antenna areas as the kit does
            gate, diffusion = macro["antenna"][port]
            if diffusion:
                lines.append(f"    ANTENNADIFFAREA {area_text(diffusion, dbu)} LAYER Metal1 ;")
            if gate:
                lines += ["    ANTENNAMODEL OXIDE1 ;",
                          f"      ANTENNAGATEAREA {area_text(gate, dbu)} LAYER Metal1 ;"]
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += rect_lines(macro["metal"][port], "        ")
        lines += ["    END", f"  END {port}"]

    # Write the obstructions
    if macro["obstructions"]:
        lines.append("  OBS")
        for layer_name, boxes in macro["obstructions"]:
            lines.append(f"    LAYER {layer_name} ;")
            lines += rect_lines(boxes, "      ")
        lines.append("  END")

    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = cli.parser("lullgate.lef", "Write the LEF macro of one cell.")
    parser.add_argument("--gds", required=True, help="cell layout, build/gds/NAME.gds")
    parser.add_argument("--spice", required=True, help="schematic, cells/NAME/NAME.spice")
    parser.add_argument("--verilog", required=True, help="model, cells/NAME/NAME.v")
    parser.add_argument("--out", required=True, help="LEF to write, build/lef/NAME.lef")
    args = parser.parse_args(argv)
    macro = build_macro(args.gds, args.spice, args.verilog)
    text = write_lef(macro, (args.gds, args.spice, args.verilog), args.gds)

    # Replace the output in one step so a failed run leaves no partial file
    folder = os.path.dirname(args.out)
    if folder:
        os.makedirs(folder, exist_ok=True)
    temporary = args.out + ".tmp"
    with open(temporary, "w", encoding="utf-8", newline="\n") as handle:
        handle.write(text)
    os.replace(temporary, args.out)

    obstruction_count = sum(len(boxes) for _, boxes in macro["obstructions"])
    print(f"lef: {macro['name']}: {len(macro['ports'])} pins, {obstruction_count} OBS rectangles "
          f"-> {args.out}", file=sys.stderr)
    return cli.CLEAN


if __name__ == "__main__":
    cli.main_guard(main)
