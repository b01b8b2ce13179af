"""NCL threshold gate definitions"""

import dataclasses
import itertools

from lullgate import cli


class UnknownGate(cli.CannotRun, KeyError):
    """A name that is no threshold gate of the library."""


@dataclasses.dataclass(frozen=True)
class Gate:
    """THmn with input weights, an active-low reset to NULL, or sleep gating.

    The output sets when the weighted sum of the inputs reaches the threshold, resets when every input is 0, and
    holds otherwise. With a reset, RESET_B = 0 resets and the threshold also needs RESET_B = 1. The sleep-gated
    form sets when the threshold is met while awake (SLEEP1 = SLEEP2 = 0), resets only while asleep (SLEEP2 = 1),
    and holds otherwise; SLEEP1 = 1 with SLEEP2 = 0 is not a legal state.
    """

    name: str
    inputs: tuple
    threshold: int
    weights: tuple = ()
    reset: str = ""
    sleep: tuple = ()

    @property
    def pins(self):
        return self.inputs + ((self.reset,) if self.reset else ()) + self.sleep

    def weight(self, pin):
        return dict(zip(self.inputs, self.weights or (1,) * len(self.inputs)))[pin]

    def sets(self, levels):
        return sum(self.weight(pin) for pin in self.inputs if levels[pin]) >= self.threshold

    def legal(self, levels):
        return not (self.sleep and levels[self.sleep[0]] and not levels[self.sleep[1]])

    def next_state(self, levels, state):
        """The stored value after the inputs settle at levels, from state (0 or 1)."""
        if not self.legal(levels):
            raise ValueError(f"{self.name}: {levels} is not a legal input state")
        if self.sleep:
            asleep, awake = levels[self.sleep[1]], not levels[self.sleep[0]] and not levels[self.sleep[1]]
            return 0 if asleep else 1 if awake and self.sets(levels) else state
        if self.reset and not levels[self.reset]:
            return 0
        if self.sets(levels):
            return 1
        if not any(levels[pin] for pin in self.inputs):
            return 0
        return state

    def vectors(self):
        """Every legal input vector, as {pin: level}, in binary order of pins."""
        for bits in itertools.product((0, 1), repeat=len(self.pins)):
            levels = dict(zip(self.pins, bits))
            if self.legal(levels):
                yield levels

    def statetable(self):
        """[(levels, 'H' | 'L' | 'N')]: the next state of each vector, N where it holds."""
        rows = []
        for levels in self.vectors():
            after = {self.next_state(levels, state) for state in (0, 1)}
            rows.append((levels, "N" if after == {0, 1} else "H" if after == {1} else "L"))
        return rows

    def set_terms(self):
        """The minimal sets of inputs whose rise sets the gate, as a sum of products."""
        terms = []
        for size in range(1, len(self.inputs) + 1):
            for chosen in itertools.combinations(self.inputs, size):
                if sum(self.weight(pin) for pin in chosen) >= self.threshold and not any(set(term) <= set(chosen) for term in terms):
                    terms.append(chosen)
        return terms


GATES = {
    "TH22_1": Gate("TH22_1", ("A", "B"), 2),
    "TH22_2": Gate("TH22_2", ("A", "B"), 2),
    "TH23_1": Gate("TH23_1", ("A", "B", "C"), 2),
    "TH33_1": Gate("TH33_1", ("A", "B", "C"), 3),
    "TH34W2_1": Gate("TH34W2_1", ("A", "B", "C", "D"), 3, (2, 1, 1, 1)),
    "TH22R_1": Gate("TH22R_1", ("A", "B"), 2, reset="RESET_B"),
    "TH23S_1": Gate("TH23S_1", ("A", "B", "C"), 2, sleep=("SLEEP1", "SLEEP2")),
}


def gate(name):
    if name not in GATES:
        raise UnknownGate(f"{name} is not a threshold gate of the library (known: {', '.join(GATES)})")
    return GATES[name]
