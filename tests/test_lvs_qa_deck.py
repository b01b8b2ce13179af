"""LVS-side QA deck tests"""

import concurrent.futures
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest
import yaml

from lullgate import kit, spice, table
from lullgate.decks import common, lvs_qa
from lullgate.kit import LAYERS

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLE = ROOT / "rules/sg13g2_ncl.yaml"
CASES = ROOT / "tests/cases/lvs_qa_cases.spice"
BOUNDS = {"keeper_ratio_min": 0.02, "keeper_p_ratio_max": 0.12, "keeper_n_ratio_max": 0.12}

# Declare the keepers of the hand-written C-elements
C_ELEMENT = [("ZB", "Z", ["XP2"], ["XN0", "XN1"]), ("ZB", "Z", ["XN2"], ["XP0", "XP1"])]


# Check the keepers of hand-written netlists

def circuit_of(name):
    """A case of tests/cases as the deck sees a cell, its nets named as written."""
    netlist = spice.read_subckt(CASES, name)
    transistors = [lvs_qa.Transistor(d.name, d.kind, d.gate, (d.drain, d.source), d.body, d.width_um, d.length_um)
                   for d in netlist.devices]
    ports = {port.lower() for port in netlist.ports}
    return lvs_qa.Circuit(name, transistors, ports, {"p": "vdd", "n": "vss"}, {}), netlist


def keeper_lines(name, declared=C_ELEMENT):
    circuit, netlist = circuit_of(name)
    keepers = [lvs_qa.Keeper(node, source, devices, fights, f"case {name} keepers[{i}]")
               for i, (node, source, devices, fights) in enumerate(declared)]
    lines = lvs_qa.check_keepers(circuit, lvs_qa.Channels(circuit), keepers, netlist, BOUNDS)
    for text, violation in lines:
        print(("VIOLATION " if violation else "") + text)
    return lines


@pytest.mark.parametrize("name, line", [
    ("N_PAST_MAX", "N_PAST_MAX keeper XN2 (NMOS 0.52/1.00 um) on ZB: W/L 0.520 against XP1 XP0 (W/L 4.308): "
                   "ratio 0.1207, above keeper_n_ratio_max 0.1200, violation"),
    ("P_PAST_MAX", "P_PAST_MAX keeper XP2 (PMOS 0.342/1.00 um) on ZB: W/L 0.342 against XN1 XN0 (W/L 2.846): "
                   "ratio 0.1202, above keeper_p_ratio_max 0.1200, violation"),
    ("N_PAST_MIN", "N_PAST_MIN keeper XN2 (NMOS 0.30/3.50 um) on ZB: W/L 0.086 against XP1 XP0 (W/L 4.308): "
                   "ratio 0.0199, below keeper_ratio_min 0.0200, violation"),
])
def test_just_past_a_bound(name, line):
    lines = keeper_lines(name)
    assert (line, True) in lines
    assert sum(violation for _, violation in lines) == 1


@pytest.mark.parametrize("name, ratio", [("N_INSIDE_MAX", "0.1184"), ("P_INSIDE_MAX", "0.1198"),
                                         ("N_INSIDE_MIN", "0.0205")])
def test_just_inside_a_bound(name, ratio):
    lines = keeper_lines(name)
    assert not any(violation for _, violation in lines)
    assert any(f"ratio {ratio}, within 0.0200 to 0.1200, clean" in text for text, _ in lines), lines


def test_weaker_of_two_paths_in_both_orders():
    reports = []
    for name in ("UNEQUAL_STRONG_FIRST", "UNEQUAL_WEAK_FIRST"):
        for fights in (["XP0", "XP1", "XP2"], ["XP2", "XP1", "XP0"]):
            lines = keeper_lines(name, [("ZB", "Z", ["XN2"], fights), ("ZB", "Z", ["XP3"], ["XN0", "XN1"])])
            reports.append([text.split(": ", 1)[1] for text, _ in lines])
    assert all(report == reports[0] for report in reports)
    assert reports[0][0] == "W/L 0.300 against XP2 XP1 (W/L 4.308): ratio 0.0696, within 0.0200 to 0.1200, clean"


def test_undeclared_feedback_device_is_reported():
    lines = keeper_lines("HIDDEN_FEEDBACK")
    assert ("HIDDEN_FEEDBACK zb: XN5 feeds it back from z but is not a declared keeper, violation", True) in lines


def test_loop_without_a_declaration_is_reported():
    lines = keeper_lines("BARE_LOOP", [])
    assert lines == [("BARE_LOOP loop q s: feedback XN1 XP1 on q and XN2 XP2 on s, no keeper declared, violation", True)]


def test_cell_without_a_loop_has_no_keeper():
    assert keeper_lines("INVERTER", []) == []


def test_undeclared_fighting_device_is_reported():
    lines = keeper_lines("UNEQUAL_STRONG_FIRST", [("ZB", "Z", ["XN2"], ["XP1", "XP2"]), ("ZB", "Z", ["XP3"], ["XN0", "XN1"])])
    assert any(text.endswith("XP0 pull ZB against it but are not in its declared network, violation") and violation
               for text, violation in lines), lines


@pytest.mark.parametrize("declared, words", [
    ([("ZB", "Z", ["XN7"], ["XP0", "XP1"])], "XN7 is not a device of the schematic"),
    ([("ZB", "Z", ["XN3"], ["XP0", "XP1"])], "no device has its gate on Z"),
    ([("ZB", "Z", ["XN2"], ["XN0"])], "XN0 lies on no path from ZB to VDD or a signal port"),
    ([("ZB", "A", ["XN2"], ["XP0", "XP1"])], "ZB and A form no feedback loop"),
    ([("ZX", "Z", ["XN2"], ["XP0", "XP1"])], "ZX is not a net of the extracted netlist"),
])
def test_refuses_a_declaration_that_the_circuit_denies(declared, words):
    with pytest.raises(common.DeckError, match=re.escape(words)):
        keeper_lines("N_INSIDE_MAX", declared)


# Run the deck on cells extracted by the kit's LVS

def draw(name, folder, generator=None):
    generator = generator or ROOT / f"cells/{name}/{name}.py"
    run = subprocess.run([sys.executable, str(generator), "--table", str(TABLE), "--gds", str(folder / f"{name}.gds"),
                          "--nodes", str(folder / f"{name}.nodes.yaml")], capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    return folder / f"{name}.gds"


def planted(folder, fault, cell):
    """Apply a planted fault to a copy of the cell's generator and schematic."""
    patch = ROOT / f"tests/faults/{fault}.patch"
    assert "deliberate test bug" in patch.read_text().split("\ndiff ", 1)[0].lower()
    copy = folder / "copy"
    shutil.copytree(ROOT / f"cells/{cell}", copy / f"cells/{cell}")
    applied = subprocess.run(["patch", "-p1", "--forward", "-d", str(copy), "-i", str(patch)], capture_output=True, text=True)
    assert applied.returncode == 0 and "fuzz" not in applied.stdout, applied.stdout + applied.stderr
    return copy


def extract(gds, cell, folder, reference=None):
    command = [sys.executable, "-m", "lullgate.decks.kit_lvs", "--gds", str(gds), "--cell", cell, "--out", str(folder)]
    if reference:
        command += ["--reference", str(reference)]
    run = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    return cell


def label_only(source, folder):
    """TH23_1 with its NWell tap taken out and a VDD text put on its NWell instead."""
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.top_cell()
    vdd = round(table.load(TABLE).measured("vdd_rail_centre_um") / layout.dbu)
    for name in ("Activ", "Cont"):
        shapes = cell.shapes(layout.layer(*LAYERS[name]))
        for shape in [shape for shape in shapes.each() if shape.bbox().center().y == vdd]:
            shapes.erase(shape)
    # Write the text on the text purpose of NWell (31/25), which the kit's LVS reads as a net name
    cell.shapes(layout.layer(31, 25)).insert(db.Text("VDD", db.Trans(1000, 3000)))
    layout.write(str(folder / "TH23_1.gds"))
    shutil.copy(source.with_suffix(".nodes.yaml"), folder / "TH23_1.nodes.yaml")
    return folder / "TH23_1.gds"


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Own cells in own/, planted faults in tap/ and keeper/, TH23_1 tied by a text alone in label/ and the kit
    flip-flop in kit/, each drawn and extracted."""
    base = tmp_path_factory.mktemp("lvs_qa")
    for name in ("own", "tap", "keeper", "label", "kit"):
        (base / name).mkdir()
    jobs = []
    for cell in ("TH23_1", "SYNC2R_1"):
        print(f"drawing {cell}")
        jobs.append((draw(cell, base / "own"), cell, base / "own", None))
    print("drawing TH23_1 with a VDD text on its NWell and no tap")
    jobs.append((label_only(base / "own/TH23_1.gds", base / "label"), "TH23_1", base / "label", None))
    for fault, cell in (("tap_removed", "TH34W2_1"), ("keeper_past_bound", "TH23_1")):
        print(f"drawing {cell} with {fault}")
        copy = planted(base / fault.split("_")[0], fault, cell)
        jobs.append((draw(cell, base / fault.split("_")[0], copy / f"cells/{cell}/{cell}.py"), cell,
                     base / fault.split("_")[0], None))
    jobs.append((kit.path("gds"), "sg13g2_dfrbp_1", base / "kit", kit.path("cdl")))

    # Extract two cells at a time, as each run of the kit's LVS takes about 20 s
    print(f"extracting {len(jobs)} cells with the kit's LVS")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for done in pool.map(lambda job: extract(*job), jobs):
            print(f"extracted {done}")
    return base


def deck(*arguments):
    command = [sys.executable, "-m", "lullgate.decks.lvs_qa", *map(str, arguments)]
    print("run:", " ".join(command))
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def own_deck(folder, cells, *extra, schematic="cells/{cell}/{cell}.spice", table_path=TABLE):
    return deck("--library", "lullgate", "--gds", *[folder / f"{cell}.gds" for cell in cells], "--lvs", folder,
                "--nodes", folder, "--schematic", schematic, "--table", table_path, "--out", folder / "out.txt", *extra)


def findings(report):
    return [line for line in report.splitlines() if line and not line.startswith(("#", "lvs-qa "))]


def test_gate_is_clean(runs):
    result = own_deck(runs / "own", ["TH23_1"])
    assert result.returncode == 0, result.stdout + result.stderr
    assert findings(result.stdout) == [
        "TH23_1 ties: 5 PMOS bodies on VDD, 8 NMOS bodies on VSS through taps, clean",
        "TH23_1 keeper XP3 (PMOS 0.30/1.00 um) on ZB: W/L 0.300 against XN1 XN0 (W/L 2.846): ratio 0.1054, "
        "within 0.0200 to 0.1200, clean",
        "TH23_1 keeper XN6 (NMOS 0.30/1.00 um) on ZB: W/L 0.300 against XP2 XP1 XP0 (W/L 2.872): ratio 0.1045, "
        "within 0.0200 to 0.1200, clean",
    ]
    assert result.stdout.splitlines()[-1] == ("lvs-qa lullgate: 1 cell, 13 transistors checked for body ties, "
                                              "0 tie violations, 2 declared keepers, 0 keeper violations")


def test_synchroniser_feedback_is_reported_unbounded(runs):
    result = own_deck(runs / "own", ["SYNC2R_1"])
    assert result.returncode == 0, result.stdout + result.stderr
    lines = findings(result.stdout)
    assert lines[0] == "SYNC2R_1 ties: 25 PMOS bodies on VDD, 25 NMOS bodies on VSS through taps, clean"
    assert lines[1] == ("SYNC2R_1 keeper XP13 XP14 (PMOS 0.84/0.13, 0.84/0.13 um) on a1: W/L 3.231 against XN10 "
                        "(W/L 4.231): ratio 0.7636, not bounded, because XP14 is off whenever a path of its network "
                        "conducts")
    assert len(lines) == 9 and all("not bounded, because" in line for line in lines[1:])


def test_kit_flop_feedback_is_reported_unbounded(runs):
    result = deck("--library", kit.LIBRARY, "--gds", kit.path("gds"), "--cells", "sg13g2_dfrbp_1", "--lvs", runs / "kit",
                  "--schematic", kit.path("cdl"), "--table", TABLE, "--out", runs / "kit/out.txt")
    assert result.returncode == 0, result.stdout + result.stderr
    assert findings(result.stdout) == [
        "sg13g2_dfrbp_1 ties: 17 PMOS bodies on VDD, 17 NMOS bodies on VSS through taps, clean",
        "sg13g2_dfrbp_1 keeper MP5 MP6 (PMOS 0.42/0.13, 0.42/0.13 um) on net6: W/L 1.615 against MN4 MN0 MN1 "
        "(W/L 1.077): ratio 1.5000, not bounded, because MP6 is off whenever a path of its network conducts",
        "sg13g2_dfrbp_1 keeper MN5 MN6 MN7 (NMOS 0.42/0.13, 0.42/0.13, 0.42/0.13 um) on net6: W/L 1.077 against "
        "MN4 MP0 (W/L 1.615): ratio 0.6667, not bounded, because MN5 or MN7 is off whenever a path of its network "
        "conducts",
        "sg13g2_dfrbp_1 keeper MP10 MP11 (PMOS 0.42/0.13, 0.42/0.13 um) on net5: W/L 1.615 against MN9 MN8 "
        "(W/L 2.846): ratio 0.5676, not bounded, because MP11 is off whenever a path of its network conducts",
        "sg13g2_dfrbp_1 keeper MN11 MN10 (NMOS 0.42/0.13, 0.42/0.13 um) on net5: W/L 1.615 against MN9 MP8 "
        "(W/L 3.271): ratio 0.4938, not bounded, because MN10 is off whenever a path of its network conducts",
    ]


def test_planted_tap_removed_is_caught(runs):
    result = own_deck(runs / "tap", ["TH34W2_1"], schematic=str(runs / "tap/copy/cells/{cell}/{cell}.spice"))
    assert result.returncode == 1, result.stdout + result.stderr
    assert findings(result.stdout)[0] == (
        "TH34W2_1 ties: the NWell under PMOS XP0 XP1 XP2 XP3 XP4 XP5 holds no ntap, so their body net $15 is not "
        "joined to VDD, violation")


def test_text_alone_is_no_tie(runs):
    result = own_deck(runs / "label", ["TH23_1"])
    assert result.returncode == 1, result.stdout + result.stderr
    assert findings(result.stdout)[0] == (
        "TH23_1 ties: the NWell under PMOS XP0 XP1 XP2 XP3 XP4 holds no ntap, so their body net "
        "VDD (named by a text alone) is not joined to VDD, violation")


def test_planted_keeper_past_bound_is_caught(runs):
    result = own_deck(runs / "keeper", ["TH23_1"], schematic=str(runs / "keeper/copy/cells/{cell}/{cell}.spice"))
    assert result.returncode == 1, result.stdout + result.stderr
    assert ("TH23_1 keeper XN6 (NMOS 0.345/1.00 um) on ZB: W/L 0.345 against XP2 XP1 XP0 (W/L 2.872): ratio 0.1201, "
            "above keeper_n_ratio_max 0.1200, violation") in findings(result.stdout)


# Check the figures a second way

def named_circuit(folder, cell):
    """The deck's circuit of an own cell, its nets named by the cell's nodes."""
    rules = table.load(TABLE)
    [(name, layout, top, _)] = common.read_library([folder / f"{cell}.gds"])
    database = lvs_qa.Database(folder / f"{cell}.lvsdb", cell, layout, top)
    netlist = spice.read_subckt(folder / f"{cell}.cir", cell)
    _, nodes = lvs_qa.read_nodes(folder, cell)
    circuit, _ = lvs_qa.build_circuit(cell, netlist, database, nodes, folder)
    assert rules.keepers(cell)
    return circuit


def test_sizes_against_signoff_extract(runs):
    """Second measurement: every device of the kit's extraction of TH23_1, with the nets named by the nodes file,
    against the netlist that signoff extract writes from the same generator, which names its nets itself."""
    signoff_netlist = ROOT / "build/extracted/TH23_1.spice"
    assert signoff_netlist.is_file(), f"{signoff_netlist} is missing; run make extract first"

    def described(devices):
        return sorted((kind, gate, tuple(sorted(ends)), round(width, 4), round(length, 4))
                      for kind, gate, ends, width, length in devices)

    ours = described((t.kind, t.gate, t.ends, t.width_um, t.length_um) for t in named_circuit(runs / "own", "TH23_1").transistors)
    theirs = described((d.kind, d.gate, (d.drain, d.source), d.width_um, d.length_um)
                       for d in spice.read_subckt(signoff_netlist, "TH23_1").devices)
    print("\n".join(map(str, ours)))
    assert len(ours) == 13 and ours == theirs


def test_keeper_ratio_by_hand(runs):
    """Hand check: XN6 of the schematic over the three reset PMOS in series, 1 / sum(L/W)."""
    devices = {d.name: d for d in spice.read_subckt(ROOT / "cells/TH23_1/TH23_1.spice", "TH23_1").devices}
    keeper = devices["XN6"].width_um / devices["XN6"].length_um
    reset = 1 / sum(devices[name].length_um / devices[name].width_um for name in ("XP0", "XP1", "XP2"))
    print(f"hand: {keeper:.4f} / {reset:.4f} = {keeper / reset:.4f}")
    result = own_deck(runs / "own", ["TH23_1"])
    assert f"XN6 (NMOS 0.30/1.00 um) on ZB: W/L 0.300 against XP2 XP1 XP0 (W/L {reset:.3f}): ratio {keeper / reset:.4f}" \
        in result.stdout


# Refuse what cannot be checked

def broken_copy(runs, folder, change):
    for name in ("TH23_1.gds", "TH23_1.cir", "TH23_1.lvsdb", "TH23_1.nodes.yaml"):
        shutil.copy(runs / "own" / name, folder / name)
    change(folder)
    return folder


def without_keeper_xn6(folder):
    schematic = folder / "TH23_1.spice"
    schematic.write_text((ROOT / "cells/TH23_1/TH23_1.spice").read_text().replace("XN6 ZB Z VSS", "XN6 ZB ZX VSS"))


def without_table_key(folder):
    data = table.read_yaml(TABLE)
    del data["own"]["keeper_n_ratio_max"]
    (folder / "table.yaml").write_text(yaml.safe_dump(data, sort_keys=False))


@pytest.mark.parametrize("change, words", [
    (lambda folder: (folder / "TH23_1.cir").unlink(), "TH23_1.cir: missing"),
    (lambda folder: (folder / "TH23_1.cir").write_text(""), "TH23_1.cir: no .subckt TH23_1"),
    (lambda folder: (folder / "TH23_1.cir").write_text((folder / "TH23_1.cir").read_text()[:600]),
     ".subckt TH23_1 is not closed by .ends"),
    (lambda folder: (folder / "TH23_1.lvsdb").write_text((folder / "TH23_1.lvsdb").read_text()[:3000]),
     "TH23_1.lvsdb: cannot be read as an LVS database (Unexpected end of file"),
    (without_keeper_xn6, "XN6 (NMOS, gate zx, zb to vss) is not in the extracted netlist of TH23_1"),
    (without_table_key, "own.keeper_n_ratio_max: missing"),
])
def test_refuses(runs, tmp_path, change, words):
    folder = broken_copy(runs, tmp_path, change)
    table_path = folder / "table.yaml" if (folder / "table.yaml").exists() else TABLE
    schematic = str(folder / "{cell}.spice") if (folder / "TH23_1.spice").exists() else "cells/{cell}/{cell}.spice"
    (folder / "out.txt").write_text("old report\n")
    result = own_deck(folder, ["TH23_1"], schematic=schematic, table_path=table_path)
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stderr.strip().splitlines()[-1].startswith("error: ") and words in result.stderr, result.stderr
    assert not (folder / "out.txt").exists()


def test_extraction_names_a_cell_that_is_not_there(runs, tmp_path):
    run = subprocess.run([sys.executable, "-m", "lullgate.decks.kit_lvs", "--gds", str(runs / "own/TH23_1.gds"),
                          "--cell", "TH99_1", "--out", str(tmp_path)], capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 2, run.stderr
    last = run.stderr.strip().splitlines()[-1]
    assert last.startswith("error: TH99_1: the kit's LVS exited 1 (") and "Cell name TH99_1 not found" in last, last
    assert not (tmp_path / "TH99_1.cir").exists() and not (tmp_path / "TH99_1.lvsdb").exists()


# Keep the kit sample equal to the cells that signoff lays beside the own ones

def test_kit_sample_is_library_abuts():
    config = tomllib.loads((ROOT / "signoff/lullgate.toml").read_text())
    makefile = (ROOT / "mk/lvs_qa.mk").read_text()
    sample = re.search(r"^LVS_QA_KIT_SAMPLE := (.*)$", makefile, re.M).group(1).split()
    assert sample == config["library"]["abuts"]
