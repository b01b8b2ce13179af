"""Leakage states of the Liberty"""

import os
import re

import pytest

from lullgate import kit, spice
from lullgate.char import __main__ as char
from lullgate.char import liberty, model, run, seq, sync
from test_seq_char import ROOT, fake_results as synchroniser_results

TT = run.CORNERS["tt"]


def gate_results(name, leakage):
    """Results of a gate in which every arc switches, with the leakage that leakage(vector, state) gives in W."""
    gate = model.gate_of(name)
    arcs, states, results = model.arcs(gate), model.states(gate), {}
    for arc_index, arc in enumerate(arcs):
        for side_index, _ in enumerate(arc.sides):
            for slew_index in range(len(char.SLEWS)):
                results[(name, "arc", arc_index, side_index, slew_index)] = [
                    {"delay": 1e-10, "slew": 1e-10, "energy": 1e-15, "capacitance": 4e-15, "switched": True} for _ in char.LOADS]
    for pin in gate.pins:
        for edge in (1, 0):
            count = len(model.quiet_changes(gate, pin, edge)[:char.QUIET_SIDES])
            if count:
                results[(name, "quiet", pin, edge)] = [{"energy": 1e-16, "capacitance": 4e-15, "switched": False}] * (count * len(char.SLEWS))
    results[(name, "leakage")] = [{"leakage": leakage(vector, state), "z": float(state)} for vector, state, _ in states]
    return gate, arcs, states, results


def groups_of(text, cell):
    """{when: pW} and cell_leakage_power of one cell of a Liberty text."""
    body = text[text.index(f"cell ({cell})"):]
    groups = dict((when, float(value)) for value, when in re.findall(r'leakage_power \(\) \{\s*value : (\S+);\s*when : "([^"]+)";', body))
    return groups, float(re.search(r"cell_leakage_power : (\S+);", body)[1])


def written(out, tmp_path):
    liberty.write(tmp_path / "x.lib", "x", TT, "test", [out])
    return (tmp_path / "x.lib").read_text()


# Groups

@pytest.mark.parametrize("name", ["TH22_1", "TH23_1"])
def test_every_held_vector_appears_with_Z_and_not_Z(name, tmp_path, monkeypatch):
    monkeypatch.setattr(char, "area_of", lambda cell: 20.0)
    gate, arcs, states, results = gate_results(name, lambda vector, state: 3e-10)
    out = char.assemble(name, gate, "Z", arcs, states, results, TT)
    groups, _ = groups_of(written(out, tmp_path), name)
    print(f"{name}: {', '.join(groups)}")

    # Check each vector of the statetable against its groups
    for levels, to in gate.statetable():
        inputs = "&".join(("" if levels[pin] else "!") + pin for pin in gate.pins)
        found = sorted(when for when in groups if when.rsplit("&", 1)[0] == inputs or when == inputs)
        assert found == ([f"{inputs}&!Z", f"{inputs}&Z"] if to == "N" else [inputs]), inputs
    assert len(groups) == len(states)


def test_when_strings_of_TH22_1():
    gate = model.gate_of("TH22_1")
    found = [when for when, _ in liberty.leakage_groups(gate.pins, "Z", [(vector, state, 1.0) for vector, state, _ in model.states(gate)])]
    assert found == ["!A&!B", "!A&B&!Z", "!A&B&Z", "A&!B&!Z", "A&!B&Z", "A&B"]


@pytest.mark.parametrize("reverse", [False, True])
def test_Z_states_in_either_order_land_in_their_groups(reverse, tmp_path, monkeypatch):
    monkeypatch.setattr(char, "area_of", lambda cell: 20.0)
    figures = {((1, 0), 0): 2e-10, ((1, 0), 1): 5e-10}
    gate, arcs, states, results = gate_results("TH22_1", lambda vector, state: figures.get((vector, state), 3e-10))
    if reverse:
        states, results[("TH22_1", "leakage")] = states[::-1], results[("TH22_1", "leakage")][::-1]
    print(f"states in order: {[(vector, state) for vector, state, _ in states]}")
    out = char.assemble("TH22_1", gate, "Z", arcs, states, results, TT)
    groups, mean = groups_of(written(out, tmp_path), "TH22_1")
    assert groups["A&!B&Z"] == pytest.approx(500.0) and groups["A&!B&!Z"] == pytest.approx(200.0)
    assert mean == pytest.approx(sum(groups.values()) / len(groups), rel=1e-4)


def test_lost_state_fails(monkeypatch):
    monkeypatch.setattr(char, "area_of", lambda cell: 20.0)
    gate, arcs, states, results = gate_results("TH22_1", lambda vector, state: 3e-10)
    results[("TH22_1", "leakage")][2]["z"] = 1 - results[("TH22_1", "leakage")][2]["z"]
    with pytest.raises(char.CharError, match="lost state"):
        char.assemble("TH22_1", gate, "Z", arcs, states, results, TT)


def test_synchroniser_splits_by_its_output(tmp_path):
    cell = seq.synchroniser("SYNC2R_1")
    states = seq.states(cell)
    results = synchroniser_results("SYNC2R_1")
    results[("SYNC2R_1", "leakage")] = [(7e-10 if state[-1] else 4e-10) + 1e-11 * state[0] for _, state, _ in states]
    groups, mean = groups_of(written(sync.assemble("SYNC2R_1", results, TT, 88.9056), tmp_path), "SYNC2R_1")
    print(f"SYNC2R_1: {groups}")
    assert groups["!CLK&D&RESET_B&Q"] == pytest.approx(705.0) and groups["!CLK&D&RESET_B&!Q"] == pytest.approx(405.0)
    assert groups["!CLK&D&!RESET_B"] == pytest.approx(400.0)
    assert len(groups) == 12 and not any(when.endswith("Q") for when in groups if "!RESET_B" in when)
    assert mean == pytest.approx(sum(groups.values()) / len(groups), rel=1e-4)


def test_stored_level_other_than_0_or_1_fails():
    with pytest.raises(ValueError, match="not 0 or 1"):
        liberty.leakage_groups(("A", "B"), "Z", [((1, 0), 0.5, 1.0)])


# Operating points

@pytest.mark.ngspice
def test_one_state_agrees_with_an_own_operating_point(tmp_path, monkeypatch):
    netlist = ROOT / "build/extracted/TH22_1.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make extract"
    monkeypatch.setattr(char, "area_of", lambda cell: 20.0)

    # Run the characteriser's leakage job alone
    gate, output, arcs, states, jobs = char.plan("TH22_1", netlist, TT, tmp_path / "char")
    _, found = char.one_run(jobs[("TH22_1", "leakage")])
    assert not isinstance(found, str), found
    _, _, _, results = gate_results("TH22_1", lambda vector, state: 0.0)
    results[("TH22_1", "leakage")] = found
    groups = dict(char.assemble("TH22_1", gate, output, arcs, states, results, TT)["leakage"])

    # Hold A high and B low with Z at 1, in a deck of its own
    ports = re.search(r"^\.subckt\s+TH22_1\s+(.*)$", netlist.read_text(), re.M | re.I)[1].split()
    nets = {"Z": "out", "A": "a", "B": "b", "VDD": "supply", "VSS": "0"}
    deck = "\n".join([
        "* TH22_1 held at A=1 B=0 Z=1",
        kit.model_line(TT),
        f".include {netlist}",
        f".temp {TT.temp:g}",
        ".option gmin=1e-15 abstol=1e-15",
        f"vsupply supply 0 {TT.vdd:g}",
        f"va a 0 {TT.vdd:g}",
        "vb b 0 0",
        f"xcell {' '.join(nets[port] for port in ports)} TH22_1",
        f".nodeset v(out)={TT.vdd:g}",
        ".control", "op", "print i(vsupply) v(out)", "quit", ".endc", ".end", ""])
    printed = spice.run(tmp_path / "own", deck)
    current = float(re.search(r"^\s*i\(vsupply\)\s*=\s*(\S+)", printed, re.M)[1])
    volts = float(re.search(r"^\s*v\(out\)\s*=\s*(\S+)", printed, re.M)[1])
    own = -current * TT.vdd * 1e12
    print(f"A&!B&Z: characteriser {groups['A&!B&Z']:.2f} pW, own run {own:.2f} pW at Z = {volts:.3f} V; A&!B&!Z {groups['A&!B&!Z']:.2f} pW")
    assert volts > 0.9 * TT.vdd
    assert groups["A&!B&Z"] == pytest.approx(own, rel=0.01)


@pytest.mark.parametrize("printed, words", [("i(vvdd0) = 1.2.3e-10\\nv(z0) = 1.2\\n", "cannot read"),
                                            ("i(vvdd0) = nan\\nv(z0) = 1.2\\n", "cannot read"),
                                            ("i(vvdd0) = -2.5e-10\\n", "no operating point")])
def test_garbled_operating_point_fails(printed, words, tmp_path, monkeypatch):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text(f"#!/bin/sh\nprintf '{printed}'\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
    with pytest.raises(run.RunError, match=words):
        run.simulate_op(tmp_path / "run", "* nothing\n.end\n", 1)
