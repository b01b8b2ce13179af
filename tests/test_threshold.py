"""Threshold definitions"""

import itertools

import pytest

from lullgate import threshold


def test_th34w2_sets_on_its_four_terms():
    gate = threshold.gate("TH34W2_1")
    assert sorted(gate.set_terms()) == sorted([("A", "B"), ("A", "C"), ("A", "D"), ("B", "C", "D")])
    for bits in itertools.product((0, 1), repeat=4):
        a, b, c, d = bits
        levels = dict(zip("ABCD", bits))
        assert gate.sets(levels) == bool(a and b or a and c or a and d or b and c and d)


def test_th23_statetable():
    rows = {"".join(map(str, levels.values())): to for levels, to in threshold.gate("TH23_1").statetable()}
    assert rows == {"000": "L", "001": "N", "010": "N", "011": "H", "100": "N", "101": "H", "110": "H", "111": "H"}


@pytest.mark.parametrize("state", [0, 1])
def test_reset_to_null_wins(state):
    gate = threshold.gate("TH22R_1")
    assert gate.next_state({"A": 1, "B": 1, "RESET_B": 0}, state) == 0
    assert gate.next_state({"A": 1, "B": 1, "RESET_B": 1}, state) == 1
    assert gate.next_state({"A": 1, "B": 0, "RESET_B": 1}, state) == state


def test_sleep_form_holds_while_awake_and_resets_only_asleep():
    gate = threshold.gate("TH23S_1")
    awake, asleep = {"SLEEP1": 0, "SLEEP2": 0}, {"SLEEP1": 1, "SLEEP2": 1}
    assert gate.next_state({"A": 1, "B": 1, "C": 0} | awake, 0) == 1
    assert gate.next_state({"A": 0, "B": 0, "C": 0} | awake, 1) == 1
    assert gate.next_state({"A": 1, "B": 1, "C": 1} | asleep, 1) == 0
    with pytest.raises(ValueError, match="not a legal"):
        gate.next_state({"A": 0, "B": 0, "C": 0, "SLEEP1": 1, "SLEEP2": 0}, 0)


def test_unknown_gate_is_refused():
    with pytest.raises(KeyError, match="nokit"):
        threshold.gate("nokit")
