"""Arcs and states of a threshold gate"""

import collections
import dataclasses

from .. import threshold


@dataclasses.dataclass(frozen=True)
class Side:
    """One way for an arc to happen: the vectors from power-up to the state before the change."""

    before: tuple          # levels of gate.pins before the change
    state: int             # stored value before the change
    path: tuple            # vectors from the power-up vector to `before`, both included


@dataclasses.dataclass
class Arc:
    pin: str               # the input that moves
    edge: int              # 1: it rises and Z rises; 0: it falls and Z falls
    sides: list

    def when(self, gate):
        """Sum of products over the other inputs, one term for each side state."""
        others = [pin for pin in gate.pins if pin != self.pin]
        terms = sorted({"&".join(("" if side.before[gate.pins.index(pin)] else "!") + pin for pin in others) for side in self.sides})
        return "|".join(f"({term})" for term in terms) if len(terms) > 1 else terms[0]


def power_up(gate):
    """The vector that the benches start from: every pin low, where that is legal, storing 0."""
    start = tuple(0 for _ in gate.pins)
    if not gate.legal(dict(zip(gate.pins, start))):
        raise ValueError(f"{gate.name}: the all-low vector is not legal, so no bench can start from it")
    return start


def reachable(gate):
    """{(vector, state): shortest path of vectors from power-up}, by single-pin changes."""
    start = power_up(gate)
    paths = {(start, 0): (start,)}
    queue = collections.deque([(start, 0)])
    while queue:
        vector, state = queue.popleft()
        for at in range(len(gate.pins)):
            after = vector[:at] + (1 - vector[at],) + vector[at + 1:]
            levels = dict(zip(gate.pins, after))
            if not gate.legal(levels):
                continue
            key = (after, gate.next_state(levels, state))
            if key not in paths:
                paths[key] = paths[vector, state] + (after,)
                queue.append(key)
    return paths


def arcs(gate):
    """[Arc] for every input and edge that moves Z, with every reachable side state."""
    found = {}
    for (vector, state), path in sorted(reachable(gate).items()):
        for at, pin in enumerate(gate.pins):
            after = vector[:at] + (1 - vector[at],) + vector[at + 1:]
            levels = dict(zip(gate.pins, after))
            if not gate.legal(levels):
                continue
            moved = gate.next_state(levels, state)
            if moved == state:
                continue
            if moved != after[at]:
                raise ValueError(f"{gate.name}: {pin} {'rising' if after[at] else 'falling'} moves Z the other way; the arcs would not be positive unate")
            found.setdefault((pin, moved), Arc(pin, moved, [])).sides.append(Side(vector, state, path))
    return [found[key] for key in sorted(found, key=lambda key: (gate.pins.index(key[0]), -key[1]))]


def quiet_changes(gate, pin, edge):
    """[Side] where pin makes the edge and Z stays, for the input's own energy and capacitance."""
    sides = []
    for (vector, state), path in sorted(reachable(gate).items()):
        at = gate.pins.index(pin)
        if vector[at] == edge:
            continue
        after = vector[:at] + (edge,) + vector[at + 1:]
        levels = dict(zip(gate.pins, after))
        if gate.legal(levels) and gate.next_state(levels, state) == state:
            sides.append(Side(vector, state, path))
    return sides


def states(gate):
    """[(vector, state, path)] of every reachable steady state, for leakage."""
    return [(vector, state, path) for (vector, state), path in sorted(reachable(gate).items())]


def gate_of(cell):
    return threshold.gate(cell)
