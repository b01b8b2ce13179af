#!/usr/bin/env python3
"""State-node deck test inputs"""
# This script generates test inputs. It writes small GDS cells, their nodes files and two
# rule tables into the folder given as its argument, for tests/test_state_node_deck.py.

import pathlib
import sys

import klayout.db as db
import yaml

from lullgate import table as rule_table
from lullgate.kit import LAYERS

ROOT = pathlib.Path(__file__).resolve().parents[2]

# Pairs of each case cell as the table declares them
PAIRS = {
    "case_near": [["ZB", "Z"]],
    "case_limit": [["ZB", "Z"]],
    "case_shared": [["ZB", "Z"]],
    "case_off_shape": [["ZB", "Z"]],
    "case_unknown": [["ZB", "Q"]],
    "case_no_nodes": [["ZB", "Z"]],
    "case_two": [["a", "b"], ["c", "d"]],
}


def um(value):
    return round(value * 1000)


class Drawing:

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.nodes = {}

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))

    def port(self, net, x1, y1, x2, y2):
        self.box("Metal1", x1, y1, x2, y2)
        self.box("Metal1.pin", x1, y1, x2, y2)
        text = db.Text(net, db.Trans(db.Point(um((x1 + x2) / 2), um((y1 + y2) / 2))))
        self.cell.shapes(self.layout.layer(*LAYERS["Metal1.text"])).insert(text)

    def write(self, folder, pairs):
        self.layout.write(str(folder / f"{self.name}.gds"))
        record = {"cell": self.name, "nodes": {net: {"at_um": list(point)} for net, point in self.nodes.items()},
                  "critical_pairs": pairs}
        (folder / "nodes" / f"{self.name}.nodes.yaml").write_text(yaml.safe_dump(record, sort_keys=False))


# Split one Activ strip with a gate, ZB on the left and the Z port contacted on the right

def split_strip(name, gate_length, contact_on="right"):
    drawing = Drawing(name)
    gate_left = 1.0
    gate_right = gate_left + gate_length
    drawing.box("Activ", 0.2, 0.5, gate_right + 0.6, 1.2)
    drawing.box("GatPoly", gate_left, 0.3, gate_right, 1.4)
    drawing.nodes["ZB"] = [0.5, 0.85]

    # Contact the Z port to one side of the gate
    x = gate_right + 0.3 if contact_on == "right" else 0.5
    drawing.box("Cont", x - 0.08, 0.77, x + 0.08, 0.93)
    drawing.box("Metal1", x - 0.13, 0.72, x + 0.13, 0.98)
    drawing.port("Z", x - 0.13, 0.98, x + 0.13, 1.6)
    return drawing


# Draw four islands of unequal spacing, in either shape order

def two_pairs(reverse):
    drawing = Drawing("case_two")
    islands = [("a", 0.2, 0.5), ("b", 1.5, 2.0), ("c", 0.2, 2.0), ("d", 1.35, 3.5)]
    for net, x, y in reversed(islands) if reverse else islands:
        drawing.box("Activ", x, y, x + 0.5, y + 0.5)
        drawing.nodes[net] = [x + 0.25, y + 0.25]
    return drawing


def write_table(path, order):
    data = rule_table.read_yaml(ROOT / rule_table.DEFAULT_PATH)
    data["cells"] = {name: {"critical_pairs": order(PAIRS[name]), "keepers": []} for name in order(list(PAIRS))}
    rule_table.validate(data, path)
    path.write_text(yaml.safe_dump(data, sort_keys=False))


def main():
    folder = pathlib.Path(sys.argv[1])
    (folder / "nodes").mkdir(parents=True, exist_ok=True)

    # Write the cells
    print("state-node cases: one grid step past the limit and exactly at it")
    split_strip("case_near", 0.595).write(folder, PAIRS["case_near"])
    split_strip("case_limit", 0.600).write(folder, PAIRS["case_limit"])

    print("state-node cases: a shared diffusion, a node off its shapes, an unknown net")
    split_strip("case_shared", 0.600, contact_on="left").write(folder, PAIRS["case_shared"])
    off_shape = split_strip("case_off_shape", 0.600)
    off_shape.nodes["ZB"] = [0.5, 2.5]
    off_shape.write(folder, PAIRS["case_off_shape"])
    split_strip("case_unknown", 0.600).write(folder, PAIRS["case_unknown"])
    split_strip("case_no_nodes", 0.600).layout.write(str(folder / "case_no_nodes.gds"))

    print("state-node cases: two pairs in both orders")
    forward = folder / "forward"
    reverse = folder / "reverse"
    for place, flipped in ((forward, False), (reverse, True)):
        (place / "nodes").mkdir(parents=True, exist_ok=True)
        pairs = list(reversed(PAIRS["case_two"])) if flipped else PAIRS["case_two"]
        two_pairs(flipped).write(place, pairs)

    # Write a garbled GDS and the two tables
    (folder / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file at all")
    write_table(folder / "table.yaml", lambda items: items)
    write_table(folder / "table_reverse.yaml", lambda items: list(reversed(items)))
    print(f"state-node cases: wrote {folder}")


if __name__ == "__main__":
    main()
