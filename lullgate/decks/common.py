"""Shared parts of the QA decks"""

import collections
import os
import pathlib
import re
import shlex

from lullgate import cli, kit, measure, table

LIBRARY_NAME = re.compile(r"^[A-Za-z0-9_.+-]+$")


class DeckError(cli.CannotRun):
    """An input that a deck cannot check."""


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def verdict(violations):
    return cli.VIOLATION if violations else cli.CLEAN


# Read the command line

def parser(deck, description, gds=True, cells=False):
    """The arguments that every deck shares: the library, its GDS and cells, the table and the report."""
    found = cli.parser(f"lullgate.decks.{deck.replace('-', '_')}", description)
    found.add_argument("--library", required=True, help="library name, used in the report's name")
    if gds:
        found.add_argument("--gds", required=True, nargs="+", action="extend", help="GDS files")
    if cells:
        found.add_argument("--cells", help="comma-separated cells to check (default: every top cell)")
    if gds:
        found.add_argument("--table", default=table.DEFAULT_PATH, help="rule table")
    if gds:
        found.add_argument("--out", help=f"report (default: build/decks/{deck}/LIBRARY.txt)")
    else:
        found.add_argument("--out", required=True, help=f"report, build/decks/{deck}/LIBRARY.txt")
    return found


def shell_word(word):
    """Quote a word for the shell, leaving $PDK_ROOT outside the quotes so that it still expands."""
    shown = kit.show(word)
    if shown.startswith("$PDK_ROOT") and shown != word:
        return "$PDK_ROOT" + shlex.quote(shown[len("$PDK_ROOT"):])
    return shlex.quote(shown)


def start(deck, arguments, argv):
    """(report path, command line) of a run, after the old report is gone.

    A run that cannot finish then leaves no report behind.
    """
    if not LIBRARY_NAME.match(arguments.library):
        raise DeckError(f"--library {arguments.library!r}: not a library name")
    out = pathlib.Path(arguments.out or f"build/decks/{deck}/{arguments.library}.txt")
    command = " ".join([f"python3 -m lullgate.decks.{deck.replace('-', '_')}"] + [shell_word(word) for word in argv])
    out.unlink(missing_ok=True)
    return out, command


def parse_cells(text):
    names = [name.strip() for name in text.split(",")]
    if not all(names):
        raise DeckError(f"--cells {text!r}: empty cell name")
    return sorted(set(names))


# Read the library

def read_library(paths, names=None, report=None):
    """(name, layout, cell, source) of each cell to check, sorted by name: the named ones, or every top cell."""
    layouts = []
    for path in paths:
        if report:
            report(f"reading {path}")
        layout, tops = measure.read_layout(path)
        layouts.append((kit.show(path), layout, tops))

    found = collections.defaultdict(list)
    for source, layout, tops in layouts:
        chosen = tops if names is None else [layout.cell(name) for name in names if layout.has_cell(name)]
        for cell in chosen:
            found[cell.name].append((layout, cell, source))
    if names is not None:
        absent = [name for name in names if name not in found]
        if absent:
            raise DeckError(f"{', '.join(source for source, _, _ in layouts)}: no cell named {', '.join(absent)}")
    for name, places in sorted(found.items()):
        if len(places) > 1:
            raise DeckError(f"cell {name} is in more than one GDS ({', '.join(place[2] for place in places)})")
    return [(name, *found[name][0]) for name in sorted(found)]


# Write the report

def write_text(path, text):
    """Write a report in one step, so that a crash never leaves half of one."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text, encoding="utf-8")
    os.replace(partial, path)


def read_nodes(folder, name):
    """The nodes file of a cell: its path, its data and the point of each node in um."""
    path = pathlib.Path(folder) / f"{name}.nodes.yaml"
    data = table.read_yaml(path)
    if not isinstance(data, dict) or not isinstance(data.get("nodes"), dict):
        raise DeckError(f"{path}: nodes: missing or not a mapping")
    if data.get("cell") != name:
        raise DeckError(f"{path}: cell: {data.get('cell')!r}, expected {name}")
    nodes = {}
    for net, entry in data["nodes"].items():
        point = entry.get("at_um") if isinstance(entry, dict) else None
        if (not isinstance(point, list) or len(point) != 2
                or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in point)):
            raise DeckError(f"{path}: nodes.{net}.at_um: {point!r} is not a point [x, y]")
        nodes[str(net)] = tuple(float(v) for v in point)
    return path, data, nodes

