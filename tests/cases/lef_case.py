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

# Devices, in nm: an NMOS 740 wide and a PMOS 1120 wide under one gate 130 long
ACTIV = {
    "nmos": (200, 300, 1200, 1040),
    "pmos": (200, 2300, 1200, 3420),
}
GATPOLY = [(640, 180, 770, 3540), (370, 1575, 770, 1795)]
CONT = {
    "A": [(420, 1605, 580, 1765)],
    "VSS": [(380, 500, 540, 660)],
    "VDD": [(380, 2700, 540, 2860)],
    "Y": [(890, 700, 1050, 860), (890, 2700, 1050, 2860)],
}

# Gate cut in two, the upper half fed from pin A through Metal2
SPLIT_GATPOLY = [(640, 180, 770, 1850), (370, 1575, 770, 1795), (640, 1950, 770, 3540)]
SPLIT_METAL1 = (650, 1950, 800, 2150)
SPLIT_CONT = (665, 1975, 755, 2065)
SPLIT_VIA1 = [(340, 1560, 440, 1660), (680, 2030, 780, 2130)]
SPLIT_METAL2 = (330, 1550, 790, 2140)

# Metal2 that joins pins A and Y
SHORT_VIA1 = [(340, 1560, 440, 1660), (900, 1560, 1000, 1660)]
SHORT_METAL2 = (330, 1550, 1010, 1670)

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
              no_boundary=False, short=False, second_top=False, drop_layer=None, split_gate=False,
              link_split=True, drop_contacts=None, metal2_short=False):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(NAME)
    child = layout.create_cell(NAME + "_via")

    def layer(number, datatype):
        return layout.layer(number, datatype)

    def draw(cell, number, datatype, boxes):
        if (number, datatype) != drop_layer:
            for box in boxes:
                cell.shapes(layer(number, datatype)).insert(db.Box(*box))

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

    # Draw the devices
    draw(top, 1, 0, ACTIV.values())
    draw(top, 5, 0, SPLIT_GATPOLY if split_gate else GATPOLY)
    for net, boxes in CONT.items():
        if net != drop_contacts:
            draw(top, 6, 0, boxes)
    if split_gate:
        draw(top, 8, 0, [SPLIT_METAL1])
        draw(top, 6, 0, [SPLIT_CONT])
        if link_split:
            draw(top, 19, 0, SPLIT_VIA1)
            draw(top, 10, 0, [SPLIT_METAL2])
    if metal2_short:
        draw(top, 19, 0, SHORT_VIA1)
        draw(top, 10, 0, [SHORT_METAL2])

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
               verilog_style="plain", no_direction=None, drop_verilog_port=None, drop_layer=None,
               split_gate=False, link_split=True, drop_contacts=None, metal2_short=False):
    os.makedirs(folder, exist_ok=True)
    gds = os.path.join(folder, NAME + ".gds")
    spice = os.path.join(folder, NAME + ".spice")
    verilog = os.path.join(folder, NAME + ".v")
    write_gds(gds, labels, drop_label, extra_label, off_pin_label, no_boundary, short, second_top,
              drop_layer, split_gate, link_split, drop_contacts, metal2_short)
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
    parser.add_argument("--drop-layer", help="layer/datatype to leave out, e.g. 5/0")
    parser.add_argument("--split-gate", action="store_true")
    parser.add_argument("--unlinked-split", action="store_true")
    parser.add_argument("--drop-contacts", help="net whose Cont shapes are left out")
    parser.add_argument("--metal2-short", action="store_true")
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
        drop_layer=tuple(int(v) for v in args.drop_layer.split("/")) if args.drop_layer else None,
        split_gate=args.split_gate or args.unlinked_split,
        link_split=not args.unlinked_split,
        drop_contacts=args.drop_contacts,
        metal2_short=args.metal2_short,
    )
    print("lef_case: wrote " + ", ".join(paths), file=sys.stderr)


if __name__ == "__main__":
    main()
