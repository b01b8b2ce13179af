"""Netlist reader, ngspice runner and wave measurements"""

import pathlib
import re
import sys

import numpy as np
import pytest

from lullgate import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent

CELL = """* a cell with every form the reader meets
.SUBCKT cell Z A $ first ports
* a comment between the continuations

+ VDD VSS params: scale=1
XN0 ZB A VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=2 ; two in parallel
XP0 zb a VDD VDD sg13_lv_pmos
+ w=1.12u l=0.13u
M1 Z ZB VSS VSS sg13_lv_nmos W=740n L=130n
XI0 Z nx VDD VSS other_cell
C0 ZB VSS 1.5f
.ends cell
"""


def write(tmp_path, text, name="cell.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


# Read netlists

@pytest.mark.parametrize("text, value", [("0.3u", 0.3e-6), ("1.5Meg", 1.5e6), ("740n", 740e-9), ("2fF", 2e-15),
                                         ("-1e-3", -1e-3), ("10", 10.0), (".5p", 0.5e-12)])
def test_numbers_with_suffixes(text, value):
    assert spice.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["u", "1.2.3", "w=1u", ""])
def test_unreadable_numbers(text):
    with pytest.raises(ValueError):
        spice.number(text)


def test_reader_takes_every_form(tmp_path):
    circuit = spice.read_subckt(write(tmp_path, CELL), "CELL")
    assert circuit.name == "cell"
    assert circuit.ports == ["Z", "A", "VDD", "VSS"]
    assert [device.name for device in circuit.devices] == ["XN0", "XP0", "M1"]
    first, second, third = circuit.devices
    assert (first.kind, first.drain, first.gate, first.source) == ("n", "zb", "a", "vss")
    assert first.width_um == pytest.approx(1.48) and first.length_um == pytest.approx(0.13)
    assert second.kind == "p" and second.width_um == pytest.approx(1.12)
    assert third.width_um == pytest.approx(0.74) and third.length_um == pytest.approx(0.13)
    assert [(element.name, element.nets, element.model) for element in circuit.elements] == [
        ("XI0", ("z", "nx", "vdd", "vss"), "other_cell"), ("C0", ("zb", "vss"), "1.5f")]
    assert circuit.nets == {"z", "a", "vdd", "vss", "zb", "nx"}
    assert circuit.port("vdd") == "vdd"
    assert circuit.lines[first.line].startswith("XN0 ")


@pytest.mark.parametrize("text, words", [
    (".subckt other A B\n.ends\n", "no .subckt cell"),
    (".subckt cell A\n.ends\n.subckt CELL A\n.ends\n", ".subckt cell is defined 2 times"),
    (".subckt cell A B\nX0 A B A A sg13_lv_nmos w=1u l=1u\n", "not closed by .ends"),
    (".subckt cell A b B\n.ends\n", "lists port B, b more than once"),
    (".subckt cell params: w=1\n.ends\n", "has no ports"),
    (".subckt cell A B\nM0 A B A A nch w=1u l=1u\n.ends\n", "M0 is a nch, not an NMOS or PMOS"),
    (".subckt cell A B\nX0 A B A sg13_lv_nmos w=1u l=1u\n.ends\n", "X0 is not a four-terminal MOSFET"),
    (".subckt cell A B\nX0 A B A A sg13_lv_pmos l=1u\n.ends\n", "X0 has no readable w and l"),
    (".subckt cell A B\nX0 A B A A sg13_lv_pmos w=0 l=1u\n.ends\n", "X0 has w or l not above zero"),
])
def test_reader_refusals(tmp_path, text, words):
    with pytest.raises(spice.SpiceError, match=words):
        spice.read_subckt(write(tmp_path, text), "cell")


def test_missing_netlist_names_the_hint(tmp_path):
    with pytest.raises(spice.SpiceError, match="none.spice: missing; run this first"):
        spice.read_subckt(tmp_path / "none.spice", "cell", "run this first")


def test_every_schematic_reads():
    for path in sorted(ROOT.glob("cells/*/*.spice")):
        circuit = spice.read_subckt(path, path.stem)
        print(f"{path.stem}: {len(circuit.devices)} devices")
        assert circuit.devices and not circuit.elements
        assert {"vdd", "vss"} <= set(port.lower() for port in circuit.ports)


# Run ngspice

def fake_ngspice(tmp_path, body):
    path = tmp_path / "ngspice"
    path.write_text(f"#!{sys.executable}\nimport sys, time\n{body}\n")
    path.chmod(0o755)
    return str(path)


def test_step_count_at_the_limit_runs(tmp_path):
    ngspice = fake_ngspice(tmp_path, "print('ran ' + sys.argv[-1])")
    printed = spice.run(tmp_path / "run", "* deck\n.end\n", steps=spice.STEP_LIMIT, ngspice=ngspice)
    assert "ran run.sp" in printed
    assert (tmp_path / "run/.spiceinit").is_file() and (tmp_path / "run/run.out").read_text() == printed


def test_step_count_past_the_limit_is_refused(tmp_path):
    ngspice = fake_ngspice(tmp_path, "print('ran')")
    with pytest.raises(spice.RunError, match="time steps"):
        spice.run(tmp_path / "run", "* deck\n.end\n", steps=spice.STEP_LIMIT + 1, ngspice=ngspice)
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("body, words", [
    ("time.sleep(5)", "ran past 1 s"),
    ("sys.exit(3)", "exit code 3"),
    ("print('Error: unknown subckt')", "Error: unknown subckt"),
    ("print('doAnalyses: TRAN:  Timestep too small')", "Timestep too small"),
])
def test_failed_runs_are_errors(tmp_path, body, words):
    with pytest.raises(spice.RunError, match=words):
        spice.run(tmp_path / "run", "* deck\n.end\n", timeout=1, ngspice=fake_ngspice(tmp_path, body))


def test_missing_simulator(tmp_path):
    with pytest.raises(spice.RunError, match="nothing: not found"):
        spice.run(tmp_path / "run", "* deck\n.end\n", ngspice=str(tmp_path / "nothing"))


@pytest.mark.ngspice
def test_real_run_reaches_its_stop(tmp_path):
    deck = ("* RC\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\nc1 b 0 1p\n.control\nset wr_singlescale\nset wr_vecnames\n"
            "tran 10p 5n 0 50p\nwrdata waves.txt v(b)\nquit\n.endc\n.end\n")
    spice.run(tmp_path, deck, steps=5e-9 / 50e-12)
    waves = spice.read_waves(tmp_path / "waves.txt", ["v(b)"], 5e-9)
    assert spice.value_at(waves["time"], waves["v(b)"], 5e-9) == pytest.approx(1 - np.exp(-4), rel=0.02)


# Read waves

def write_waves(tmp_path, end=1e-9, header="time v(z)", rows=None):
    rows = rows or [f"{t:.6e} {t / end:.6e}" for t in np.linspace(0, end, 21)]
    return write(tmp_path, header + "\n" + "\n".join(rows) + "\n", "waves.txt")


def test_waves_reach_the_stop_within_tolerance(tmp_path):
    waves = spice.read_waves(write_waves(tmp_path, end=0.999e-9), ["v(z)"], stop=1e-9, tolerance=1e-12)
    assert waves["time"][-1] == pytest.approx(0.999e-9)
    with pytest.raises(spice.RunError, match="short of the stop time"):
        spice.read_waves(write_waves(tmp_path, end=0.998e-9), ["v(z)"], stop=1e-9, tolerance=1e-12)


@pytest.mark.parametrize("header, rows, words", [
    ("time v(z)", ["0 1 2"] * 11, "cannot read 33 numbers in 2 columns"),
    ("time v(z)", ["0 nan"] * 10, "not finite"),
    ("time v(z)", [f"{t} 0" for t in range(5)], "cut short"),
    ("time v(z)", [f"{10 - t} 0" for t in range(11)], "time runs backwards"),
    ("v(z) time", [f"{t} 0" for t in range(11)], "does not start with the time column"),
    ("time v(y)", [f"{t} 0" for t in range(11)], "no column v(z)"),
])
def test_garbled_waves_are_refused(tmp_path, header, rows, words):
    with pytest.raises(spice.RunError, match=re.escape(words)):
        spice.read_waves(write_waves(tmp_path, header=header, rows=rows), ["v(z)"])


def test_missing_waves(tmp_path):
    with pytest.raises(spice.RunError, match="wrote no waves"):
        spice.read_waves(tmp_path / "waves.txt", [])


# Measure waves

def test_crossing_in_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert spice.crossing(time, wave, 0.5, True, 0.0) == pytest.approx(0.5)
    assert spice.crossing(time, wave, 0.5, False, 0.0) == pytest.approx(1.5)
    assert spice.crossing(time, wave, 0.5, True, 1.5) == pytest.approx(2.5)
    assert spice.crossing(time, wave, 0.5, False, 3.5) == pytest.approx(3.5)
    assert spice.crossing(time, wave, 0.5, True, 3.5) is None
    assert spice.crossing(time, wave, 1.5, True, 0.0) is None


def test_charge_between_two_times():
    time = np.array([0.0, 1.0, 2.0])
    assert spice.charge(time, np.array([1.0, 1.0, 1.0]), 0.25, 0.75) == pytest.approx(0.5)
    assert spice.charge(time, np.array([0.0, 2.0, 0.0]), 0.0, 2.0) == pytest.approx(2.0)
    assert spice.charge(time, np.array([0.0, 2.0, 0.0]), 0.5, 1.5) == pytest.approx(1.5)
