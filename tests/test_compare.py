"""Synchronisers against kit flip-flops"""

import pathlib
import subprocess
import sys

import pytest

from lullgate import cli
from lullgate.char import compare, run, seq

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLISTS = {"sg13g2_dfrbp_1": "/kit/dfrbp.spice", "sg13g2_dfrbpq_1": "/kit/dfrbpq.spice"}


def subcircuits(text):
    """{name: [instance lines]} of a wrapper."""
    found, name = {}, None
    for line in text.splitlines():
        if line.startswith(".subckt "):
            name = line.split()[1]
            found[name] = [line]
        elif name:
            found[name].append(line)
            if line.startswith(".ends"):
                name = None
    return found


def test_every_synchroniser_has_a_chain_of_its_depth():
    for name, chains in compare.CHAINS.items():
        for chain in chains:
            print(f"{name}: {chain.heading}")
            assert chain.count == seq.synchroniser(name).stages == seq.synchroniser(chain.name).stages
            assert bool(seq.synchroniser(name).data) != chain.tied


def test_sync3r_1_has_both_kit_triples():
    assert [chain.heading for chain in compare.CHAINS["SYNC3R_1"]] == ["3 x sg13g2_dfrbp_1", "3 x sg13g2_dfrbpq_1"]


def test_wrapper_chains_the_flops_through_inner_nets():
    found = subcircuits(compare.wrapper(NETLISTS))
    print("\n".join(found["DFRBPQ_1_TRIPLE"]))
    assert found["DFRBPQ_1_TRIPLE"] == [
        ".subckt DFRBPQ_1_TRIPLE Q CLK D RESET_B VDD VSS",
        "x1 y1 CLK D RESET_B VDD VSS sg13g2_dfrbpq_1",
        "x2 y2 CLK y1 RESET_B VDD VSS sg13g2_dfrbpq_1",
        "x3 Q CLK y2 RESET_B VDD VSS sg13g2_dfrbpq_1",
        ".ends DFRBPQ_1_TRIPLE"]
    assert found["DFRBP_1_PAIR_TIED"][1] == "x1 y1 q_n1 CLK VDD RESET_B VDD VSS sg13g2_dfrbp_1"
    assert found["DFRBP_1_TRIPLE"][3] == "x3 Q q_n3 CLK y2 RESET_B VDD VSS sg13g2_dfrbp_1"


def test_wrapper_includes_each_kit_netlist_once():
    text = compare.wrapper(NETLISTS)
    for netlist in NETLISTS.values():
        assert text.count(f".include {netlist}\n") == 1


def test_columns_put_the_cells_before_the_chains():
    names = [name for name, _ in compare.columns()]
    print(names)
    assert names[:3] == list(compare.CHAINS)
    assert names.index("DFRBPQ_1_TRIPLE") > names.index("DFRBP_1_TRIPLE") > names.index("DFRBP_1_PAIR")


@pytest.mark.parametrize("missing", ["sg13g2_dfrbpq_1", "SYNC3R_1"])
def test_missing_netlist_is_refused(tmp_path, missing):
    for name in (*compare.CHAINS, *compare.KIT_FLOPS):
        if name != missing:
            (tmp_path / f"{name}.spice").write_text(f"* {name}\n")
    done = subprocess.run([sys.executable, "-m", "lullgate.char.compare", "--corner", "tt", "--netlists", str(tmp_path),
                           "--build", str(tmp_path / "build")], cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(done.stderr)
    assert done.returncode == cli.CANNOT_RUN
    assert f"{missing}.spice: missing; run signoff extract signoff/lullgate.toml {missing}" in done.stderr


def test_garbled_lef_is_refused(tmp_path):
    lef = tmp_path / "SYNC3R_1.lef"
    lef.write_text("MACRO SYNC3R_1\n  CLASS CORE ;\nEND SYNC3R_1\n")
    with pytest.raises(compare.CompareError, match="no SIZE of SYNC3R_1"):
        compare.area(lef, "SYNC3R_1")
    with pytest.raises(compare.CompareError, match="no LEF"):
        compare.area(tmp_path / "none.lef", "SYNC3R_1")


def stepped(cell, copy):
    """Stages after the copy's events, by the synchroniser's own model."""
    levels, state = dict(zip(cell.pins, copy.start)), copy.state
    for event in sorted(copy.events, key=lambda event: event.offset):
        after = levels | {event.pin: event.level}
        state, levels = cell.next_state(levels, after, state), after
    return state


@pytest.mark.parametrize("name", ["SYNC2R_1", "SYNC3R_1", "DFRBP_1_TRIPLE", "DFRBPQ_1_TRIPLE"])
def test_moving_data_switches_every_stage_and_comes_back(name):
    cell = seq.synchroniser(name)
    copy = compare.cycles(cell, run.CORNERS["tt"], True)
    print(f"{name}: stages {copy.state} at the start, {stepped(cell, copy)} after two cycles")
    assert stepped(cell, copy) == copy.state
    assert all(a != b for a, b in zip(copy.state, copy.state[1:]))


def test_idle_clock_keeps_the_stages():
    cell = seq.synchroniser("SYNC3R_1")
    copy = compare.cycles(cell, run.CORNERS["ss"], False)
    assert copy.state == (0, 0, 0) and stepped(cell, copy) == copy.state


def test_moving_data_without_a_data_pin_is_refused():
    with pytest.raises(compare.CompareError, match="RSTSYNC_1 has no data pin"):
        compare.cycles(seq.synchroniser("RSTSYNC_1"), run.CORNERS["tt"], True)
