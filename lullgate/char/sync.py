"""Characterisation of the synchronisers"""

import dataclasses
import itertools
import pathlib
import shutil

import numpy as np

from lullgate import cli, kit, table

from . import liberty, run, seq, timed
from .liberty import LOADS_PF, SLEWS_NS

SLEWS = tuple(value * 1e-9 for value in SLEWS_NS)
LOADS = tuple(value * 1e-12 for value in LOADS_PF)
ENDS = (0, len(SLEWS) - 1)         # slew indices of the constraint and pulse tables
LIGHT = LOADS[0]
SCREEN = (3, 3)                    # slew and load indices at which the side states are compared
QUIET_SIDES = 2


class SyncError(cli.CannotRun):
    pass


@dataclasses.dataclass(frozen=True)
class Job:
    key: tuple
    kind: str
    cell: str
    netlist: pathlib.Path
    ports: tuple
    corner: kit.Corner
    folder: pathlib.Path
    data: tuple = ()
    nodes: dict = None


def settings(path=table.DEFAULT_PATH):
    """(most bisection steps, tolerance in per cent) from the rule table."""
    rules = table.load(path)
    return rules.own("constraint_bisection_steps"), rules.own("constraint_bisection_tolerance_pct")


# Plan

def walk_job(name, netlist, corner, build):
    ports = tuple(run.ports_of(netlist, name))
    cell = seq.synchroniser(name)
    if set(ports) != set(cell.pins + (cell.output, "VDD", "VSS")):
        raise SyncError(f"{netlist}: ports {' '.join(ports)} do not fit {name}'s pins {' '.join(cell.pins)} and {cell.output}")
    timed.inner_net(netlist, name)
    return Job((name, "walk"), "walk", name, netlist, ports, corner, build / corner.name / name / "walk")


def jobs_after_walk(walk, nodes, search):
    """Every job that starts from the states that the walk reached, but the delay tables."""
    cell, found = seq.synchroniser(walk.cell), {}

    def add(kind, key, data):
        folder = walk.folder.parent / "-".join(map(str, (kind,) + key))
        found[(walk.cell, kind) + key] = Job((walk.cell, kind) + key, kind, walk.cell, walk.netlist, walk.ports, walk.corner, folder, data, nodes)

    for arc_index, arc in enumerate(seq.arcs(cell)):
        for side_index, _ in enumerate(arc.sides):
            add("screen", (arc_index, side_index), ())
    for pin in cell.pins:
        for edge in (1, 0):
            for side_index, _ in enumerate(quiet_sides(cell, pin, edge)):
                add("quiet", (pin, edge, side_index), ())
    for kind in timed.KINDS:
        if kind in ("setup", "hold") and not cell.data:
            continue
        for edge in ((1, 0) if kind in ("setup", "hold") else (1,)):
            for constrained in ENDS:
                for related in ENDS:
                    add("constraint", (kind, edge, constrained, related), search)
    for kind in timed.PULSES:
        for slew_index in ENDS:
            add("pulse", (kind, slew_index), search)
    add("leakage", (), ())
    return found


def jobs_for_tables(walk, nodes, screened):
    """The delay table runs of each arc, on its slowest side state at the screening point."""
    cell, found = seq.synchroniser(walk.cell), {}
    for arc_index, arc in enumerate(seq.arcs(cell)):
        delays = [screened[(walk.cell, "screen", arc_index, side_index)]["delay"] for side_index in range(len(arc.sides))]
        slowest = int(np.argmax(delays))
        for slew_index, _ in enumerate(SLEWS):
            key = (walk.cell, "table", arc_index, slew_index)
            folder = walk.folder.parent / f"table-{arc_index}-{slew_index}"
            found[key] = Job(key, "table", walk.cell, walk.netlist, walk.ports, walk.corner, folder, (slowest,), nodes)
    return found


def quiet_sides(cell, pin, edge):
    """A few sides where the pin moves and the output stays, each with other levels on the other pins.

    Sides out of reset come first, since that is where the cell spends its time, and then the shortest ways there.
    """
    sides, chosen, seen = seq.quiet_changes(cell, pin, edge), [], set()
    at, reset = cell.pins.index(pin), cell.pins.index(seq.RESET)
    for side in sorted(sides, key=lambda side: (pin != seq.RESET and not side.before[reset], len(side.path), side.before)):
        others = side.before[:at] + side.before[at + 1:]
        if others not in seen:
            seen.add(others)
            chosen.append(side)
        if len(chosen) == QUIET_SIDES:
            break
    return chosen


# Work, in a worker

def work(job):
    """Run one job; (key, its result) or (key, error text)."""
    try:
        shutil.rmtree(job.folder, ignore_errors=True)
        return job.key, WORK[job.kind](job)
    except (cli.CannotRun, ValueError, KeyError) as error:
        return job.key, f"error: {error}"


def walk(job):
    cell = seq.synchroniser(job.cell)
    vectors, reached = timed.tour(cell, [(vector, state) for vector, state, _ in seq.states(cell)])
    text, ends, timing = timed.tour_deck(cell, job.netlist, job.ports, vectors, job.corner, LIGHT)
    waves = run.simulate(job.folder, text, [], timing.stop, timing.largest)
    nodes = timed.nodes_at(waves, ends)
    found = {}
    for (vector, state), at in reached.items():
        levels = nodes[at]
        shown = [round(levels.get(net, np.nan) / job.corner.vdd) if abs(levels.get(net, np.nan) / job.corner.vdd - 0.5) > 0.3 else None
                 for net in (timed.WATCHED, "")]
        if shown != [state[0], state[-1]]:
            raise timed.Trouble(f"{job.cell}: the walk shows y1 and the output at {shown} at {vector}, where the stages are {state}")
        found[vector, state] = levels
    return found


def simulate(job, copies, folder, after, inner=()):
    nodes = [job.nodes[copy.start, copy.state] for copy in copies]
    timing = timed.plan(copies, job.corner, after)
    text, saves = timed.deck(seq.synchroniser(job.cell), job.netlist, job.ports, copies, nodes, job.corner, timing, inner)
    return run.simulate(folder, text, saves, timing.stop, timing.largest), timing


def after_edge(corner, load):
    """How long a run lasts after its last edge, for the output to settle at the load."""
    return run.settle(corner, load) / 2 + 0.5e-9


def arc_copies(cell, arc, side_index, slew, loads):
    side = arc.sides[side_index]
    return [timed.Copy(side.before, side.state, (timed.Event(arc.pin, arc.edge, 0.0, slew),), load) for load in loads]


def screen(job):
    cell = seq.synchroniser(job.cell)
    arc_index, side_index = job.key[2:]
    arc = seq.arcs(cell)[arc_index]
    copies = arc_copies(cell, arc, side_index, SLEWS[SCREEN[0]], [LOADS[SCREEN[1]]])
    waves, timing = simulate(job, copies, job.folder, after_edge(job.corner, copies[0].load))
    found = timed.figures(waves, 0, copies[0], job.corner, timing, arc.output_edge)
    if not found["switched"]:
        raise SyncError(f"{job.cell}: {arc.pin} {'rising' if arc.edge else 'falling'} left the output unmoved from {arc.sides[side_index].before}")
    return found


def delay_table(job):
    cell = seq.synchroniser(job.cell)
    arc_index, slew_index = job.key[2:]
    arc = seq.arcs(cell)[arc_index]
    copies = arc_copies(cell, arc, job.data[0], SLEWS[slew_index], LOADS)
    waves, timing = simulate(job, copies, job.folder, after_edge(job.corner, max(LOADS)))
    return [timed.figures(waves, k, copy, job.corner, timing, arc.output_edge) for k, copy in enumerate(copies)]


def quiet(job):
    """Each slew in a run of its own, since edges of unequal ramps in one run slow every copy."""
    cell = seq.synchroniser(job.cell)
    pin, edge, side_index = job.key[2:]
    side = quiet_sides(cell, pin, edge)[side_index]
    found = []
    for slew_index, slew in enumerate(SLEWS):
        copy = timed.Copy(side.before, side.state, (timed.Event(pin, edge, 0.0, slew),), LIGHT)
        waves, timing = simulate(job, [copy], job.folder / f"slew-{slew_index}", after_edge(job.corner, LIGHT))
        found.append(timed.figures(waves, 0, copy, job.corner, timing, None))
        if found[-1]["switched"]:
            raise SyncError(f"{job.cell}: {pin} {'rising' if edge else 'falling'} moved the output from {side.before}, where it must stay")
    return found


def constraint(job):
    cell = seq.synchroniser(job.cell)
    kind, edge, constrained, related = job.key[2:]
    steps, tolerance = job.data
    slews = SLEWS[constrained], SLEWS[related]
    runs = itertools.count(1)

    def passes(offset):
        trial = timed.constraint_trial(cell, kind, edge, *slews, offset, LIGHT, job.corner)
        waves, timing = simulate(job, [trial.copy], job.folder / f"run-{next(runs)}", timed.JUDGE_AFTER[job.corner.name], (timed.WATCHED,))
        return timed.judge(waves, [trial], timing, job.corner)

    half, floor = timed.window(job.corner, *slews), timed.resolution(*slews)
    value, failing, count = timed.search(passes, timed.ladder(-half, half, steps, floor), steps, tolerance, floor)
    return {"value": value, "failing": failing, "runs": count}


def pulse(job):
    cell = seq.synchroniser(job.cell)
    kind, slew_index = job.key[2:]
    steps, tolerance = job.data
    slew = SLEWS[slew_index]
    runs = itertools.count(1)

    def passes(width):
        trials = timed.pulse_trials(cell, kind, slew, width, LIGHT, job.corner)
        waves, timing = simulate(job, [trial.copy for trial in trials], job.folder / f"run-{next(runs)}",
                                 timed.JUDGE_AFTER[job.corner.name], (timed.WATCHED,))
        return timed.judge(waves, trials, timing, job.corner)

    # Begin at the shortest pulse that still reaches both rails
    shortest, floor = run.ramp(slew) * 1.02 + 1e-12, timed.resolution(slew, slew)
    offsets = timed.ladder(shortest, shortest + timed.PULSE_SPAN[job.corner.name], steps, floor)
    value, failing, count = timed.search(passes, offsets, steps, tolerance, floor, least=True)
    return {"value": value, "failing": failing, "runs": count}


def leakage(job):
    cell = seq.synchroniser(job.cell)
    copies = [timed.Copy(vector, state, (), LIGHT) for vector, state, _ in seq.states(cell)]
    nodes = [job.nodes[copy.start, copy.state] for copy in copies]
    text = timed.leakage_deck(cell, job.netlist, job.ports, copies, nodes, job.corner)
    points = run.simulate_op(job.folder, text, len(copies))
    found = []
    for copy, (current, volts) in zip(copies, points):
        if round(volts / job.corner.vdd) != copy.state[-1] or abs(volts / job.corner.vdd - 0.5) < 0.3:
            raise timed.Trouble(f"{job.cell}: the leakage run lost the output's level {copy.state[-1]} at {copy.start}")
        found.append(-current * job.corner.vdd)
    return found


WORK = {"walk": walk, "screen": screen, "table": delay_table, "quiet": quiet, "constraint": constraint, "pulse": pulse, "leakage": leakage}


# Assemble

def assemble(name, results, corner, area):
    """The cell's tables and figures, in Liberty's units, from the measured jobs."""
    cell = seq.synchroniser(name)
    out = {"cell": cell, "area": area, "arcs": [], "inputs": {}, "constraints": {}, "pulses": {}}
    charges = {pin: {1: [], 0: []} for pin in cell.pins}
    for arc_index, arc in enumerate(seq.arcs(cell)):
        delay, slew, energy = (np.zeros((len(SLEWS), len(LOADS))) for _ in range(3))
        for slew_index in range(len(SLEWS)):
            measured = results[(name, "table", arc_index, slew_index)]
            for load_index, entry in enumerate(measured):
                if not entry["switched"]:
                    raise SyncError(f"{name}: {arc.pin} {'rising' if arc.edge else 'falling'} left {cell.output} unmoved at slew "
                                    f"{SLEWS_NS[slew_index]} ns, load {LOADS_PF[load_index]} pF")
                delay[slew_index, load_index] = entry["delay"] * 1e9
                slew[slew_index, load_index] = entry["slew"] * 1e9
                load_energy = LOADS[load_index] * corner.vdd ** 2 if arc.output_edge else 0.0
                energy[slew_index, load_index] = (entry["energy"] - load_energy) * 1e12
            charges[arc.pin][arc.edge].append(measured[0]["capacitance"])
        if (delay <= 0).any():
            raise SyncError(f"{name}: {arc.pin} to {cell.output} has a delay of zero or less")
        out["arcs"].append({"pin": arc.pin, "edge": arc.edge, "output_edge": arc.output_edge, "delay": delay, "slew": slew, "energy": energy})
    for pin in cell.pins:
        entry = {"energy": {}}
        for edge in (1, 0):
            sides = [results[(name, "quiet", pin, edge, side_index)] for side_index in range(len(quiet_sides(cell, pin, edge)))]
            if sides:
                entry["energy"][edge] = np.mean([[item["energy"] for item in side] for side in sides], axis=0) * 1e12
                charges[pin][edge] += [side[0]["capacitance"] for side in sides]
        if not charges[pin][1] or not charges[pin][0]:
            raise SyncError(f"{name}: no rising or no falling edge of {pin} was measured for its capacitance")
        entry |= {"capacitance": float(np.mean(charges[pin][1] + charges[pin][0])) * 1e12,
                  "rise_capacitance": float(np.mean(charges[pin][1])) * 1e12, "fall_capacitance": float(np.mean(charges[pin][0])) * 1e12}
        out["inputs"][pin] = entry
    for key, found in results.items():
        if key[:2] == (name, "constraint"):
            kind, edge, constrained, related = key[2:]
            values = out["constraints"].setdefault((kind, edge), np.zeros((2, 2)))
            values[ENDS.index(constrained), ENDS.index(related)] = found["value"] * 1e9
        elif key[:2] == (name, "pulse"):
            kind, slew_index = key[2:]
            out["pulses"].setdefault(kind, np.zeros(2))[ENDS.index(slew_index)] = found["value"] * 1e9
    states, leakage = seq.states(cell), results[(name, "leakage")]
    if len(leakage) != len(states):
        raise SyncError(f"{name}: the leakage run gave {len(leakage)} states of {len(states)}")

    # Split by the output only, since a when of pins cannot name the first stage, whose states are averaged
    out["leakage"] = liberty.leakage_groups(cell.pins, cell.output, [(vector, state[-1], watts * 1e12)
                                                                     for (vector, state, _), watts in zip(states, leakage)])
    return out
