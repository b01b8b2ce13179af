"""State-node spacing deck"""

import math
import pathlib
import sys

import klayout.db as db

from lullgate import cli, kit, table
from lullgate.decks import common
from lullgate.decks.common import DeckError, plural
from lullgate.kit import LAYERS


def progress(message):
    cli.progress("state-node", message)


# Read the nodes file of a cell

def read_nodes(folder, name, declared):
    path, data, nodes = common.read_nodes(folder, name)

    # Refuse a file written from another table
    written = data.get("critical_pairs")
    if written is not None:
        if not isinstance(written, list) or not all(isinstance(p, list) and len(p) == 2 for p in written):
            raise DeckError(f"{path}: critical_pairs: not a list of pairs")
        if sorted(tuple(map(str, p)) for p in written) != sorted(declared):
            raise DeckError(f"{path}: critical_pairs differ from the table's for {name}; rebuild the cell")
    return path, nodes


# Find the pair nets of a kit cell through its LVS cross-reference

def read_cross_reference(folder, name, pairs):
    """Return (path, {net: lvsdb layout net}) for the pair nets, named as in the kit's CDL."""
    path = pathlib.Path(folder) / f"{name}.lvsdb"
    if not path.is_file():
        raise DeckError(f"{path}: no such file")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as error:
        raise DeckError(f"{path}: cannot be read as an LVS database ({' '.join(str(error).split())})") from None
    # Look names up without case, because the CDL reader writes them in capitals
    reference = lvs.reference
    circuits = [c for c in reference.each_circuit() if c.name.upper() == name.upper()] if reference else []
    schematic = circuits[0] if circuits else None
    if schematic is None:
        raise DeckError(f"{path}: holds no schematic circuit {name}")

    # Trust the cross-reference only when the cell matches its CDL
    xref = lvs.xref()
    matched = [pair for pair in xref.each_circuit_pair()
               if pair.second() is not None and pair.second().name == schematic.name]
    if not matched or matched[0].status() != db.NetlistCrossReference.Match:
        raise DeckError(f"{path}: {name} does not match its CDL")

    nets = {}
    for pair in pairs:
        for net_name in pair:
            net = next((n for n in schematic.each_net() if n.name.upper() == net_name.upper()), None)
            other = xref.other_net_for(net) if net is not None else None
            if net is None:
                raise DeckError(f"{path}: pair net {net_name} is not a net of {name} in the CDL")
            if other is None:
                raise DeckError(f"{path}: pair net {net_name} has no layout net in the cross-reference")
            nets[net_name] = other
    return path, lvs, nets


def inside_point(polygon):
    """A point one database unit inside an edge of the polygon."""
    for edge in polygon.each_edge():
        middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
        for dx, dy in ((0, 1), (0, -1), (1, 0), (-1, 0)):
            point = db.Point(middle.x + dx, middle.y + dy)
            if polygon.inside(point) and not any(other.contains(point) for other in polygon.each_edge()):
                return point
    return None


# Trace the nets of one cell

class Nets:

    def __init__(self, layout, cell):
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        l2n = self.l2n

        def layer(name):
            index = layout.find_layer(*LAYERS[name])
            if index is None:
                return l2n.make_layer(name.replace(" ", "_"))
            return l2n.make_layer(index, name.replace(" ", "_"))

        activ, self.poly, contact = layer("Activ"), layer("GatPoly"), layer("Cont")
        self.metal1, via1, metal2 = layer("Metal1"), layer("Via1"), layer("Metal2")

        # Split Activ at the gates into source and drain regions
        self.diffusion = activ - self.poly
        l2n.register(self.diffusion, "diffusion")

        # Join the conductors
        for conductor in (self.diffusion, self.poly, self.metal1, metal2):
            l2n.connect(conductor)
        for conductor in (self.diffusion, self.poly, self.metal1):
            l2n.connect(conductor, contact)
        l2n.connect(self.metal1, via1)
        l2n.connect(metal2, via1)
        l2n.extract_netlist()
        self.metal_shapes = db.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS["Metal1"]))) \
            if layout.find_layer(*LAYERS["Metal1"]) is not None else db.Region()

        # Read the port labels
        self.labels = {}
        index = layout.find_layer(*LAYERS["Metal1.text"])
        if index is not None:
            for text in db.Texts(cell.begin_shapes_rec(index)).each():
                self.labels.setdefault(text.string, []).append(db.DPoint(text.x * self.dbu, text.y * self.dbu))

    def probe(self, x, y):
        """Return the net under a point on Metal1 or diffusion, or None."""
        point = db.DPoint(x, y)

        # Take Metal1 first, because a node's strap can run over the diffusion of another net
        for region in (self.metal1, self.diffusion):
            net = self.l2n.probe_net(region, point)
            if net is not None:
                return net
        return None

    def metal_net(self, region):
        """Return the own nets under a region of another extraction, if it lies on Metal1 only."""
        found = {}
        if region.is_empty() or not (region - self.metal_shapes).is_empty():
            return found
        for polygon in region.each_merged():
            point = inside_point(polygon)
            if point is None:
                continue
            net = self.probe(point.x * self.dbu, point.y * self.dbu)
            if net is not None:
                found[net.cluster_id] = net
        return found

    def polygons(self, net):
        return list(self.l2n.shapes_of_net(net, self.diffusion, True).merged().each())


# Measure the least distance between two sets of polygons

def closest_on_segment(point, start, end):
    dx, dy = end[0] - start[0], end[1] - start[1]
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((point[0] - start[0]) * dx + (point[1] - start[1]) * dy) / length))
    return (start[0] + t * dx, start[1] + t * dy)


def edges(polygon):
    return [((e.p1.x, e.p1.y), (e.p2.x, e.p2.y)) for e in polygon.each_edge()]


def least_distance(first, second):
    """Return (squared distance, point on first, point on second) in database units."""
    best = None
    for a in first:
        for b in second:
            for edge_a in edges(a):
                for edge_b in edges(b):
                    candidates = [(p, closest_on_segment(p, *edge_b)) for p in edge_a]
                    candidates += [(closest_on_segment(q, *edge_a), q) for q in edge_b]
                    for p, q in candidates:
                        key = ((p[0] - q[0]) ** 2 + (p[1] - q[1]) ** 2, p, q)
                        if best is None or key < best:
                            best = key
    return best


# Check one cell

def check_cell(layout, cell, pairs, nodes, nodes_path, limit, source, cross=None):
    """Return one (pair, text, violation) a pair, sorted by pair."""
    nets = Nets(layout, cell)

    # Map the nets of the kit's LVS onto the own extraction through their Metal1
    found = {}
    if cross is not None:
        lvs_path, lvs, lvs_nets = cross
        for name, lvs_net in sorted(lvs_nets.items()):
            own = {}
            for layer_name in lvs.layer_names():
                own.update(nets.metal_net(lvs.shapes_of_net(lvs_net, lvs.layer_by_name(layer_name), True)))
            if len(own) != 1:
                raise DeckError(f"{lvs_path}: net {name} covers {len(own)} Metal1 nets of {cell.name} in {source}")
            found[name] = next(iter(own.values()))

    # Place every node of the file
    for name, (x, y) in sorted(nodes.items()):
        net = nets.probe(x, y)
        if net is None:
            raise DeckError(f"{nodes_path}: node {name} at {x:.3f}, {y:.3f} um lies on no Metal1 or "
                            f"diffusion of {cell.name} in {source}")
        found[name] = net

    def resolve(name):
        if name in found:
            return found[name]
        if name not in nets.labels:
            raise DeckError(f"{cell.name}: pair net {name} is neither a node of {nodes_path} nor a port label")
        traced = set()
        for point in nets.labels[name]:
            net = nets.probe(point.x, point.y)
            if net is None:
                raise DeckError(f"{cell.name}: port label {name} at {point.x:.3f}, {point.y:.3f} um "
                                f"lies on no Metal1 in {source}")
            traced.add(net.cluster_id)
            found.setdefault(name, net)
        if len(traced) > 1:
            raise DeckError(f"{cell.name}: port labels {name} lie on {len(traced)} separate nets in {source}")
        return found[name]

    def um(value):
        return f"{value * nets.dbu:.3f}"

    limit_dbu = round(limit / nets.dbu)
    results = []
    for pair in sorted(pairs):
        first, second = (resolve(name) for name in pair)
        label = f"{cell.name} {pair[0]} {pair[1]}"

        # Report a shared net as a violation
        if first.cluster_id == second.cluster_id:
            results.append((pair, f"{label}: one net, the two nodes share their diffusion, violation", True))
            continue

        shapes = []
        for name, net in zip(pair, (first, second)):
            polygons = nets.polygons(net)
            if not polygons:
                raise DeckError(f"{cell.name}: net {name} reaches no source or drain diffusion in {source}")
            shapes.append(polygons)
        squared, p, q = least_distance(*shapes)
        distance = math.sqrt(squared)
        where = (f"{pair[0]} at {um(p[0])}, {um(p[1])} um, {pair[1]} at {um(q[0])}, {um(q[1])} um")
        if squared < limit_dbu ** 2:
            results.append((pair, f"{label}: {um(distance)} um, under {um(limit_dbu)} um, violation ({where})",
                            True))
        else:
            results.append((pair, f"{label}: {um(distance)} um, clean ({where})", False))
    return results


# Write the report

def render(library, table_path, sources, folder, command, results, limit):
    lines = [f"# state-node deck on library {library}, table {table_path}, GDS {' '.join(sources)}, "
             f"nets from {folder}; command: {command}", ""]
    pairs = violations = 0
    for name, lines_of_cell in results:
        if not lines_of_cell:
            lines.append(f"{name}: no declared pair")
        for _, text, violation in lines_of_cell:
            lines.append(text)
            pairs += 1
            violations += violation
    lines.append("")
    lines.append(f"state-node {library}: {plural(len(results), 'cell')}, {plural(pairs, 'pair')}, "
                 f"{plural(violations, 'violation')} of the {limit:.3f} um minimum")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = common.parser("state-node", "Measure the spacing of critical state nodes.")
    sources = parser.add_mutually_exclusive_group(required=True)
    sources.add_argument("--nodes", help="folder of the NAME.nodes.yaml files")
    sources.add_argument("--lvs", help="folder of the NAME.lvsdb files of the kit's LVS, for kit cells")
    arguments = parser.parse_args(argv)
    out, command = common.start("state-node", arguments, argv)

    # Read the inputs
    rules = table.load(arguments.table)
    limit = rules.own("state_node_spacing_min_um")
    progress(f"table {arguments.table} loads, minimum {limit:.3f} um")
    folder = arguments.nodes or arguments.lvs
    if not pathlib.Path(folder).is_dir():
        raise DeckError(f"--{'nodes' if arguments.nodes else 'lvs'} {folder}: no such folder")
    cells = common.read_library(arguments.gds, report=progress)
    progress(f"{plural(len(cells), 'cell')} to check")

    # Measure each cell's pairs
    results = []
    for name, layout, cell, source in cells:
        pairs = rules.pairs(name)
        if not pairs:
            results.append((name, []))
            continue
        progress(f"{name}: {plural(len(pairs), 'pair')}")
        if arguments.lvs:
            cross = read_cross_reference(arguments.lvs, name, pairs)
            results.append((name, check_cell(layout, cell, pairs, {}, cross[0], limit, source, cross)))
        else:
            nodes_path, nodes = read_nodes(arguments.nodes, name, pairs)
            results.append((name, check_cell(layout, cell, pairs, nodes, nodes_path, limit, source)))

    # Write the report
    sources = [kit.show(path) for path in arguments.gds]
    report = render(arguments.library, arguments.table, sources, folder, command, results, limit)
    common.write_text(out, report)
    sys.stdout.write(report)
    progress(f"wrote {out}")
    return common.verdict(any(violation for _, lines in results for _, _, violation in lines))


if __name__ == "__main__":
    cli.main_guard(main)
