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


def stated(path, name):
    """[Check] of one synchroniser: for each constraint, the grid point where the value is largest against
    the search's resolution, so that 30 % short of it lies clearly outside the bracket of the characterisation."""
    library = specify.read_library(path)
    unit = specify.NS_PER_UNIT[library.attributes["time_unit"]] * 1e-9
    cell = specify.find_cell(library, name, path)
    found = []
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
                value, *slews = max(points, key=lambda point: abs(point[0]) / timed.resolution(point[1], point[2]))
                found.append(Check(name, kind, int(form.kind == "rise_constraint"), pin, tuple(slews), value))
    wanted = {(kind, edge) for kind in timed.KINDS for edge in ((1, 0) if kind in ("setup", "hold") else (1,))
              if seq.synchroniser(name).data or kind not in ("setup", "hold")}
    missing = sorted(wanted - {(check.kind, check.edge) for check in found})
    if missing:
        kind, edge = missing[0]
        raise BenchError(f"{path}: {name} has no {'rise' if edge else 'fall'}_constraint of its {kind}")
    return sorted(found, key=lambda check: (timed.KINDS.index(check.kind), -check.edge))


# Run one check, in a worker

def offsets(check):
    """(offset where the first stage must do as promised, offset where it must not)."""
    return check.value + MARGIN * abs(check.value), check.value - SHORT * abs(check.value)


def verdicts(job):
    """Worker: whether the first stage does as promised at each offset of one check; or the error text."""
    walk, check, folder = job
    cell = seq.synchroniser(check.cell)
    found = []
    try:
        for name, offset in zip(("past", "short"), offsets(check)):
            trial = timed.constraint_trial(cell, check.kind, check.edge, *check.slews, offset, sync.LIGHT)
            waves, timing = sync.simulate(walk, [trial.copy], folder / name, timed.JUDGE_AFTER[walk.corner.name], (timed.WATCHED,))
            found.append(timed.judge(waves, [trial], timing, walk.corner))
    except (cli.CannotRun, ValueError) as error:
        return check, f"{error}"
    return check, found


def line(check, corner, found):
    """(whether the check passes, its line). Capitals mark the answer that fails it."""
    past, short = offsets(check)
    edge = "rise" if check.edge else "fall"
    where = f"{check.pin} {check.slews[0] * 1e9:.4g} ns, {seq.CLOCK} {check.slews[1] * 1e9:.4g} ns"
    promise = "keeps the old value" if check.kind in ("hold", "removal") else "takes the new value"
    ok = found[0] and not found[1]
    return ok, (f"{'PASS' if ok else 'FAIL'} {check.cell} {corner} {check.kind} {edge} at {where}: Liberty {check.value * 1e12:.1f} ps; "
                f"the first stage {promise} at {past * 1e12:.1f} ps: {'yes' if found[0] else 'NO'}, "
                f"at {short * 1e12:.1f} ps: {'YES' if found[1] else 'no'}")


def main(argv=None):
    parser = cli.parser("lullgate.constraints", "Check the synchronisers' setup, hold, recovery and removal in "
                        "Liberty against ngspice, judged at the first stage after one clock edge.")
    parser.add_argument("--lib", required=True, help="Liberty file of the corner")
    parser.add_argument("--corner", required=True, choices=sorted(run.CORNERS))
    parser.add_argument("--cells", help="comma-separated synchronisers (default: those of the library)")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--build", default="build/constraints")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)
    kit.require("constraints")
    corner = run.CORNERS[arguments.corner]
    build = pathlib.Path(arguments.build)

    # Read the checks and walk each cell through its states
    checks, walks = [], {}
    names = synchronisers() if arguments.cells is None else [name for name in arguments.cells.split(",") if name]
    for name in names:
        seq.synchroniser(name)
        netlist = pathlib.Path(arguments.netlists) / f"{name}.spice"
        if not netlist.is_file():
            raise BenchError(f"{netlist}: missing; run signoff extract signoff/lullgate.toml {name}")
        checks += stated(arguments.lib, name)
        walk = sync.walk_job(name, timed.usable_netlist(netlist, build / corner.name / name), corner, build)
        print(f"constraints {corner.name}: walking {name} through its states", flush=True)
        walks[name] = dataclasses.replace(walk, nodes=sync.walk(walk))
    print(f"constraints {corner.name}: {len(checks)} checks from {arguments.lib}", flush=True)

    # Run two offsets of each check on the pool
    jobs = [(walks[check.cell], check, build / corner.name / check.cell / f"{check.kind}-{check.edge}") for check in checks]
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
