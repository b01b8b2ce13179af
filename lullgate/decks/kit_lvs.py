"""Kit LVS runs of the decks"""

import os
import pathlib
import shutil
import subprocess
import sys

from lullgate import cli, kit, measure
from lullgate.decks.common import DeckError

# Bound each run. The kit's deck takes about 10 s a cell, so this only stops a run that hangs.
TIMEOUT_S = 600


def progress(message):
    cli.progress("kit-lvs", message)


def outputs(folder, cell):
    """(netlist, database, log) of a cell in a run folder."""
    folder = pathlib.Path(folder)
    return folder / f"{cell}.cir", folder / f"{cell}.lvsdb", folder / f"{cell}.log"


def first_error(log):
    """The first error that KLayout printed in a log, as ' (text)', or nothing."""
    for line in pathlib.Path(log).read_text(errors="replace").splitlines():
        if "KLayout stderr: ERROR:" in line:
            return f" ({line.split('ERROR:', 1)[1].strip()})"
    return ""


def run_lvs(gds, cell, run_dir, log, reference=None):
    """Run the kit's run_lvs.py once: with --net_only, or comparing against reference. Return the run folder."""
    script = kit.path("lvs")
    if not script.is_file():
        raise kit.KitError(f"{script}: missing; the LVS-side QA needs the kit's LVS deck under PDK_ROOT={kit.root()}")
    command = [sys.executable, str(script), f"--layout={gds}", f"--topcell={cell}", f"--run_dir={run_dir}"]
    command.append(f"--netlist={reference}" if reference else "--net_only")
    with open(log, "a") as handle:
        handle.write("$ " + " ".join(command) + "\n")
        handle.flush()
        try:
            done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise DeckError(f"{cell}: the kit's LVS ran past {TIMEOUT_S} s; see {log}") from None
    if done.returncode:
        raise DeckError(f"{cell}: the kit's LVS exited {done.returncode}{first_error(log)}; see {log}")
    return pathlib.Path(run_dir)


def extract(gds, cell, folder, reference=None):
    """Write CELL.cir and CELL.lvsdb of one cell into folder and return their paths.

    The netlist comes from a run without a schematic. run_lvs.py writes its database of nets and shapes
    only when it compares, so a second run compares the layout with reference (the kit's CDL for a kit cell),
    or with that netlist itself, and only its database is kept. Neither comparison is judged here.
    """
    gds = pathlib.Path(gds)
    if not gds.is_file():
        raise DeckError(f"{gds}: no such file")
    folder = pathlib.Path(folder)
    netlist, database, log = outputs(folder, cell)
    runs = folder / cell

    # Remove the old outputs first, so that a failed run leaves none behind
    for path in (netlist, database, log):
        path.unlink(missing_ok=True)
    shutil.rmtree(runs, ignore_errors=True)
    runs.mkdir(parents=True)

    # Extract without a schematic
    progress(f"{cell}: extracting {kit.show(gds)}, log in {log}")
    written = run_lvs(gds, cell, runs / "extract", log) / f"{gds.stem}_extracted.cir"
    if not written.is_file():
        raise DeckError(f"{cell}: the kit's LVS wrote no {written.name}; see {log}")
    partial = netlist.with_name(netlist.name + ".partial")
    shutil.copy(written, partial)

    # Compare, for the database, and put it in place last, so that make sees both files or neither
    compared = run_lvs(gds, cell, runs / "compare", log, reference or partial) / f"{gds.stem}.lvsdb"
    if not compared.is_file():
        partial.unlink()
        raise DeckError(f"{cell}: the kit's LVS wrote no {compared.name}; see {log}")
    os.replace(partial, netlist)
    shutil.copy(compared, database.with_name(database.name + ".partial"))
    os.replace(database.with_name(database.name + ".partial"), database)
    progress(f"{cell}: wrote {netlist} and {database}")
    return netlist, database


def main(argv=None):
    parser = cli.parser("lullgate.decks.kit_lvs", "Extract one cell with the kit's LVS deck for the LVS-side QA.")
    parser.add_argument("--gds", required=True, help="GDS that holds the cell")
    action = parser.add_mutually_exclusive_group(required=True)
    action.add_argument("--cell", help="top cell to extract")
    action.add_argument("--list", action="store_true", help="print the top cells of the GDS and stop")
    parser.add_argument("--reference", help="netlist to compare with for the database (default: the extraction)")
    parser.add_argument("--out", help="folder for CELL.cir, CELL.lvsdb, CELL.log and the runs")
    arguments = parser.parse_args(argv)

    # List the cells
    if arguments.list:
        _, tops = measure.read_layout(arguments.gds)
        print(" ".join(sorted(cell.name for cell in tops)))
        return cli.CLEAN

    # Extract one cell
    if not arguments.out:
        raise DeckError("--out is needed with --cell")
    if arguments.reference and not pathlib.Path(arguments.reference).is_file():
        raise DeckError(f"--reference {arguments.reference}: no such file")
    extract(arguments.gds, arguments.cell, arguments.out, arguments.reference)
    return cli.CLEAN


if __name__ == "__main__":
    cli.main_guard(main)
