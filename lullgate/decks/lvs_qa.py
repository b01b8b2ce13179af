"""LVS-side QA deck"""

import collections
import dataclasses
import pathlib
import sys
import textwrap

import klayout.db as db

from lullgate import cli, spice, table
from lullgate.decks import common
from lullgate.decks.common import DeckError, plural
from lullgate.kit import LAYERS

SUPPLIES = {"p": "VDD", "n": "VSS"}
OPPOSITE = {"p": "n", "n": "p"}
KIND_NAMES = {"p": "PMOS", "n": "NMOS"}
WELLS = {"p": "the NWell", "n": "the substrate"}
TAPS = {"p": "ntap", "n": "ptap"}

# Stop a path search by its count of steps, which no standard cell comes near
PATH_STEPS = 200_000


def progress(message):
    cli.progress("lvs-qa", message)


def key(name):
    return name.lower()


def ratio_text(value):
    return f"{value:.4f}"


# Describe a circuit by its named nets

@dataclasses.dataclass(frozen=True)
class Transistor:
    name: str              # as the netlist names it, or the schematic where it is known
    kind: str              # "n" or "p"
    gate: str              # net keys, in lower case
    ends: tuple
    body: str
    width_um: float
    length_um: float


@dataclasses.dataclass
class Circuit:
    name: str
    transistors: list
    ports: set             # net keys
    supplies: dict         # {"p": VDD key, "n": VSS key}
    shown: dict            # net key -> name for the report

    def show(self, net):
        return self.shown.get(net, net)

    def internal(self, net):
        return net not in self.ports and net not in self.supplies.values()


@dataclasses.dataclass(frozen=True)
class Group:
    """Transistors of one kind between the same two nets with the same gate: parallel, so their W/L add."""
    kind: str
    gate: str
    ends: tuple
    members: tuple

    @property
    def strength(self):
        return sum(t.width_um / t.length_um for t in self.members)

    @property
    def names(self):
        return "+".join(t.name for t in self.members)

    def other(self, net):
        return self.ends[1] if net == self.ends[0] else self.ends[0]


def signature(kind, gate, ends):
    return kind, gate, tuple(sorted(ends))


def series(groups):
    """Effective W/L of groups in series: 1 / sum(L/W)."""
    return 1.0 / sum(1.0 / group.strength for group in groups)


def micron(value):
    """A size in um with two decimals, or three where the third is not 0."""
    text = f"{value:.3f}"
    return text[:-1] if text.endswith("0") else text


def sizes(groups):
    """W/L in um of a path, each device as written in the netlist."""
    return ", ".join(f"{micron(t.width_um)}/{micron(t.length_um)}" for group in groups for t in group.members)


# Search the channels of a circuit

class Channels:

    def __init__(self, circuit):
        self.circuit = circuit

        # Group parallel devices
        found = collections.defaultdict(list)
        for transistor in circuit.transistors:
            found[signature(transistor.kind, transistor.gate, transistor.ends)].append(transistor)
        self.groups = [Group(kind, gate, ends, tuple(members))
                       for (kind, gate, ends), members in sorted(found.items())]

        # Index the groups by their ends
        self.on_net = collections.defaultdict(list)
        for group in self.groups:
            if group.ends[0] != group.ends[1]:
                for net in group.ends:
                    self.on_net[net].append(group)
        self.inverse = self.inverters()

    def paths(self, start, is_end, allowed=lambda group: True):
        """Every simple path of groups from start to a net where is_end holds, passing only internal nets."""
        found, steps = [], 0
        stack = [(start, (), frozenset([start]))]
        while stack:
            net, path, seen = stack.pop()
            for group in self.on_net[net]:
                steps += 1
                if steps > PATH_STEPS:
                    raise DeckError(f"{self.circuit.name}: more than {PATH_STEPS} steps in the channel paths from "
                                    f"{self.circuit.show(start)}")
                other = group.other(net)
                if group in path or other in seen or not allowed(group):
                    continue
                if is_end(other):
                    found.append(path + (group,))
                elif self.circuit.internal(other):
                    stack.append((other, path + (group,), seen | {other}))
        return found

    def to_supply(self, start):
        supplies = set(self.circuit.supplies.values())
        return self.paths(start, lambda net: net in supplies)

    def inverters(self):
        """{output: input} of every net driven by a plain inverter and nothing else."""
        circuit, found = self.circuit, {}
        for net, groups in self.on_net.items():
            gates = {group.gate for group in groups}
            if len(gates) != 1 or net in circuit.supplies.values():
                continue
            pulls = {(group.kind, group.other(net)) for group in groups}
            if pulls == {("n", circuit.supplies.get("n")), ("p", circuit.supplies.get("p"))}:
                found[net] = gates.pop()
        return found

    def feasible(self, groups):
        """Whether every group can conduct at once: NMOS gate at 1, PMOS gate at 0.

        Inputs are free, except that a supply is fixed and an inverter's output is the opposite of its input.
        """
        parent, parity = {}, {}

        # Tie each inverter's output to its input, inverted
        def find(net):
            flip = 0
            while parent.get(net, net) != net:
                flip ^= parity[net]
                net = parent[net]
            return net, flip

        for output, source in self.inverse.items():
            (a, fa), (b, fb) = find(output), find(source)
            if a != b:
                parent[a], parity[a] = b, fa ^ fb ^ 1

        # Ask for every gate's on value and every supply's level
        wanted = {}
        conditions = [(group.gate, 1 if group.kind == "n" else 0) for group in groups]
        conditions += [(net, 1 if kind == "p" else 0) for kind, net in self.circuit.supplies.items()]
        for net, value in conditions:
            root, flip = find(net)
            if wanted.setdefault(root, value ^ flip) != value ^ flip:
                return False
        return True


# Read the kit's LVS database of a cell

class Database:

    def __init__(self, path, cell_name, layout, cell):
        self.path = pathlib.Path(path)
        if not self.path.is_file():
            raise DeckError(f"{self.path}: no such file")
        self.lvs = db.LayoutVsSchematic()
        try:
            self.lvs.read(str(self.path))
        except RuntimeError as error:
            raise DeckError(f"{self.path}: cannot be read as an LVS database ({' '.join(str(error).split())})") from None
        netlist = self.lvs.netlist()
        circuits = [c for c in netlist.each_circuit() if c.name.upper() == cell_name.upper()] if netlist else []
        if not circuits:
            if netlist is not None and not any(True for _ in netlist.each_circuit()):
                self.circuit = None
                return
            raise DeckError(f"{self.path}: holds no layout circuit {cell_name}")
        self.circuit = circuits[0]
        if abs(self.lvs.internal_layout().dbu - layout.dbu) > 1e-12:
            raise DeckError(f"{self.path}: database unit {self.lvs.internal_layout().dbu} differs from the GDS's {layout.dbu}")

        # Find the database's Metal1 and Cont layers by their shapes in the GDS. The kit's deck derives them,
        # and the database keeps no name for a derived layer.
        self.metal1 = self.same_layer(layout, cell, "Metal1")
        self.contact = self.same_layer(layout, cell, "Cont")
        self.labels = next((i for i in self.lvs.layer_indexes()
                            if str(self.lvs.layer_info(i)) == "{}/{}".format(*LAYERS["Metal1.text"])), None)

        # Keep the source and drain shapes of every device for probing diffusion
        self.diffusion = []
        for net in self.circuit.each_net():
            for terminal in net.each_terminal():
                if terminal.terminal_def().name in ("S", "D"):
                    for region in self.lvs.shapes_of_terminal(terminal).values():
                        self.diffusion.append((region, net))

    def same_layer(self, layout, cell, name):
        index = layout.find_layer(*LAYERS[name])
        wanted = db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()
        if wanted.is_empty():
            return None
        for i in self.lvs.layer_indexes():
            if (self.lvs.layer_by_index(i).merged() ^ wanted).is_empty():
                return i
        raise DeckError(f"{self.path}: no layer of the database holds the {name} of {cell.name}")

    def probe(self, x, y):
        """The net under a point in um: Metal1 first, because a strap can run over another net's diffusion."""
        if self.metal1 is not None:
            net = self.lvs.probe_net(self.lvs.layer_by_index(self.metal1), db.DPoint(x, y))
            if net is not None:
                return net
        dbu = self.lvs.internal_layout().dbu
        point = db.Region(db.Box(round(x / dbu), round(y / dbu), round(x / dbu) + 1, round(y / dbu) + 1))
        found = {net.cluster_id: net for region, net in self.diffusion if not (region & point).is_empty()}
        return next(iter(found.values())) if len(found) == 1 else None

    def label_nets(self):
        """{label: net} of the Metal1 labels, each label on one net."""
        if self.labels is None:
            return {}
        dbu = self.lvs.internal_layout().dbu
        found = collections.defaultdict(dict)
        for text in self.lvs.texts_by_index(self.labels).each():
            net = self.probe(text.x * dbu, text.y * dbu)
            if net is None:
                raise DeckError(f"{self.path}: label {text.string} at {text.x * dbu:.3f}, {text.y * dbu:.3f} um "
                                f"lies on no Metal1")
            found[text.string][net.cluster_id] = net
        for name, nets in found.items():
            if len(nets) > 1:
                raise DeckError(f"{self.path}: labels {name} lie on {len(nets)} separate nets")
        return {name: next(iter(nets.values())) for name, nets in found.items()}

    def has_contact(self, net):
        if self.contact is None:
            return False
        return not self.lvs.shapes_of_net(net, self.lvs.layer_by_index(self.contact), True).is_empty()

    def reference_names(self):
        """{layout net cluster id: schematic net name} of the comparison, when the cell matches its schematic."""
        xref = self.lvs.xref()
        if xref is None:
            return None
        pairs = [pair for pair in xref.each_circuit_pair() if pair.first() is not None
                 and pair.first().name == self.circuit.name]
        if not pairs or pairs[0].status() != db.NetlistCrossReference.Match:
            return None
        return {pair.first().cluster_id: pair.second().name for pair in xref.each_net_pair(pairs[0])
                if pair.first() is not None and pair.second() is not None}


def local(net):
    """A net of the netlist as lullgate.spice names it, without the writer's escapes."""
    return net.replace("\\", "").lower()


def match_nets(netlist, database):
    """{netlist net: database net}, paired by KLayout's netlist comparer, which must pair every net.

    The two come from two runs of the same extraction, and the kit's writer numbers devices and unnamed nets
    afresh in each, so neither names nor device order can pair them.
    """
    where = f"{netlist.path} and {database.path}"

    # Read the netlist a second time with KLayout's reader
    written = db.Netlist()
    try:
        written.read(str(netlist.path), db.NetlistSpiceReader())
    except RuntimeError as error:
        raise DeckError(f"{netlist.path}: KLayout cannot read it ({' '.join(str(error).split())})") from None

    # Pair the transistors only, because the two write other devices, such as antenna diodes, as unlike classes
    for circuit in (c for netlist_read in (database.lvs.netlist(), written) for c in netlist_read.each_circuit()):
        for device in list(circuit.each_device()):
            if not any(kind in device.device_class().name.lower() for kind in ("nmos", "pmos")):
                circuit.remove_device(device)
    pairs = db.NetlistCrossReference()
    db.NetlistComparer().compare(database.lvs.netlist(), written, pairs)

    # Take the partner of every net of the netlist's transistors
    matched = [pair for pair in pairs.each_circuit_pair() if pair.first() is not None and pair.second() is not None
               and pair.first().name == database.circuit.name]
    if not matched or matched[0].status() != db.NetlistCrossReference.Match:
        raise DeckError(f"{where}: the netlist and the database of {netlist.name} do not pair")
    found = {local(pair.second().expanded_name()): pair.first() for pair in pairs.each_net_pair(matched[0])
             if pair.first() is not None and pair.second() is not None}
    for device in netlist.devices:
        for net in (device.drain, device.gate, device.source, device.body):
            if local(net) not in found:
                raise DeckError(f"{where}: net {net} of {device.name} has no partner in the database")
    return found


# Name the nets of a cell

def read_nodes(folder, name):
    path, _, nodes = common.read_nodes(folder, name)
    return path, nodes


def build_circuit(name, netlist, database, nodes=None, nodes_path=None, spelling=None):
    """The circuit of the netlist with its nets named by the Metal1 labels and the nodes, or by the schematic.

    spelling gives each schematic net as written, because the kit's CDL reader turns names into capitals.
    Return the circuit with {net key: database net}.
    """
    to_database = match_nets(netlist, database)
    by_cluster = {net.cluster_id: own for own, net in to_database.items()}
    names = {}

    # Name the nets under the labels
    labels = database.label_nets()
    for label, net in sorted(labels.items()):
        if net.cluster_id in by_cluster:
            names[net.cluster_id] = label

    # Name the internal nets by the points of the nodes file, or through the comparison
    if nodes is not None:
        for node, (x, y) in sorted(nodes.items()):
            net = database.probe(x, y)
            if net is None:
                raise DeckError(f"{nodes_path}: node {node} at {x:.3f}, {y:.3f} um lies on no Metal1 or "
                                f"source or drain of {name}")
            if net.cluster_id in names:
                raise DeckError(f"{nodes_path}: node {node} at {x:.3f}, {y:.3f} um lies on net "
                                f"{names[net.cluster_id]} of {name}")
            names[net.cluster_id] = node
    else:
        for cluster, schematic in (database.reference_names() or {}).items():
            names.setdefault(cluster, (spelling or {}).get(key(schematic), schematic))

    # Keep the netlist's own name for the rest, marking one that a text names without joining it
    taken = {key(value) for value in names.values()}
    written = {local(port): port for port in netlist.ports}
    shown = {}
    for own, net in to_database.items():
        if net.cluster_id in names:
            shown[own] = names[net.cluster_id]
        else:
            plain = written.get(own, own).replace("\\", "")
            shown[own] = f"{plain} (named by a text alone)" if key(plain) in taken else plain
    rename = {own: key(text) for own, text in shown.items()}

    # Take the supplies from the Metal1 labels, never from a net name
    supplies = {}
    for kind, supply in SUPPLIES.items():
        net = labels.get(supply)
        if net is not None and net.cluster_id in by_cluster:
            supplies[kind] = rename[by_cluster[net.cluster_id]]

    def named(net):
        return rename[local(net)]

    transistors = [Transistor(device.name, device.kind, named(device.gate), (named(device.drain), named(device.source)),
                              named(device.body), device.width_um, device.length_um) for device in netlist.devices]
    ports = {named(port) for port in netlist.ports if local(port) in rename}
    circuit = Circuit(name, transistors, ports, supplies, {rename[own]: text for own, text in shown.items()})
    return circuit, {rename[own]: net for own, net in to_database.items()}


# Check the body ties

def check_ties(circuit, database, nets):
    """One (text, violation) a line."""
    label = f"{circuit.name} ties"
    lines, clean = [], []
    for kind in ("p", "n"):
        devices = [t for t in circuit.transistors if t.kind == kind]
        if not devices:
            continue
        supply = circuit.supplies.get(kind)
        if supply is None:
            raise DeckError(f"{database.path}: {circuit.name} has {KIND_NAMES[kind]} but no Metal1 label "
                            f"{SUPPLIES[kind]}")
        loose = collections.defaultdict(list)
        for transistor in devices:
            if transistor.body != supply:
                loose[transistor.body].append(transistor.name)
        if not loose:
            bodies = "body" if len(devices) == 1 else "bodies"
            clean.append(f"{len(devices)} {KIND_NAMES[kind]} {bodies} on {SUPPLIES[kind]}")
        for body, names in sorted(loose.items()):
            devices_text = f"{KIND_NAMES[kind]} {' '.join(sorted(names))}"
            if database.has_contact(nets[body]):
                text = (f"{devices_text} have their body on {circuit.show(body)}, whose tap is not joined to "
                        f"{SUPPLIES[kind]}")
            else:
                text = (f"{WELLS[kind]} under {devices_text} holds no {TAPS[kind]}, so their body net "
                        f"{circuit.show(body)} is not joined to {SUPPLIES[kind]}")
            lines.append((f"{label}: {text}, violation", True))
    if clean and not lines:
        lines.append((f"{label}: {', '.join(clean)} through taps, clean", False))
    elif clean:
        lines.append((f"{label}: {', '.join(clean)} through taps", False))
    return lines


# Check the keepers

@dataclasses.dataclass
class Keeper:
    node: str
    source: str
    devices: list
    fights: list
    entry: str             # key path in the table


def resolve(names, schematic, channels, circuit, where):
    """The groups of the named schematic devices, found in the extraction by kind, gate and ends."""
    by_name = {device.name.upper(): device for device in schematic.devices} if schematic else {}
    groups = {signature(g.kind, g.gate, g.ends): g for g in channels.groups}
    found = []
    for name in names:
        device = by_name.get(name.upper())
        if device is None:
            raise DeckError(f"{where}: {name} is not a device of the schematic {schematic.path if schematic else ''}")
        wanted = signature(device.kind, key(device.gate), (key(device.drain), key(device.source)))
        group = groups.get(wanted)
        if group is None:
            raise DeckError(f"{where}: {name} ({KIND_NAMES[device.kind]}, gate {device.gate}, {device.drain} to "
                            f"{device.source}) is not in the extracted netlist of {circuit.name}")
        if group not in found:
            found.append(group)
    return found


def check_keepers(circuit, channels, keepers, schematic, bounds):
    """One (text, violation) a line: the loops that no declaration covers, undeclared feedback, each keeper."""
    lines = []
    if keepers and len(circuit.supplies) < 2:
        raise DeckError(f"{keepers[0].entry}: {circuit.name} has no Metal1 label VDD or VSS")
    nets = {t.gate for t in circuit.transistors} | {net for t in circuit.transistors for net in t.ends}
    for keeper in keepers:
        for net in (keeper.node, keeper.source):
            if key(net) not in nets:
                raise DeckError(f"{keeper.entry}: {net} is not a net of the extracted netlist of {circuit.name}")

    # Find every feedback loop of two nets
    drivers = {}
    for net in sorted(nets):
        if net not in circuit.supplies.values():
            drivers[net] = {group.gate for path in channels.to_supply(net) for group in path}
    loops = sorted({tuple(sorted((a, b))) for a in drivers for b in drivers[a]
                    if b != a and b in drivers and a in drivers[b]})

    # Report a loop that no declaration covers
    declared = {(key(k.node), key(k.source)) for k in keepers}
    for a, b in loops:
        if (a, b) in declared or (b, a) in declared:
            continue
        feedback = []
        for node, source in ((a, b), (b, a)):
            devices = sorted({t.name for path in channels.to_supply(node) for group in path
                              if group.gate == source for t in group.members})
            feedback.append(f"{' '.join(devices)} on {circuit.show(node)}")
        lines.append((f"{circuit.name} loop {circuit.show(a)} {circuit.show(b)}: feedback {' and '.join(feedback)}, "
                      f"no keeper declared, violation", True))

    # Check that every feedback device of a declared node is declared
    by_node = collections.defaultdict(list)
    for keeper in keepers:
        by_node[(key(keeper.node), key(keeper.source))].append(keeper)
    resolved = {}
    for (node, source), declared_here in sorted(by_node.items()):
        if (min(node, source), max(node, source)) not in loops:
            raise DeckError(f"{declared_here[0].entry}: {declared_here[0].node} and {declared_here[0].source} "
                            f"form no feedback loop in the extracted netlist of {circuit.name}")
        members = set()
        for keeper in declared_here:
            resolved[id(keeper)] = resolve(keeper.devices, schematic, channels, circuit, f"{keeper.entry}.devices")
            members |= {t for group in resolved[id(keeper)] for t in group.members}
        for path in channels.to_supply(node):
            for group in path:
                for transistor in group.members:
                    if group.gate == source and transistor not in members:
                        lines.append((f"{circuit.name} {circuit.show(node)}: {transistor.name} feeds it back from "
                                      f"{circuit.show(source)} but is not a declared keeper, violation", True))
                        members.add(transistor)

    # Bound each keeper against the weakest path that it fights
    for keeper in keepers:
        lines.append(check_keeper(circuit, channels, keeper, resolved[id(keeper)], keepers, schematic, bounds))
    return lines


def check_keeper(circuit, channels, keeper, stack, keepers, schematic, bounds):
    node, source = key(keeper.node), key(keeper.source)
    where = f"{keeper.entry}.devices"
    kinds = {group.kind for group in stack}
    if len(kinds) != 1:
        raise DeckError(f"{where}: mixes NMOS and PMOS")
    kind = kinds.pop()
    if not any(group.gate == source for group in stack):
        raise DeckError(f"{where}: no device has its gate on {keeper.source}")
    supply = circuit.supplies[kind]

    # Take the keeper's own path to its supply
    members = set(stack)
    paths = [path for path in channels.paths(node, lambda net: net == supply, lambda group: group in members)
             if set(path) == members]
    if not paths:
        raise DeckError(f"{where}: {' '.join(keeper.devices)} form no path from {keeper.node} to {SUPPLIES[kind]}")
    stack = paths[0]
    strength = series(stack)

    # Find every path that pulls the node the other way, past the keepers of the node
    own = {group for other in keepers if key(other.node) == node
           for group in resolve(other.devices, schematic, channels, circuit, f"{other.entry}.devices")}
    opposite = circuit.supplies[OPPOSITE[kind]]
    signal = circuit.ports - set(circuit.supplies.values())
    fought = channels.paths(node, lambda net: net == opposite or net in signal,
                            lambda group: group not in own and group.gate != source)
    on_paths = {group for path in fought for group in path}
    declared = resolve(keeper.fights, schematic, channels, circuit, f"{keeper.entry}.fights")
    extra = [group for group in declared if group not in on_paths]
    if extra:
        raise DeckError(f"{keeper.entry}.fights: {extra[0].names} lies on no path from {keeper.node} to "
                        f"{SUPPLIES[OPPOSITE[kind]]} or a signal port")
    label = f"{circuit.name} keeper {' '.join(keeper.devices)} ({KIND_NAMES[kind]} {sizes(stack)} um) on {keeper.node}"
    missing = sorted(t.name for group in on_paths - set(declared) for t in group.members)
    if missing:
        return (f"{label}: {' '.join(missing)} pull {keeper.node} against it but are not in its declared network, "
                f"violation", True)
    if not fought:
        return (f"{label}: no path pulls {keeper.node} to {SUPPLIES[OPPOSITE[kind]]} or a signal port, "
                f"so it fights nothing", False)

    # Take the weakest path that can conduct, with the keeper on where it can be
    def order(path):
        return round(series(path), 9), tuple(group.names for group in path)

    conducting = sorted((path for path in fought if channels.feasible(path)), key=order)
    fighting = [path for path in conducting if channels.feasible(path + tuple(stack))]
    if not conducting:
        return (f"{label}: no path of its network can conduct, so it fights nothing", False)
    weakest = (fighting or conducting)[0]
    ratio = strength / series(weakest)
    against = (f"W/L {strength:.3f} against {' '.join(group.names for group in weakest)} "
               f"(W/L {series(weakest):.3f}): ratio {ratio_text(ratio)}")
    if not fighting:
        cut = sorted({group.names for path in conducting for group in stack if not channels.feasible(path + (group,))})
        what = f"{' or '.join(cut)} is" if cut else "it is"
        return (f"{label}: {against}, not bounded, because {what} off whenever a path of its network conducts", False)
    maximum_key = f"keeper_{kind}_ratio_max"
    low, high = bounds["keeper_ratio_min"], bounds[maximum_key]
    if ratio > high:
        return f"{label}: {against}, above {maximum_key} {ratio_text(high)}, violation", True
    if ratio < low:
        return f"{label}: {against}, below keeper_ratio_min {ratio_text(low)}, violation", True
    return f"{label}: {against}, within {ratio_text(low)} to {ratio_text(high)}, clean", False


# Name the devices as the schematic does

def schematic_names(circuit, schematic):
    """The circuit with each transistor named after its schematic devices of the same kind, gate and ends.

    The kit's LVS joins parallel fingers into one device, which then takes the names of all of them.
    """
    if schematic is None:
        return circuit
    names = collections.defaultdict(list)
    for device in schematic.devices:
        names[signature(device.kind, key(device.gate), (key(device.drain), key(device.source)))].append(device.name)
    extracted = collections.Counter(signature(t.kind, t.gate, t.ends) for t in circuit.transistors)
    taken = collections.Counter()
    renamed = []
    for transistor in circuit.transistors:
        found = signature(transistor.kind, transistor.gate, transistor.ends)
        written = names.get(found, [])
        if extracted[found] == 1 and written:
            name = "+".join(written)
        elif taken[found] < len(written):
            name = written[taken[found]]
        else:
            name = transistor.name
        taken[found] += 1
        renamed.append(dataclasses.replace(transistor, name=name))
    return dataclasses.replace(circuit, transistors=renamed)


# Check one cell

def read_schematic(pattern, name):
    if not pattern:
        return None
    path = pathlib.Path(pattern.replace("{cell}", name))
    try:
        return spice.read_subckt(path, name)
    except spice.SpiceError as error:
        raise DeckError(f"schematic of {name}: {error}") from None


def written_nets(schematic):
    """{net in lower case: net as the schematic writes it} of its ports and its MOS lines."""
    if schematic is None:
        return {}
    words = list(schematic.ports)
    for device in schematic.devices:
        words += schematic.lines[device.line].split()[1:5]
    return {word.lower(): word for word in words}


def keeper_entries(rules, name):
    return [Keeper(entry["node"], entry["from"], list(entry["devices"]), list(entry["fights"]),
                   f"{rules.path}: cells.{name}.keepers[{i}]") for i, entry in enumerate(rules.keepers(name))]


def empty_cell(name, netlist_path, database, keepers):
    """The report of a cell in which the kit's LVS found no device. It then writes neither circuit nor subcircuit."""
    try:
        text = netlist_path.read_text()
    except FileNotFoundError:
        raise DeckError(f"{netlist_path}: missing; extract the cell with lullgate.decks.kit_lvs first") from None
    code = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    if not text.strip():
        raise DeckError(f"{netlist_path}: is empty")
    if code:
        raise DeckError(f"{netlist_path}: holds a netlist, while {database.path} holds no circuit of {name}")
    if keepers:
        raise DeckError(f"{keepers[0].entry}: {name} has no device in the kit's extraction")
    return [(f"{name}: no device", False)], 0, 0


def check_cell(name, layout, cell, folder, rules, bounds, schematic_pattern, nodes_folder):
    """(lines, transistors, declared keepers) of one cell, each line a (text, violation)."""
    netlist_path = pathlib.Path(folder) / f"{name}.cir"
    database = Database(pathlib.Path(folder) / f"{name}.lvsdb", name, layout, cell)
    keepers = keeper_entries(rules, name)
    if database.circuit is None:
        return empty_cell(name, netlist_path, database, keepers)

    # Read the netlist, the names of its nets and the schematic
    netlist = spice.read_subckt(netlist_path, name, hint="extract the cell with lullgate.decks.kit_lvs first")
    nodes_path, nodes = read_nodes(nodes_folder, name) if nodes_folder else (None, None)
    schematic = read_schematic(schematic_pattern, name)
    if keepers and schematic is None:
        raise DeckError(f"{keepers[0].entry}: declared keepers need the schematic (--schematic)")
    lines = []
    if nodes is None and database.reference_names() is None:
        if keepers:
            raise DeckError(f"{database.path}: {name} does not match its schematic in the kit's LVS, so its "
                            f"declared keepers cannot be named")
        lines.append((f"{name}: does not match its schematic in the kit's LVS, so its nets keep the extraction's "
                      f"names", False))
    others = len(netlist.elements)
    if others:
        lines.append((f"{name}: {plural(others, 'device')} other than MOS not checked", False))
    if not netlist.devices:
        if keepers:
            raise DeckError(f"{keepers[0].entry}: {name} has no MOS in the kit's extraction")
        return lines + [(f"{name}: no MOS", False)], 0, 0
    circuit, nets = build_circuit(name, netlist, database, nodes, nodes_path, written_nets(schematic))
    circuit = schematic_names(circuit, schematic)

    # Check the ties and the keepers
    lines += check_ties(circuit, database, nets)
    channels = Channels(circuit)
    keeper_lines = check_keepers(circuit, channels, keepers, schematic, bounds)
    return lines + (keeper_lines or [(f"{name}: no keeper", False)]), len(circuit.transistors), len(keepers)


# Write the report

def render(library, table_path, folder, command, results):
    lines = [f"# lvs-qa deck on library {library}, table {table_path}, kit LVS runs in {folder}; command: {command}", ""]
    ties = keepers = devices = declared = 0
    for _, found, count, keeper_count in results:
        devices += count
        declared += keeper_count
        for text, violation in found:
            lines.append(text)
            if violation and " ties: " in text:
                ties += 1
            elif violation:
                keepers += 1
    lines.append("")
    lines.append(f"lvs-qa {library}: {plural(len(results), 'cell')}, {plural(devices, 'transistor')} checked for body ties, "
                 f"{plural(ties, 'tie violation')}, {plural(declared, 'declared keeper')}, "
                 f"{plural(keepers, 'keeper violation')}")
    return "\n".join(lines) + "\n"


def render_summary(library, command, out, results, report):
    """The report with its routine lines counted: clean ties, no keeper and no device."""
    routine = {"clean ties": [], "no keeper": [], "no device": []}
    kept = []
    for name, found, _, _ in results:
        for text, violation in found:
            if text.startswith(f"{name} ties: ") and text.endswith(", clean"):
                routine["clean ties"].append(name)
            elif text in (f"{name}: no keeper", f"{name}: no MOS"):
                routine["no keeper"].append(name)
            elif text == f"{name}: no device":
                routine["no device"].append(name)
            else:
                kept.append(text)
    lines = [f"# lvs-qa summary of library {library}, full report in {out}; command: {command}", ""]
    for what, heading in (("clean ties", "Every body on its supply through a tap"), ("no keeper", "No keeper"),
                          ("no device", "No device")):
        names = routine[what]
        lines += textwrap.wrap(f"{heading} ({plural(len(names), 'cell')}): {', '.join(names) or 'none'}", 100,
                               subsequent_indent="  ", break_on_hyphens=False)
    lines += ["", "Other findings:"] + (kept or ["none"])
    lines += ["", report.splitlines()[-1]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = common.parser("lvs_qa", "Check body ties and keeper strength on the kit's LVS extraction.", cells=True)
    parser.add_argument("--lvs", required=True, help="folder of the CELL.cir and CELL.lvsdb of lullgate.decks.kit_lvs")
    parser.add_argument("--schematic", help="schematic of each cell, {cell} standing for its name, or one CDL file")
    parser.add_argument("--nodes", help="folder of the NAME.nodes.yaml files that name own internal nets")
    parser.add_argument("--summary", help="also write the report with its routine lines counted")
    arguments = parser.parse_args(argv)
    out, command = common.start("lvs_qa", arguments, argv)

    # Read the inputs
    rules = table.load(arguments.table)
    bounds = {name: rules.own(name) for name in ("keeper_ratio_min", "keeper_p_ratio_max", "keeper_n_ratio_max")}
    progress(f"table {arguments.table} loads")
    if not pathlib.Path(arguments.lvs).is_dir():
        raise DeckError(f"--lvs {arguments.lvs}: no such folder")
    names = common.parse_cells(arguments.cells) if arguments.cells is not None else None
    cells = common.read_library(arguments.gds, names, progress)
    progress(f"{plural(len(cells), 'cell')} to check")

    # Check each cell
    results = []
    for name, layout, cell, source in cells:
        progress(f"{name}: reading {arguments.lvs}")
        found, count, declared = check_cell(name, layout, cell, arguments.lvs, rules, bounds, arguments.schematic,
                                            arguments.nodes)
        results.append((name, found, count, declared))

    # Write the report
    report = render(arguments.library, arguments.table, arguments.lvs, command, results)
    common.write_text(out, report)
    sys.stdout.write(report)
    progress(f"wrote {out}")
    if arguments.summary:
        common.write_text(arguments.summary, render_summary(arguments.library, command, out, results, report))
        progress(f"wrote {arguments.summary}")
    return common.verdict(any(violation for _, found, _, _ in results for _, violation in found))


if __name__ == "__main__":
    cli.main_guard(main)
