"""Timed runs of the synchronisers"""

import collections
import dataclasses
import math

import numpy as np

from lullgate import kit, spice

from . import run, seq

SETTLE_INSIDE = {"tt": 0.5e-9, "ss": 0.8e-9, "ff": 0.5e-9}     # hold of a vector that leaves the output where it is
LEAD = 0.1e-9                                       # from the operating point to the first edge
WATCHED = "y1"


class Trouble(run.RunError):
    pass


@dataclasses.dataclass(frozen=True)
class Event:
    pin: str
    level: int
    offset: float          # seconds from the run's event time to the 50 % crossing
    slew: float


@dataclasses.dataclass(frozen=True)
class Copy:
    """One instance in a run: it starts at a vector in a stored state, then makes its events."""

    start: tuple           # levels of the cell's pins
    state: tuple           # stages, as seq numbers them
    events: tuple
    load: float


@dataclasses.dataclass(frozen=True)
class Timing:
    event: float           # time of the events' zero offset
    stop: float
    largest: float         # largest time step


def usable_netlist(netlist, folder):
    """The netlist, or a copy in folder without the # that ngspice leaves out of wrnodev and nodesets."""
    text = netlist.read_text()
    if "#" not in text:
        return netlist.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / netlist.name
    copy.write_text(text.replace("#", "_h"))
    return copy.resolve()


def header(cell, netlist, corner, title, abstol="1e-13"):
    return [f"* {cell.name} {title} at {corner.name}",
            kit.model_line(corner),
            f".include {netlist}", f".temp {corner.temp:g}", f".option {run.OPTIONS} abstol={abstol}"]


def instance(cell, ports, k, netlist, vdd):
    nets = {"VDD": f"vdd{k}", "VSS": "0", cell.output: f"z{k}"} | {pin: f"{pin.lower()}{k}" for pin in cell.pins}
    missing = [port for port in ports if port not in nets]
    if missing:
        raise run.RunError(f"{netlist}: port {missing[0]} is no pin of {cell.name}")
    return [f"vvdd{k} vdd{k} 0 {vdd:g}", f"x{k} {' '.join(nets[port] for port in ports)} {cell.name}"]


def pwl(start, changes, vdd):
    """PWL points from a level and [(time of the 50 % crossing, new level, slew)], each a straight ramp."""
    points, level = [(0.0, start * vdd)], start
    for time, new, slew in sorted(changes):
        if new == level:
            continue
        half = run.ramp(slew) / 2
        if time - half <= points[-1][0]:
            raise run.RunError(f"edges at {points[-1][0]:.4e} s and {time:.4e} s overlap")
        points += [(time - half, level * vdd), (time + half, new * vdd)]
        level = new
    return " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points)


# Walk through every state once, to read the voltage of each net there

def tour(cell, wanted):
    """Vectors from power-up that visit every wanted (vector, stages), and where each is first reached."""
    at, vectors, reached = (seq.power_up(cell), (0,) * cell.stages), [seq.power_up(cell)], {}
    left = set(wanted)
    reached[at] = 0
    left.discard(at)
    while left:
        routes, queue = {at: []}, collections.deque([at])
        found = None
        while queue and found is None:
            here = queue.popleft()
            for k in range(len(cell.pins)):
                there = seq.step(cell, here[0], here[1], k)
                if there not in routes:
                    routes[there] = routes[here] + [there]
                    if there in left:
                        found = there
                        break
                    queue.append(there)
        if found is None:
            raise ValueError(f"{cell.name}: {sorted(left)[0]} is not reachable")
        for there in routes[found]:
            vectors.append(there[0])
            reached.setdefault(there, len(vectors) - 1)
            left.discard(there)
        at = found
    return vectors, reached


def tour_deck(cell, netlist, ports, vectors, corner, load):
    """One copy that walks the vectors; its text, for each vector the time just before the next edge begins, and its timing."""
    state, previous, now, ends, changes = (0,) * cell.stages, vectors[0], 0.0, [], {pin: [] for pin in cell.pins}
    for vector in vectors:
        moved = cell.next_state(dict(zip(cell.pins, previous)), dict(zip(cell.pins, vector)), state)
        for at, pin in enumerate(cell.pins):
            if previous[at] != vector[at]:
                changes[pin].append((now, vector[at], run.QUICK_SLEW))
        now += run.settle(corner, load) + 0.3e-9 if moved[-1] != state[-1] else SETTLE_INSIDE[corner.name]
        ends.append(now - run.ramp(run.QUICK_SLEW))
        state, previous = moved, vector
    lines = header(cell, netlist, corner, "walk through its states")
    lines += instance(cell, ports, 0, netlist, corner.vdd)
    for at, pin in enumerate(cell.pins):
        lines.append(f"v{pin.lower()}0 {pin.lower()}0 0 pwl({pwl(vectors[0][at], changes[pin], corner.vdd)})")
    lines.append(f"cload0 z0 0 {load:.6e}")
    largest = 50e-12
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save all",
              f"tran {largest / 10:.4e} {now:.6e} 0 {largest:.4e}", "wrdata waves.txt all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", ends, Timing(0.0, now, largest)


def nodes_at(waves, ends):
    """{net: volts} of the copy's inner nets and output at each end of a hold."""
    names = [name for name in waves if name.startswith("x0.") and "#" not in name] + ["z0"]
    if len(names) < 3:
        raise run.RunError("the walk saved no inner net of the cell")
    found = []
    for end in ends:
        found.append({name[3:] if name.startswith("x0.") else "": float(np.interp(end, waves["time"], waves[name])) for name in names})
    return found


# Runs from a stored state

def plan(copies, corner, after):
    """Timing of a run from the operating point: the events follow a short lead, then the run lasts after."""
    lead = max(run.ramp(event.slew) / 2 - event.offset for copy in copies for event in copy.events)
    zero = LEAD + max(lead, 0.0)
    last = max(zero + event.offset + run.ramp(event.slew) / 2 for copy in copies for event in copy.events)
    stop = last + after
    return Timing(zero, stop, max(10e-12, min(50e-12, stop / 400)))


def deck(cell, netlist, ports, copies, nodes, corner, timing, inner=(), title="run"):
    """The text of a run whose copies start in their states, and the names that it saves.

    nodes gives each copy's {net: volts} from the walk; the net "" is the output.
    """
    lines = header(cell, netlist, corner, title)
    saves, sets = [], []
    for k, (copy, levels) in enumerate(zip(copies, nodes)):
        lines += instance(cell, ports, k, netlist, corner.vdd)
        for at, pin in enumerate(cell.pins):
            changes = [(timing.event + event.offset, event.level, event.slew) for event in copy.events if event.pin == pin]
            lines.append(f"v{pin.lower()}{k} {pin.lower()}{k} 0 pwl({pwl(copy.start[at], changes, corner.vdd)})")
        lines.append(f"cload{k} z{k} 0 {copy.load:.6e}")
        sets += [f"v({f'x{k}.{net}' if net else f'z{k}'})={volts:.6g}" for net, volts in levels.items()]
        saves += [f"v(z{k})", f"i(vvdd{k})"] + [f"i(v{pin.lower()}{k})" for pin in sorted({event.pin for event in copy.events})]
        saves += [f"v(x{k}.{net})" for net in inner]
    lines += [f".nodeset {' '.join(sets[at:at + 8])}" for at in range(0, len(sets), 8)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(saves)}",
              f"tran {timing.largest / 10:.4e} {timing.stop:.6e} 0 {timing.largest:.4e}",
              f"wrdata waves.txt {' '.join(saves)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", saves


def leakage_deck(cell, netlist, ports, copies, nodes, corner):
    """One DC run: each copy held at its vector, in its state by nodesets."""
    lines = header(cell, netlist, corner, "leakage", abstol="1e-15")
    lines[-1] += " gmin=1e-15"
    sets = []
    for k, (copy, levels) in enumerate(zip(copies, nodes)):
        lines += instance(cell, ports, k, netlist, corner.vdd)
        lines += [f"v{pin.lower()}{k} {pin.lower()}{k} 0 {level * corner.vdd:g}" for pin, level in zip(cell.pins, copy.start)]
        sets += [f"v({f'x{k}.{net}' if net else f'z{k}'})={volts:.6g}" for net, volts in levels.items()]
    lines += [f".nodeset {' '.join(sets[at:at + 8])}" for at in range(0, len(sets), 8)]
    lines += [".control", "op"] + [f"print i(vvdd{k}) v(z{k})" for k in range(len(copies))] + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def inner_net(netlist, cell, net=WATCHED):
    """The name of an inner net of the cell's netlist, checked to be there."""
    if net.lower() not in spice.read_subckt(netlist, cell).nets:
        raise run.RunError(f"{netlist}: {cell} has no net {net}, the first stage's slave output that the constraints are judged on")
    return net


def level_at(time_axis, volts, when, vdd):
    """0 or 1 where the net is within 20 % of a rail at the time, else None."""
    value = float(np.interp(when, time_axis, volts))
    return 0 if value < 0.2 * vdd else 1 if value > 0.8 * vdd else None


def figures(waves, k, copy, corner, timing, edge):
    """Delay, slew, energy and input charge of copy k after its first event, the output moving to edge."""
    time_axis, vdd, event = waves["time"], corner.vdd, copy.events[0]
    when = timing.event + event.offset
    start, stop = when - run.ramp(event.slew) / 2, timing.stop
    drawn = -waves[f"i(vvdd{k})"]
    before = (time_axis >= start - LEAD / 2) & (time_axis <= start)
    standing = float(np.mean(drawn[before])) if before.any() else 0.0
    found = {"energy": vdd * (spice.charge(time_axis, drawn, start, stop) - standing * (stop - start)),
             "capacitance": abs(spice.charge(time_axis, waves[f"i(v{event.pin.lower()}{k})"], start, stop)) / vdd}
    volts = waves[f"v(z{k})"]
    old = copy.state[-1]
    if level_at(time_axis, volts, start, vdd) != old:
        raise Trouble(f"copy {k}: the output is not at {old} before the event, so the run did not start in its state")
    settled = float(np.mean(volts[time_axis >= stop - 0.2e-9]))
    found["switched"] = abs(settled - old * vdd) > vdd / 2
    if edge is not None and found["switched"]:
        rising = bool(edge)
        middle = spice.crossing(time_axis, volts, vdd / 2, rising, start)
        low = spice.crossing(time_axis, volts, 0.2 * vdd if rising else 0.8 * vdd, rising, start)
        high = spice.crossing(time_axis, volts, 0.8 * vdd if rising else 0.2 * vdd, rising, start)
        if None in (middle, low, high):
            raise run.RunError(f"copy {k}: the output does not cross its thresholds after the event")
        found |= {"delay": middle - when, "slew": abs(high - low)}
    return found


# Trials of constraints and pulse widths

KINDS = ("setup", "hold", "recovery", "removal")
PULSES = ("high", "low", "reset")
WINDOW_BASE = {"tt": 0.15e-9, "ss": 0.25e-9, "ff": 0.15e-9}      # half-width of the ladder at the sharpest edges
WINDOW_SHARE = 0.25                                 # its growth with the two edges' ramps
JUDGE_AFTER = {"tt": 1.0e-9, "ss": 1.5e-9, "ff": 1.0e-9}        # from the last edge to the verdict
LADDER_POINTS = 3
PULSE_SPAN = {"tt": 0.4e-9, "ss": 0.6e-9, "ff": 0.4e-9}          # pulse widths tried beyond the shortest full-swing pulse


@dataclasses.dataclass(frozen=True)
class Trial:
    """A copy and the levels that must show: y1 and the output as its measured events begin, then after them.

    ready is the offset at which the measured events begin, after the lead-in of the copy.
    """

    copy: Copy
    before: tuple
    after: tuple
    ready: float


def lead_in(cell, vector, state):
    """(vector and stages to start from, pins that change in turn) of the fewest single-pin changes that reach the
    vector and stages with a full cycle of the clock among them.

    A run that starts from the operating point leaves a node that floats while CLK is low at its leakage level,
    where any clock cycle leaves it elsewhere, so every trial begins with one. The target itself is the first start
    tried, so a state that a cycle keeps is reached by the cycle alone.
    """
    clock = cell.pins.index(seq.CLOCK)
    target = (tuple(vector), tuple(state))
    reachable = seq.reachable(cell)
    if target not in reachable:
        raise ValueError(f"{cell.name}: {vector} with stages {state} is not reachable from power-up")
    starts = sorted(reachable, key=lambda key: (key != target, key))
    routes = {(key, 0): (key, ()) for key in starts}
    queue = collections.deque((key, 0) for key in starts)
    while queue:
        here, toggles = queue.popleft()
        if (here, toggles) == (target, 2):
            return routes[here, toggles]
        for at in range(len(cell.pins)):
            node = (seq.step(cell, *here, at), min(2, toggles + (at == clock)))
            if node not in routes:
                routes[node] = (routes[here, toggles][0], routes[here, toggles][1] + (cell.pins[at],))
                queue.append(node)
    raise ValueError(f"{cell.name}: no clock cycle reaches {vector} with stages {state}")


def after_lead_in(cell, copy, corner):
    """The copy started from a walked state, with the lead-in before its events; (copy, offset where its events begin).

    Each change of the lead-in takes the slew of the same pin's measured events, or the quick slew, and holds as
    the walk holds a vector before the next change begins.
    """
    slews = {event.pin: event.slew for event in copy.events}
    start, pins = lead_in(cell, copy.start, copy.state)
    vector, state = start
    changes = []
    for pin in pins:
        after, moved = seq.step(cell, vector, state, cell.pins.index(pin))
        hold = run.settle(corner, copy.load) + 0.3e-9 if moved[-1] != state[-1] else SETTLE_INSIDE[corner.name]
        changes.append((pin, after[cell.pins.index(pin)], slews.get(pin, run.QUICK_SLEW), hold))
        vector, state = after, moved

    # Place the changes back from the first measured edge
    ready = min(event.offset - run.ramp(event.slew) / 2 for event in copy.events)
    end, events = ready, []
    for pin, level, slew, hold in reversed(changes):
        middle = end - hold - run.ramp(slew) / 2
        events.insert(0, Event(pin, level, middle, slew))
        end = middle - run.ramp(slew) / 2
    return Copy(start[0], start[1], tuple(events) + copy.events, copy.load), ready


def constrained_pin(cell, kind):
    return cell.data if kind in ("setup", "hold") else seq.RESET


def constraint_trial(cell, kind, edge, constrained_slew, related_slew, offset, load, corner):
    """A trial of one constraint at an offset, judged at the first stage after one rising clock edge.

    Setup and recovery move the constrained pin offset before the clock, hold and removal offset after it,
    so a larger offset is always the easier one. Hold and removal pass where the first stage keeps what
    it held before the late edge. Every stage starts at the level of the constrained pin at the clock edge
    before, so stage 1 must move in setup and hold. The lead-in is that clock cycle, and in hold D then
    moves to its level before the late edge.
    """
    levels = {seq.CLOCK: 0, seq.RESET: 1}
    if kind in ("setup", "hold"):
        if not cell.data:
            raise ValueError(f"{cell.name} has no data pin, so no {kind}")
        levels[cell.data] = 1 - edge
        state = (1 - edge,) * cell.stages if kind == "setup" else (edge,) * cell.stages
        wanted = edge if kind == "setup" else 1 - edge
    else:
        if edge != 1:
            raise ValueError(f"the {kind} of {seq.RESET} is to its rising edge only")
        levels[seq.RESET] = 0
        if cell.data:
            levels[cell.data] = 1
        state = (0,) * cell.stages
        wanted = 1 if kind == "recovery" else 0
    start = tuple(levels[pin] for pin in cell.pins)
    moved = Event(constrained_pin(cell, kind), edge, -offset if kind in ("setup", "recovery") else offset, constrained_slew)
    copy, ready = after_lead_in(cell, Copy(start, state, (moved, Event(seq.CLOCK, 1, 0.0, related_slew)), load), corner)
    return Trial(copy, (state[0], None), (wanted, None), ready)


def pulse_trials(cell, kind, slew, width, load, corner):
    """Trials of one pulse width: the fewest starts that make the first and the last stage move both ways, each
    with its lead-in."""
    pin, rest = (seq.RESET, 1) if kind == "reset" else (seq.CLOCK, 0 if kind == "high" else 1)
    events = (Event(pin, 1 - rest, 0.0, slew), Event(pin, rest, width, slew))
    candidates = []
    for vector, state, _ in seq.states(cell):
        levels = dict(zip(cell.pins, vector))
        if levels[pin] != rest or not levels[seq.RESET] and pin != seq.RESET:
            continue
        before, after = levels, state
        for event in events:
            moved = dict(before) | {event.pin: event.level}
            after, before = cell.next_state(before, moved, after), moved
        changes = {(stage, after[stage]) for stage in (0, cell.stages - 1) if after[stage] != state[stage]}
        if pin == seq.RESET:
            # Clear a master loop and a slave loop: which one holds the stage depends on the clock
            changes = {change + (levels[seq.CLOCK],) for change in changes}
        if changes:
            candidates.append((vector, state, after, changes))
    chosen, covered = [], set()
    wanted = set().union(*(changes for *_, changes in candidates)) if candidates else set()
    while covered != wanted:
        best = max(candidates, key=lambda item: (len(item[3] - covered), -len(chosen)))
        chosen.append(best)
        covered |= best[3]
    if not chosen:
        raise ValueError(f"{cell.name}: no state is moved by a {kind} pulse")
    trials = []
    for vector, state, after, _ in chosen:
        copy, ready = after_lead_in(cell, Copy(vector, state, events, load), corner)
        trials.append(Trial(copy, (state[0], state[-1]), (after[0], after[-1]), ready))
    return trials


def judge(waves, trials, timing, corner):
    """Whether every trial of a run ended as wanted. A trial that did not start in its walked state, or did not
    reach its state by the end of its lead-in, stops the search."""
    time_axis, vdd = waves["time"], corner.vdd
    verdicts = []
    for k, trial in enumerate(trials):
        state = trial.copy.state
        moments = (("start", LEAD / 2, (state[0], state[-1])), ("ready", timing.event + trial.ready, trial.before),
                   ("after", timing.stop, trial.after))
        shown = {}
        for moment, when, _ in moments:
            shown[moment] = (level_at(time_axis, waves[f"v(x{k}.{WATCHED})"], when, vdd), level_at(time_axis, waves[f"v(z{k})"], when, vdd))
        for moment, _, wanted in moments[:2]:
            if any(want is not None and got != want for want, got in zip(wanted, shown[moment])):
                raise Trouble(f"copy {k} is not in its state at its {moment} (y1 and the output are {shown[moment]}, not {wanted})")
        verdicts.append(all(want is None or got == want for want, got in zip(trial.after, shown["after"])))
    return all(verdicts)


def window(corner, constrained_slew, related_slew):
    return WINDOW_BASE[corner.name] + WINDOW_SHARE * (run.ramp(constrained_slew) + run.ramp(related_slew))


def resolution(constrained_slew, related_slew):
    """The least bracket that a search need reach: 1 ps, or a thousandth of the two ramps where that is more.

    A tolerance in per cent cannot be met by a value near zero, and between slow edges the constraint
    means nothing finer than this.
    """
    return max(1e-12, 1e-3 * (run.ramp(constrained_slew) + run.ramp(related_slew)))


# Search for a constraint

def bracket(offsets, verdicts):
    """(passing offset, failing offset) of the one neighbouring pair where the verdict changes."""
    changes = [at for at in range(len(verdicts) - 1) if verdicts[at] != verdicts[at + 1]]
    if not changes:
        word = "passes" if verdicts[0] else "fails"
        raise ValueError(f"the cell {word} at every offset from {offsets[0] * 1e12:.1f} to {offsets[-1] * 1e12:.1f} ps")
    if len(changes) > 1:
        shown = " ".join(f"{offset * 1e12:.1f}:{'P' if verdict else 'F'}" for offset, verdict in zip(offsets, verdicts))
        raise ValueError(f"the verdict changes more than once over the offsets ({shown})")
    at = changes[0]
    return (offsets[at], offsets[at + 1]) if verdicts[at] else (offsets[at + 1], offsets[at])


def converged(passing, failing, tolerance_pct, floor):
    return abs(passing - failing) <= max(tolerance_pct / 100 * abs(passing), floor)


def bisect(passes, passing, failing, steps, tolerance_pct, floor):
    """Halve the bracket until its ends are within the tolerance; (passing end, failing end, steps taken).

    passes(offset) judges one offset. Either end may be the higher one.
    """
    taken = 0
    while not converged(passing, failing, tolerance_pct, floor):
        if taken == steps:
            raise ValueError(f"the bracket {passing * 1e12:.2f} to {failing * 1e12:.2f} ps is still wider than "
                             f"{tolerance_pct:g} % after {steps} steps")
        middle = (passing + failing) / 2
        taken += 1
        if passes(middle):
            passing = middle
        else:
            failing = middle
    return passing, failing, taken


def ladder(low, high, steps, floor):
    """Offsets from low to high, close enough that the steps of a bisection reach the floor between any two."""
    count = max(LADDER_POINTS, math.ceil((high - low) / (0.9 * 2 ** steps * floor)) + 1)
    return list(np.linspace(low, high, count))


def search(passes, offsets, steps, tolerance_pct, floor, least=False):
    """The passing end of the bracket that a ladder of offsets and then bisection find; (value, failing end, runs).

    The ladder is tried from its first offset and stops at the first change of verdict. With least, a pass
    at the first offset is the value itself: no shorter pulse reaches the rails.
    """
    verdicts = []
    for offset in offsets:
        verdicts.append(passes(offset))
        if least and verdicts[0]:
            return offsets[0], None, 1
        if verdicts[-1] != verdicts[0]:
            break
    passing, failing = bracket(offsets[:len(verdicts)], verdicts)
    passing, failing, taken = bisect(passes, passing, failing, steps, tolerance_pct, floor)
    return passing, failing, len(verdicts) + taken
