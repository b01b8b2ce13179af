"""Generates LEF writer test inputs"""

import argparse
import os
import sys

import klayout.db as db

NAME = "LEFCASE"
PORTS = ["Y", "A", "VDD", "VSS"]
DBU = 0.001

BOUNDARY = (0, 0, 1440, 3780)

# Metal1 drawn per net, in nm; pieces of one net touch or overlap
METAL1 = {
    "VDD": [(0, 3560, 1440, 4000), (330, 2235, 590, 3600)],
    "VSS": [(0, -220, 1440, 220), (330, 220, 590, 1210)],
    "A": [(310, 1520, 625, 1850)],
    "Y": [(855, 610, 1085, 3175), (1085, 2800, 1300, 3000)],
}
ISLAND = (1150, 700, 1350, 1200)

# Pin shapes and label points, in nm
PIN_SHAPES = {
    "VDD": (0, 3560, 1440, 4000),
    "VSS": (0, -220, 1440, 220),
    "A": (310, 1520, 625, 1850),
    "Y": (855, 1500, 1085, 1900),
}
LABELS = {
    "VDD": (720, 3780),
    "VSS": (720, 0),
    "A": (470, 1690),
    "Y": (970, 1700),
}

# Upper layers drawn in a child cell
VIA1 = (1150, 850, 1340, 1040)
METAL2 = (1100, 800, 1400, 3300)

# Connected Metal1 of each pin once merged, as the LEF must show it
PIN_METAL = {
    "VDD": [(0, 3560, 1440, 4000), (330, 2235, 590, 3560)],
    "VSS": [(0, -220, 1440, 220), (330, 220, 590, 1210)],
    "A": [(310, 1520, 625, 1850)],
    "Y": [(855, 610, 1085, 3175), (1085, 2800, 1300, 3000)],
}


def write_gds(path, labels=None, drop_label=None, extra_label=None, off_pin_label=None,
              no_boundary=False, short=False, second_top=False):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(NAME)
    child = layout.create_cell(NAME + "_via")

    def layer(number, datatype):
        return layout.layer(number, datatype)

    # Draw the boundary
    if not no_boundary:
        top.shapes(layer(189, 4)).insert(db.Box(*BOUNDARY))

    # Draw Metal1 and the pins
    for net, boxes in METAL1.items():
        for box in boxes:
            top.shapes(layer(8, 0)).insert(db.Box(*box))
    top.shapes(layer(8, 0)).insert(db.Box(*ISLAND))
    for box in PIN_SHAPES.values():
        top.shapes(layer(8, 2)).insert(db.Box(*box))
    if short:
        top.shapes(layer(8, 0)).insert(db.Box(600, 1600, 900, 1700))

    # Write labels in the order asked
    texts = top.shapes(layer(8, 25))
    for net in labels or list(LABELS):
        if net == drop_label:
            continue
        x, y = LABELS[net]
        if net == off_pin_label:
            x, y = (1250, 950)
        texts.insert(db.Text(net, db.Trans(db.Vector(x, y))))
    if extra_label:
        texts.insert(db.Text(extra_label, db.Trans(db.Vector(960, 1600))))

    # Place the upper layers through an instance
    child.shapes(layer(19, 0)).insert(db.Box(*VIA1))
    child.shapes(layer(10, 0)).insert(db.Box(*METAL2))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))

    if second_top:
        layout.create_cell("STRAY").shapes(layer(8, 0)).insert(db.Box(0, 0, 100, 100))

    layout.write(path)


def write_spice(path, ports=None):
    ports = ports or PORTS
    first, rest = ports[:2], ports[2:]
    lines = [
        "* LEFCASE test cell",
        f".subckt {NAME} {' '.join(first)}",
    ]
    if rest:
        lines.append("* supplies follow")
        lines.append("+ " + " ".join(rest) + " W=1")
    lines += [
        "MP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u",
        "MN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u",
        ".ends",
        "",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def write_verilog(path, style="plain", no_direction=None, drop_port=None):
    signals = [("Y", "output"), ("A", "input")]
    signals = [(port, kind) for port, kind in signals if port != drop_port]
    if style == "ansi":
        # Put an undeclared port first, since an ANSI port takes the direction before it
        signals.sort(key=lambda signal: signal[0] != no_direction)
        declarations = []
        for port, kind in signals:
            if port == no_direction:
                declarations.append(port)
            else:
                declarations.append(f"{kind} wire {port}")
        lines = [
            f"module {NAME} (",
            "    " + ",\n    ".join(declarations),
            ");",
        ]
    else:
        lines = [f"module {NAME} ({', '.join(port for port, _ in signals)});"]
        for port, kind in signals:
            if port != no_direction:
                lines.append(f"  {kind} {port}; // {kind} pin")
    lines += [
        "  /* function */",
        "  assign Y = ~A;",
        "endmodule",
        "",
    ]
    with open(path, "w") as handle:
        handle.write("`timescale 1ns/1ps\n" + "\n".join(lines))


def write_case(folder, labels=None, drop_label=None, extra_label=None, off_pin_label=None,
               no_boundary=False, short=False, second_top=False, ports=None,
               verilog_style="plain", no_direction=None, drop_verilog_port=None):
    os.makedirs(folder, exist_ok=True)
    gds = os.path.join(folder, NAME + ".gds")
    spice = os.path.join(folder, NAME + ".spice")
    verilog = os.path.join(folder, NAME + ".v")
    write_gds(gds, labels, drop_label, extra_label, off_pin_label, no_boundary, short, second_top)
    write_spice(spice, ports)
    write_verilog(verilog, verilog_style, no_direction, drop_verilog_port)
    return gds, spice, verilog


def main():
    parser = argparse.ArgumentParser(description="Write the LEFCASE test cell.")
    parser.add_argument("folder")
    parser.add_argument("--labels", help="label order, e.g. Y,A,VSS,VDD")
    parser.add_argument("--ports", help=".subckt port order, e.g. Y,A,VDD,VSS")
    parser.add_argument("--drop-label")
    parser.add_argument("--extra-label")
    parser.add_argument("--off-pin-label")
    parser.add_argument("--no-boundary", action="store_true")
    parser.add_argument("--short", action="store_true")
    parser.add_argument("--second-top", action="store_true")
    parser.add_argument("--verilog-style", choices=["plain", "ansi"], default="plain")
    parser.add_argument("--no-direction")
    parser.add_argument("--drop-verilog-port")
    args = parser.parse_args()

    paths = write_case(
        args.folder,
        labels=args.labels.split(",") if args.labels else None,
        drop_label=args.drop_label,
        extra_label=args.extra_label,
        off_pin_label=args.off_pin_label,
        no_boundary=args.no_boundary,
        short=args.short,
        second_top=args.second_top,
        ports=args.ports.split(",") if args.ports else None,
        verilog_style=args.verilog_style,
        no_direction=args.no_direction,
        drop_verilog_port=args.drop_verilog_port,
    )
    print("lef_case: wrote " + ", ".join(paths), file=sys.stderr)


if __name__ == "__main__":
    main()
