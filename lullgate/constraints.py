"""Constraint bench of the synchronisers"""

import dataclasses
import multiprocessing
import os
import pathlib

from lullgate import cli, kit, specify
from lullgate.char import run, seq, sync, timed
from lullgate.library import synchronisers

TYPES = {"setup_rising": "setup", "hold_rising": "hold", "recovery_rising": "recovery", "removal_rising": "removal"}
MARGIN = 0.05          # past the Liberty value, where the first stage must do what the constraint promises
SHORT = 0.30           # short of it, where it must not
ROW_FLOOR = 2e-12      # a listed point's tolerance: MARGIN of the value or this, whichever is more
EDGES = {"rise": 1, "fall": 0}


class BenchError(cli.CannotRun):
    """An input or a run that the bench cannot use."""


@dataclasses.dataclass(frozen=True)
class Check:
    cell: str
    kind: str
    edge: int
    pin: str
    slews: tuple           # constrained and related pin, seconds
    value: float           # seconds, from Liberty
    listed: bool = False   # a point of the list, judged past the value alone


# Read the Liberty constraints

def index(group, library, name):
    """An index of a table, from the table or else its template."""
    words = specify.complex_value(group, name)
    if words is None:
        template = next((other for other in library.groups if other.kind == "lu_table_template" and other.names == group.names), None)
        words = specify.complex_value(template, name) if template else None
    if words is None:
        raise BenchError(f"{group.kind} line {group.line}: no {name}")
    return specify.numbers(words, f"{group.kind} line {group.line} {name}")


def tables(path, name):
    """{(kind, edge): (pin, [(value, constrained slew, related slew)])} of one synchroniser's constraints, in seconds."""
    library = specify.read_library(path)
    unit = specify.NS_PER_UNIT[library.attributes["time_unit"]] * 1e-9
    cell = specify.find_cell(library, name, path)
    found = {}
    for pin, group in specify.cell_pins(cell).items():
        for timing in (item for item in group.groups if item.kind == "timing"):
            kind = TYPES.get(timing.attributes.get("timing_type"))
            if not kind:
                continue
            if timing.attributes.get("related_pin") != seq.CLOCK:
                raise BenchError(f"{path}: the {kind} of {name}/{pin} is not to {seq.CLOCK}")
            for form in (item for item in timing.groups if item.kind in ("rise_constraint", "fall_constraint")):
                constrained, related = (index(form, library, axis) for axis in ("index_1", "index_2"))
                rows = [specify.numbers([word], f"{path}:{form.line} values") for word in specify.complex_value(form, "values") or []]
                if len(rows) != len(constrained) or any(len(line) != len(related) for line in rows):
                    raise BenchError(f"{path}:{form.line}: the values of the {kind} of {name}/{pin} do not fit its indices")
                points = [(rows[i][j] * unit, constrained[i] * unit, related[j] * unit) for i in range(len(constrained)) for j in range(len(related))]
                found[kind, int(form.kind == "rise_constraint")] = (pin, points)
    wanted = {(kind, edge) for kind in timed.KINDS for edge in ((1, 0) if kind in ("setup", "hold") else (1,))
              if seq.synchroniser(name).data or kind not in ("setup", "hold")}
    missing = sorted(wanted - set(found))
    if missing:
        kind, edge = missing[0]
        raise BenchError(f"{path}: {name} has no {'rise' if edge else 'fall'}_constraint of its {kind}")
    return found


def stated(path, name):
    """[Check] of one synchroniser: for each constraint, the grid point where the value is largest against
    the search's resolution, so that 30 % short of it lies clearly outside the bracket of the characterisation."""
    found = []
    for (kind, edge), (pin, points) in tables(path, name).items():
        value, *slews = max(points, key=lambda point: abs(point[0]) / timed.resolution(point[1], point[2]))
        found.append(Check(name, kind, edge, pin, tuple(slews), value))
    return sorted(found, key=lambda check: (timed.KINDS.index(check.kind), -check.edge))


# Read the listed points

@dataclasses.dataclass(frozen=True)
class Point:
    line: int
    cell: str
    corner: str
    kind: str
    edge: int
    slews: tuple           # constrained and related pin, seconds


def read_points(path):
    """[Point] of a list: a row a line of cell, corner, Liberty timing type, edge of the constrained pin (rise or
    fall) and the slews of that pin and of CLK in ns; # starts a comment."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: cannot read the list of points ({error.strerror})") from error
    found = []
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path}:{number}"
        if len(words) != 6:
            raise BenchError(f"{where}: a row has six fields (cell, corner, timing type, edge, two slews in ns), not {len(words)}")
        cell, corner, timing_type, edge, *slews = words
        if cell not in seq.SYNCHRONISERS:
            raise BenchError(f"{where}: {cell} is not a synchroniser of the library")
        if corner not in run.CORNERS:
            raise BenchError(f"{where}: no corner {corner} (known: {', '.join(sorted(run.CORNERS))})")
        if timing_type not in TYPES:
            raise BenchError(f"{where}: no timing type {timing_type} (known: {', '.join(TYPES)})")
        if edge not in EDGES:
            raise BenchError(f"{where}: the edge is rise or fall, not {edge}")
        try:
            values = tuple(float(value) * 1e-9 for value in slews)
        except ValueError as error:
            raise BenchError(f"{where}: a slew is no number ({' '.join(slews)})") from error
        point = Point(number, cell, corner, TYPES[timing_type], EDGES[edge], values)
        twin = next((other for other in found if dataclasses.replace(other, line=number) == point), None)
        if twin:
            raise BenchError(f"{where}: the same point as row {twin.line}")
        found.append(point)
    if not found:
        raise BenchError(f"{path}: the list holds no point")
    return found


def listed(path, point):
    """The Check of a listed point, at the grid point of the Liberty table that it names."""
    constraints = tables(path, point.cell)
    if (point.kind, point.edge) not in constraints:
        raise BenchError(f"{path}: {point.cell} has no {'rise' if point.edge else 'fall'}_constraint of its {point.kind}")
    pin, points = constraints[point.kind, point.edge]
    for value, *slews in points:
        if all(abs(got - want) <= 1e-6 * want for got, want in zip(slews, point.slews)):
            return Check(point.cell, point.kind, point.edge, pin, tuple(slews), value, listed=True)
    shown = " ".join(f"{slew * 1e9:g}" for slew in point.slews)
    raise BenchError(f"{path}: the {point.kind} of {point.cell} has no grid point at {shown} ns (row {point.line} of the list)")


# Run one check, in a worker

def offsets(check):
    """(offset where the first stage must do as promised, offset where it must not); a listed point has the first alone,
    past the value by the tolerance of the specification."""
    if check.listed:
        return (check.value + max(MARGIN * abs(check.value), ROW_FLOOR),)
    return check.value + MARGIN * abs(check.value), check.value - SHORT * abs(check.value)


def verdicts(job):
    """Worker: whether the first stage does as promised at each offset of one check; or the error text."""
    walk, check, folder = job
    cell = seq.synchroniser(check.cell)
    found = []
    try:
        for name, offset in zip(("past", "short"), offsets(check)):
            trial = timed.constraint_trial(cell, check.kind, check.edge, *check.slews, offset, sync.LIGHT, walk.corner)
            waves, timing = sync.simulate(walk, [trial.copy], folder / name, timed.JUDGE_AFTER[walk.corner.name], (timed.WATCHED,))
            found.append(timed.judge(waves, [trial], timing, walk.corner))
    except (cli.CannotRun, ValueError) as error:
        return check, f"{error}"
    return check, found


def folder(check):
    """The run folder of a check, one for each grid point and listing."""
    return f"{check.kind}-{check.edge}-{check.slews[0] * 1e12:.0f}-{check.slews[1] * 1e12:.0f}{'-listed' if check.listed else ''}"


def line(check, corner, found):
    """(whether the check passes, its line). Capitals mark the answer that fails it."""
    points = offsets(check)
    if len(found) != len(points):
        raise BenchError(f"{check.cell} {check.kind}: {len(found)} verdicts for {len(points)} offsets")
    edge = "rise" if check.edge else "fall"
    where = f"{check.pin} {check.slews[0] * 1e9:.4g} ns, {seq.CLOCK} {check.slews[1] * 1e9:.4g} ns"
    promise = "keeps the old value" if check.kind in ("hold", "removal") else "takes the new value"
    ok = found[0] and not any(found[1:])
    text = (f"{'PASS' if ok else 'FAIL'} {check.cell} {corner} {check.kind} {edge} at {where}{' (listed)' if check.listed else ''}: "
            f"Liberty {check.value * 1e12:.1f} ps; the first stage {promise} at {points[0] * 1e12:.1f} ps: {'yes' if found[0] else 'NO'}")
    if not check.listed:
        text += f", at {points[1] * 1e12:.1f} ps: {'YES' if found[1] else 'no'}"
    return ok, text


def main(argv=None):
    parser = cli.parser("lullgate.constraints", "Check the synchronisers' setup, hold, recovery and removal in "
                        "Liberty against ngspice, judged at the first stage after one clock edge.")
    parser.add_argument("--lib", required=True, help="Liberty file of the corner")
    parser.add_argument("--corner", required=True, choices=sorted(run.CORNERS))
    parser.add_argument("--cells", help="comma-separated synchronisers (default: those of the library)")
    parser.add_argument("--points", help="list of grid points to judge besides one point of each table; its rows of the corner are judged")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--build", default="build/constraints")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)
    kit.require("constraints")
    corner = run.CORNERS[arguments.corner]
    build = pathlib.Path(arguments.build)

    # Read the checks, with the listed points of the corner, each of a cell that this run takes
    names = synchronisers() if arguments.cells is None else [name for name in arguments.cells.split(",") if name]
    checks = []
    for name in names:
        seq.synchroniser(name)
        checks += stated(arguments.lib, name)
    points = [point for point in read_points(arguments.points) if point.corner == corner.name] if arguments.points else []
    for point in points:
        if point.cell not in names:
            raise BenchError(f"{arguments.points}:{point.line}: {point.cell} is listed at {corner.name}, and this run leaves it out")
        checks.append(listed(arguments.lib, point))
    print(f"constraints {corner.name}: {len(checks)} checks from {arguments.lib}"
          f"{f', {len(points)} of them listed in {arguments.points}' if arguments.points else ''}", flush=True)

    # Walk each cell through its states
    walks = {}
    for name in names:
        netlist = pathlib.Path(arguments.netlists) / f"{name}.spice"
        if not netlist.is_file():
            raise BenchError(f"{netlist}: missing; run signoff extract signoff/lullgate.toml {name}")
        walk = sync.walk_job(name, timed.usable_netlist(netlist, build / corner.name / name), corner, build)
        print(f"constraints {corner.name}: walking {name} through its states", flush=True)
        walks[name] = dataclasses.replace(walk, nodes=sync.walk(walk))

    # Run the offsets of each check on the pool
    jobs = [(walks[check.cell], check, build / corner.name / check.cell / folder(check)) for check in checks]
    failed = 0
    with multiprocessing.get_context("fork").Pool(max(1, arguments.workers)) as pool:
        for check, found in pool.imap(verdicts, jobs):
            if isinstance(found, str):
                raise BenchError(f"{check.cell} {check.kind}: {found}")
            ok, text = line(check, corner.name, found)
            failed += not ok
            print(text, flush=True)
    print(f"constraints {corner.name}: {len(checks) - failed} of {len(checks)} checks pass", flush=True)
    return cli.VIOLATION if failed else cli.CLEAN


if __name__ == "__main__":
    cli.main_guard(main)
