"""Synchroniser characterisation"""

import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from lullgate.char import liberty, run, seq, sync, timed

ROOT = pathlib.Path(__file__).resolve().parent.parent
STEPS, TOLERANCE = sync.settings()
GARBLED = "#!/bin/sh\nprintf 'time v(z0)\\n0 1 2\\n' > waves.txt\n"


def command(*words, path=None):
    environment = dict(os.environ, PATH=f"{path}:{os.environ['PATH']}") if path else None
    done = subprocess.run([sys.executable, "-m", *words], cwd=ROOT, capture_output=True, text=True, env=environment)
    print(done.stdout, done.stderr)
    return done


def garbling_ngspice(folder):
    fake = folder / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text(GARBLED)
    (fake / "ngspice").chmod(0o755)
    return fake


# Search

@pytest.mark.parametrize("threshold_ps", [-312.0, -37.0, 4.0, 37.0, 312.0])
@pytest.mark.parametrize("passing_above", [True, False])
def test_search_converges_in_the_steps_from_either_side(threshold_ps, passing_above):
    threshold, floor = threshold_ps * 1e-12, timed.resolution(20e-12, 20e-12)
    tried = []

    def passes(offset):
        tried.append(offset)
        return offset >= threshold if passing_above else offset <= threshold

    offsets = timed.ladder(-400e-12, 400e-12, STEPS, floor)
    value, failing, runs = timed.search(passes, offsets, STEPS, TOLERANCE, floor)
    print(f"threshold {threshold_ps} ps: {value * 1e12:.3f} ps after {runs} runs, {len(tried) - runs} left over")
    assert passes(value) and not passes(failing)
    assert abs(value - threshold) <= max(TOLERANCE / 100 * abs(threshold), floor)
    assert runs <= len(offsets) + STEPS


def test_bisection_one_step_short_fails():
    # A bracket of 2**7 floors takes all seven steps, one of twice that width takes eight
    bracket = 2 ** STEPS * 1e-12
    assert timed.bisect(lambda offset: offset >= 0.3e-12, bracket, 0.0, STEPS, TOLERANCE, 1e-12)[2] == STEPS
    with pytest.raises(ValueError, match="still wider"):
        timed.bisect(lambda offset: offset >= 0.3e-12, 2 * bracket, 0.0, STEPS, TOLERANCE, 1e-12)


@pytest.mark.parametrize("gap_pct, done", [(4.9, True), (5.1, False)])
def test_tolerance_is_a_share_of_the_value(gap_pct, done):
    assert timed.converged(100e-12, 100e-12 * (1 - gap_pct / 100), TOLERANCE, 1e-12) is done


@pytest.mark.parametrize("verdicts, words", [([False] * 4, "fails at every"), ([True] * 4, "passes at every"),
                                             ([False, True, False, True], "more than once")])
def test_bracket_refuses_a_ladder_without_one_change(verdicts, words):
    with pytest.raises(ValueError, match=words):
        timed.bracket([0.0, 1e-12, 2e-12, 3e-12], verdicts)


def test_pulse_search_stops_at_the_shortest_pulse_that_passes():
    value, failing, runs = timed.search(lambda width: True, [40e-12, 140e-12], STEPS, TOLERANCE, 1e-12, least=True)
    assert (value, failing, runs) == (40e-12, None, 1)


# Model

def test_statetable_shifts_and_clears():
    rows = [" ".join(inputs) + " : " + " ".join(now) + " : " + " ".join(after) for inputs, now, after in seq.synchroniser("SYNC2R_1").statetable()]
    assert rows == ["- - L : - - : L L", "R L H : L - : L L", "R L H : H - : L H", "R H H : L - : H L", "R H H : H - : H H",
                    "~R - H : - - : N N"]
    assert seq.synchroniser("RSTSYNC_1").statetable()[1] == (["R", "H"], ["L", "-"], ["H", "L"])


def test_statetable_of_three_stages_has_a_node_a_stage():
    cell = seq.synchroniser("SYNC3R_1")
    rows = cell.statetable()
    print(f"{cell.name}: nodes {' '.join(cell.nodes)}, {len(rows)} rows")
    assert cell.nodes == ("IQ1", "IQ2", "IQ3")
    assert len(rows) == 2 + 2 * 4
    assert rows[0] == (["-", "-", "L"], ["-", "-", "-"], ["L", "L", "L"])
    assert (["R", "H", "H"], ["H", "L", "-"], ["H", "H", "L"]) in rows
    assert rows[-1] == (["~R", "-", "H"], ["-", "-", "-"], ["N", "N", "N"])


def test_arcs_of_the_two_stage_synchroniser():
    found = [(arc.pin, arc.edge, arc.output_edge, len(arc.sides)) for arc in seq.arcs(seq.synchroniser("SYNC2R_1"))]
    assert found == [("CLK", 1, 1, 2), ("CLK", 1, 0, 2), ("RESET_B", 0, 0, 8)]
    found = [(arc.pin, arc.edge, arc.output_edge, len(arc.sides)) for arc in seq.arcs(seq.synchroniser("RSTSYNC_1"))]
    assert found == [("CLK", 1, 1, 1), ("RESET_B", 0, 0, 2)]


def test_arcs_of_the_three_stage_synchroniser():
    found = [(arc.pin, arc.edge, arc.output_edge, len(arc.sides)) for arc in seq.arcs(seq.synchroniser("SYNC3R_1"))]
    print(found)
    assert found == [("CLK", 1, 1, 4), ("CLK", 1, 0, 4), ("RESET_B", 0, 0, 16)]


TT = run.CORNERS["tt"]


def stepped(cell, copy, until):
    """(vector, stages) after the copy's events up to the offset until, from its start."""
    vector, state = copy.start, copy.state
    for event in sorted(copy.events, key=lambda event: event.offset):
        if event.offset < until and event.level != vector[cell.pins.index(event.pin)]:
            vector, state = seq.step(cell, vector, state, cell.pins.index(event.pin))
    return vector, state


@pytest.mark.parametrize("kind, edge, before, after", [("setup", 1, 0, 1), ("setup", 0, 1, 0), ("hold", 1, 1, 0), ("hold", 0, 0, 1),
                                                       ("recovery", 1, 0, 1), ("removal", 1, 0, 0)])
@pytest.mark.parametrize("name", ["SYNC2R_1", "SYNC3R_1"])
def test_constraint_trials_judge_the_first_stage_after_a_clock_cycle(name, kind, edge, before, after):
    cell = seq.synchroniser(name)
    trial = timed.constraint_trial(cell, kind, edge, 20e-12, 2.5074e-9, 30e-12, 1e-15, TT)
    assert (trial.before[0], trial.after[0]) == (before, after)
    *lead, moved, clock = trial.copy.events
    assert moved.offset == (-30e-12 if kind in ("setup", "recovery") else 30e-12) and clock.offset == 0.0

    # The lead-in is one clock cycle at the clock's slew, and for hold D's move to its level before the late edge,
    # at D's slew; every stage ends at the level of D at the cycle, and stage 1 must move after the measured edges
    cycle = [("CLK", 1, 2.5074e-9), ("CLK", 0, 2.5074e-9)]
    assert [(event.pin, event.level, event.slew) for event in lead] == cycle + ([("D", 1 - edge, 20e-12)] if kind == "hold" else [])
    vector, state = stepped(cell, trial.copy, trial.ready)
    assert state == (before,) * cell.stages and (before != after) == (kind != "removal")
    assert vector == (0, 1 - edge if kind in ("setup", "hold") else 1, 0 if kind in ("recovery", "removal") else 1)
    assert lead[-1].offset + run.ramp(lead[-1].slew) / 2 + timed.SETTLE_INSIDE["tt"] == pytest.approx(trial.ready)
    assert trial.ready == pytest.approx(min(moved.offset - run.ramp(20e-12) / 2, -run.ramp(2.5074e-9) / 2))


@pytest.mark.parametrize("name", sorted(seq.SYNCHRONISERS))
def test_pulse_trials_move_both_stages_both_ways_after_a_clock_cycle(name):
    cell = seq.synchroniser(name)
    for kind in timed.PULSES:
        trials = timed.pulse_trials(cell, kind, 20e-12, 150e-12, 1e-15, TT)
        # Trials hold the first and the last stage, in that order
        moves = {(stage, trial.after[stage]) for trial in trials for stage in (0, 1) if trial.after[stage] != trial.before[stage]}
        levels = (0,) if kind == "reset" else (0, 1) if cell.data else (1,)
        assert moves == {(stage, level) for stage in (0, 1) for level in levels}
        for trial in trials:
            # The lead-in holds a full clock cycle and ends in the trial's vector and stages
            lead = [event for event in trial.copy.events if event.offset < trial.ready]
            clock = [event.level for event in lead if event.pin == "CLK"]
            assert len(clock) >= 2 and clock[-2] != clock[-1]
            vector, state = stepped(cell, trial.copy, trial.ready)
            assert (state[0], state[-1]) == trial.before
            assert all(vector[cell.pins.index(event.pin)] != event.level for event in trial.copy.events if event.offset == 0.0)


@pytest.mark.parametrize("vector, state, starts, pins", [
    # a state that a cycle keeps is reached by the cycle alone, from itself
    ((0, 1, 1), (1, 1), ((0, 1, 1), (1, 1)), ("CLK", "CLK")),
    # one that it does not needs the data pin moved after the cycle
    ((0, 1, 1), (0, 0), ((0, 0, 1), (0, 0)), ("CLK", "CLK", "D")),
    # with CLK high the cycle is a fall and a rise
    ((1, 0, 1), (0, 0), ((1, 0, 1), (0, 0)), ("CLK", "CLK")),
])
def test_lead_in_is_the_fewest_changes_with_a_clock_cycle(vector, state, starts, pins):
    cell = seq.synchroniser("SYNC2R_1")
    start, found = timed.lead_in(cell, vector, state)
    assert (start, found) == (starts, pins)
    assert start in seq.reachable(cell)


def test_lead_in_to_an_unreachable_state_fails():
    with pytest.raises(ValueError, match="not reachable"):
        timed.lead_in(seq.synchroniser("SYNC2R_1"), (0, 1, 0), (1, 1))


@pytest.mark.parametrize("y1, z, result", [
    ((0, 0, 0, 1), (0, 0, 0, 0), True),            # setup taken
    ((0, 0, 0, 0), (0, 0, 0, 0), False),           # setup lost
    ((0, 0, 0, 1), (0, 1, 1, 1), "start"),         # the output is not at its walked level
    ((0, 0, 1, 1), (0, 0, 0, 0), "ready"),         # y1 moved before the measured edges
])
def test_judge_reads_the_start_the_end_of_the_lead_in_and_the_end(y1, z, result):
    trial = timed.Trial(timed.Copy((0, 0, 1), (0, 0), (), 1e-15), (0, None), (1, None), ready=-0.5e-9)
    timing = timed.Timing(1.5e-9, 2.9e-9, 10e-12)

    # Levels at the start, the end of the lead-in and the stop
    time = np.array([0.0, timed.LEAD / 2, 1e-9, 2.9e-9])
    waves = {"time": time, "v(x0.y1)": np.array(y1) * 1.2, "v(z0)": np.array(z) * 1.2}
    if isinstance(result, bool):
        assert timed.judge(waves, [trial], timing, TT) is result
    else:
        with pytest.raises(timed.Trouble, match=f"at its {result}"):
            timed.judge(waves, [trial], timing, TT)


@pytest.mark.parametrize("delays, slowest", [((3e-10, 4e-10), 1), ((4e-10, 3e-10), 0)])
def test_tables_take_the_slowest_side(delays, slowest):
    walk = sync.Job(("SYNC2R_1", "walk"), "walk", "SYNC2R_1", ROOT / "x.spice", (), run.CORNERS["tt"], ROOT / "build/x/walk")
    screened = {("SYNC2R_1", "screen", 0, side): {"delay": delay} for side, delay in enumerate(delays)}
    screened |= {("SYNC2R_1", "screen", arc, side): {"delay": 1e-10} for arc in (1, 2) for side in range(8)}
    jobs = sync.jobs_for_tables(walk, {}, screened)
    assert {job.data for key, job in jobs.items() if key[2] == 0} == {(slowest,)}


# Assembly

def fake_results(name, delay=2e-10):
    cell, results = seq.synchroniser(name), {}
    for arc_index, arc in enumerate(seq.arcs(cell)):
        for slew_index in range(len(sync.SLEWS)):
            results[(name, "table", arc_index, slew_index)] = [
                {"delay": delay, "slew": 1e-10, "energy": 2e-15, "capacitance": 3e-15, "switched": True} for _ in sync.LOADS]
    for pin in cell.pins:
        for edge in (1, 0):
            for side_index, _ in enumerate(sync.quiet_sides(cell, pin, edge)):
                results[(name, "quiet", pin, edge, side_index)] = [{"energy": 1e-16, "capacitance": 3e-15, "switched": False}] * len(sync.SLEWS)
    for kind in timed.KINDS:
        for edge in ((1, 0) if kind in ("setup", "hold") and cell.data else (1,) if kind in ("recovery", "removal") else ()):
            for constrained in sync.ENDS:
                for related in sync.ENDS:
                    results[(name, "constraint", kind, edge, constrained, related)] = {"value": 4e-11, "failing": 3.9e-11, "runs": 9}
    for kind in timed.PULSES:
        for slew_index in sync.ENDS:
            results[(name, "pulse", kind, slew_index)] = {"value": 1e-10, "failing": 0.98e-10, "runs": 9}
    results[(name, "leakage")] = [5e-10] * len(seq.states(cell))
    return results


@pytest.mark.parametrize("name", sorted(seq.SYNCHRONISERS))
def test_assembled_cell_writes_its_liberty(name, tmp_path):
    out = sync.assemble(name, fake_results(name), run.CORNERS["tt"], 88.9056)
    liberty.write(tmp_path / "x.lib", "x", run.CORNERS["tt"], "test", [out])
    text = (tmp_path / "x.lib").read_text()
    assert "timing_type : rising_edge;" in text and "timing_type : clear;" in text
    assert ("timing_type : setup_rising;" in text) == bool(seq.synchroniser(name).data)
    assert text.count("timing_type : min_pulse_width;") == 2
    assert "lu_table_template (constraint_template_2x2)" in text


def test_row_where_the_output_never_switches_fails():
    results = fake_results("SYNC2R_1")
    results[("SYNC2R_1", "table", 1, 4)][3] = {"energy": 2e-15, "capacitance": 3e-15, "switched": False}
    with pytest.raises(sync.SyncError, match="left Q unmoved at slew 0.6408 ns, load 0.0648 pF"):
        sync.assemble("SYNC2R_1", results, run.CORNERS["tt"], 88.9056)


def test_zero_delay_fails():
    with pytest.raises(sync.SyncError, match="delay of zero or less"):
        sync.assemble("RSTSYNC_1", fake_results("RSTSYNC_1", delay=0.0), run.CORNERS["tt"], 88.9056)


# Commands

def test_char_without_a_netlist_exits_2(tmp_path):
    done = command("lullgate.char", "--corner", "tt", "--cells", "SYNC2R_1", "--netlists", str(tmp_path), "--out", str(tmp_path / "x.lib"))
    assert done.returncode == 2 and "SYNC2R_1.spice: missing" in done.stderr
    assert not (tmp_path / "x.lib").exists()


def test_char_with_garbled_ngspice_output_exits_2(tmp_path):
    shutil.copy(ROOT / "cells/RSTSYNC_1/RSTSYNC_1.spice", tmp_path)
    done = command("lullgate.char", "--corner", "tt", "--cells", "RSTSYNC_1", "--netlists", str(tmp_path), "--out", str(tmp_path / "x.lib"),
                   "--build", str(tmp_path / "build"), "--workers", "1", path=garbling_ngspice(tmp_path))
    assert done.returncode == 2 and "cannot read" in done.stderr
    assert not (tmp_path / "x.lib").exists()
