"""Kit abutment run tests"""

import os
import pathlib
import subprocess
import sys
import textwrap
import time

import klayout.db as db
import pytest

from lullgate import kit
from lullgate.decks import kit_abutment
from lullgate.decks.kit_abutment import Finding, KitAbutmentError

ROOT = pathlib.Path(__file__).resolve().parent.parent
HEIGHT = 3780
WIDTHS = {"cell_a": 960, "cell_b": 1920, "cell_c": 480}
STATE_READS = 500
GONE = (None, "Z", "X")

# Stand in for run_drc.py: write the results file that FAKE_DRC_MODE asks for and exit with its status
FAKE_DRC = textwrap.dedent('''\
    import os, pathlib, sys
    arguments = dict(word[2:].split("=", 1) for word in sys.argv[1:] if "=" in word)
    folder = pathlib.Path(arguments["run_dir"])
    folder.mkdir(parents=True, exist_ok=True)
    mode = os.environ["FAKE_DRC_MODE"]
    if mode == "hang":
        import subprocess, time
        child = subprocess.Popen(["sh", "-c", "sleep 60"])
        (folder / "child.pid").write_text(str(child.pid))
        time.sleep(60)
    items = os.environ.get("FAKE_DRC_ITEMS", "")
    if mode != "none":
        text = os.environ.get("FAKE_DRC_TEXT") or (
            "<?xml version='1.0' encoding='utf-8'?><report-database><categories>"
            "<category><name>'M1.b'</name></category><category><name>'NW.b'</name></category>"
            "</categories><cells/><items>" + items + "</items></report-database>")
        (folder / "sample_top_full.lyrdb").write_text(text)
    sys.exit(int(os.environ.get("FAKE_DRC_EXIT", "0")))
''')


def marker(rule, box_um):
    left, bottom, right, top = box_um
    return (f"<item><category>'{rule}'</category><cell>top</cell>"
            f"<values><value>box: ({left},{bottom};{right},{top})</value></values></item>")


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    """A made-up kit root whose DRC script is the stand-in, and a GDS of three cells."""
    script = tmp_path / "nokit/ihp-sg13g2" / kit.FILES["drc"]
    script.parent.mkdir(parents=True)
    script.write_text(FAKE_DRC)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    layout = db.Layout()
    layout.dbu = 0.001
    boundary = layout.layer(*kit.LAYERS["prBoundary.boundary"])
    metal = layout.layer(*kit.LAYERS["Metal1"])
    for name, width in WIDTHS.items():
        cell = layout.create_cell(name)
        cell.shapes(boundary).insert(db.Box(0, 0, width, HEIGHT))
        cell.shapes(metal).insert(db.Box(0, -220, width, 220))
    gds = tmp_path / "cells.gds"
    layout.write(str(gds))
    config = tmp_path / "lullgate.toml"
    config.write_text('[library]\ncells = ["OWN_1"]\nabuts = ["cell_a", "cell_b", "cell_c"]\n')
    return tmp_path, gds, config


def run_main(folder, gds, config, extra=(), **environment):
    command = [sys.executable, "-m", "lullgate.decks.kit_abutment", "--config", str(config), "--gds", str(gds),
               "--build", str(folder / "build"), "--out", str(folder / "report.txt"), *extra]
    print("running", " ".join(command[3:]))
    env = dict(os.environ, PYTHONPATH=str(ROOT), **environment)
    return subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True, timeout=120)


# Plan the junctions

def test_every_edge_pair_is_laid_once():
    groups = kit_abutment.plan(list(WIDTHS), WIDTHS, HEIGHT)
    side = [group for group in groups if group.kind == "side"]
    assert len(side) == kit_abutment.junction_count(3) == 21
    assert sum(group.kind == "alone" for group in groups) == 3
    assert sum(group.kind == "stack" for group in groups) == 12

    # Check that the outlines touch at one x and that no two junctions are mirror images
    seen = set()
    for group in side:
        first, second = (member.trans * db.Box(0, 0, WIDTHS[member.name], HEIGHT) for member in group.members)
        assert first.left == 0 and first.right == second.left and second.bottom == 0
        left, right = group.members
        key = tuple(sorted([(left.name, "left" if left.trans.is_mirror() else "right"),
                            (right.name, "right" if right.trans.is_mirror() else "left")]))
        assert key not in seen
        seen.add(key)


def test_stacks_share_a_rail():
    groups = kit_abutment.plan(list(WIDTHS), WIDTHS, HEIGHT)
    for group in (group for group in groups if group.kind == "stack"):
        lower, upper = sorted((member.trans * db.Box(0, 0, WIDTHS[member.name], HEIGHT) for member in group.members),
                              key=lambda box: box.bottom)
        assert lower.top == upper.bottom
        assert sum(member.trans.is_mirror() for member in group.members) == 1


# Read the results

def write_results(path, items, categories=("M1.b",)):
    names = "".join(f"<category><name>'{name}'</name></category>" for name in categories)
    path.write_text(f"<report-database><categories>{names}</categories><items>{''.join(items)}</items></report-database>")
    return path


def test_results_are_read_in_nm(tmp_path):
    rules, findings = kit_abutment.read_results(write_results(tmp_path / "r.lyrdb", [marker("M1.b", (0.1, 0.2, 0.3, 0.4))]))
    assert rules == ["M1.b"]
    assert findings == [Finding("M1.b", db.Box(100, 200, 300, 400))]


def test_edge_pair_marker_is_read(tmp_path):
    item = ("<item><category>'M1.b'</category><values><value>edge-pair: (0,0;0,1)|(0.18,1;0.18,0)</value>"
            "</values></item>")
    _, findings = kit_abutment.read_results(write_results(tmp_path / "r.lyrdb", [item]))
    assert findings == [Finding("M1.b", db.Box(0, 0, 180, 1000))]


@pytest.mark.parametrize("content, says", [
    (None, "cannot read the results"),
    ("<report-database><categories>", "cannot read the results"),
    ("<other/>", "not a KLayout results database"),
    ("undeclared", "does not declare"),
    ("shapeless", "no shape that can be read"),
])
def test_garbled_results_fail(tmp_path, content, says):
    path = tmp_path / "r.lyrdb"
    if content == "undeclared":
        write_results(path, [marker("NW.b", (0, 0, 1, 1))])
    elif content == "shapeless":
        write_results(path, ["<item><category>'M1.b'</category><values><value>text: 'x'</value></values></item>"])
    elif content is not None:
        path.write_text(content)
    with pytest.raises(KitAbutmentError, match=says):
        kit_abutment.read_results(path)


# Sort the markers

def sorted_markers(shift_nm):
    """Markers of cell_a alone and of a junction whose cell_a marker sits shift_nm from the same place."""
    groups = kit_abutment.plan(["cell_a", "cell_b"], WIDTHS, HEIGHT)
    alone = next(group for group in groups if group.label == "cell_a alone")
    pair = next(group for group in groups if group.label == "cell_a MY | cell_b R0")
    own = db.Box(100, 100, 200, 200)
    seen = pair.members[0].trans * own
    found = {alone.label: [Finding("M1.b", own)], pair.label: [Finding("M1.b", seen.moved(shift_nm, 0))]}
    return kit_abutment.sort_findings(groups, found)


def test_marker_of_a_cell_alone_is_not_new():
    own, new, repeated = sorted_markers(kit_abutment.SAME_PLACE)
    assert own == {"cell_a alone": {"M1.b": 1}}
    assert new == {}
    assert repeated == 1


def test_marker_just_past_the_same_place_is_new():
    own, new, repeated = sorted_markers(kit_abutment.SAME_PLACE + 1)
    assert new == {"cell_a MY | cell_b R0": {"M1.b": 1}}
    assert repeated == 0


def test_marker_outside_every_group_fails():
    groups = kit_abutment.plan(["cell_a"], WIDTHS, HEIGHT)
    slots = {group.label: (db.Trans(), db.Box(0, 0, 1000, 1000)) for group in groups[:1]}
    far = Finding("M1.b", db.Box(10 ** 8, 0, 10 ** 8 + 10, 10))
    with pytest.raises(KitAbutmentError, match="lies in 0 groups"):
        kit_abutment.assign([far], groups[:1], slots)


def test_report_orders_pairs_by_name_whatever_the_input_order():
    counts = {"b | a": {"M1.b": 2}, "a | b": {"NW.b": 1}}
    for order in (list(counts.items()), list(reversed(counts.items()))):
        report = kit_abutment.text("command", "cells.gds", ["a", "b"], [], ["M1.b", "NW.b"], {}, dict(order), ())
        lines = report.splitlines()
        assert lines.index("  a | b: NW.b x1") < lines.index("  b | a: M1.b x2")
        assert "KIT ABUTMENT sg13g2_stdcell: 3 new markers in 2 pairs (reported, not gated)" in report


# Run the stand-in deck end to end

def test_clean_run_writes_the_report(fake_kit):
    folder, gds, config = fake_kit
    done = run_main(folder, gds, config, ("--summary", str(folder / "summary.txt")), FAKE_DRC_MODE="write")
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    report = (folder / "report.txt").read_text()
    assert (folder / "summary.txt").read_text().startswith("# Kit abutment summary of sg13g2_stdcell, written by `make kit-report`")
    assert (folder / "summary.txt").read_text().endswith(report)
    assert "laid:      3 cells alone, 21 side-by-side junctions of 21 wanted, 12 stacks across a rail" in report
    assert "command:   python3 -m lullgate.decks.kit_abutment --config" in report
    assert report.endswith("KIT ABUTMENT sg13g2_stdcell: CLEAN\n")


def test_new_marker_is_reported_not_gated(fake_kit):
    folder, gds, config = fake_kit

    # Put one marker on the first side-by-side junction, where the run will lay it
    _, groups, slots = kit_abutment.lay(gds, sorted(WIDTHS), folder / "placed.gds")
    first = groups[3]
    assert first.kind == "side"
    box = slots[first.label][1]
    x, y = box.left / 1000 + 0.05, box.bottom / 1000 + 0.3
    done = run_main(folder, gds, config, FAKE_DRC_MODE="write", FAKE_DRC_EXIT="1",
                    FAKE_DRC_ITEMS=marker("M1.b", (x, y, x + 0.1, y + 0.1)))
    print(done.stdout, done.stderr)
    assert done.returncode == 1
    report = (folder / "report.txt").read_text()
    assert f"  {first.label}: M1.b x1" in report


@pytest.mark.parametrize("environment, says", [
    ({"FAKE_DRC_MODE": "none", "FAKE_DRC_EXIT": "1"}, "left 0 results files"),
    ({"FAKE_DRC_MODE": "write", "FAKE_DRC_EXIT": "1"}, "exited 1 with no marker"),
    ({"FAKE_DRC_MODE": "write", "FAKE_DRC_EXIT": "3"}, "exited 3"),
    ({"FAKE_DRC_MODE": "write", "FAKE_DRC_TEXT": "<report-database>"}, "cannot read the results"),
])
def test_run_that_cannot_finish_exits_2(fake_kit, environment, says):
    folder, gds, config = fake_kit
    done = run_main(folder, gds, config, **environment)
    print(done.stderr)
    assert done.returncode == 2
    assert says in done.stderr
    assert not (folder / "report.txt").exists()


def test_hanging_deck_is_stopped_with_its_children(fake_kit, monkeypatch):
    folder, gds, _ = fake_kit
    monkeypatch.setenv("FAKE_DRC_MODE", "hang")
    monkeypatch.setattr(kit_abutment, "TIMEOUT_S", 2)
    run = folder / "run"
    with pytest.raises(KitAbutmentError, match="ran past 2 s"):
        kit_abutment.run_deck(gds, "top", run, folder / "run.log")
    child = int((run / "child.pid").read_text())
    print("child of the stand-in deck:", child)

    # Read the state a number of times, because a loaded machine leaves the killed child running until it takes the signal
    for _ in range(STATE_READS):
        if process_state(child) in GONE:
            break
        time.sleep(0.01)
    assert process_state(child) in GONE


def process_state(pid):
    """The state letter of a process, or None when it is gone."""
    try:
        return pathlib.Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except FileNotFoundError:
        return None


def test_cell_missing_from_the_gds_exits_2(fake_kit):
    folder, gds, config = fake_kit
    config.write_text('[library]\ncells = ["OWN_1"]\nabuts = ["cell_a", "cell_z"]\n')
    done = run_main(folder, gds, config, FAKE_DRC_MODE="write")
    assert done.returncode == 2
    assert "no cell named cell_z" in done.stderr


def test_missing_kit_script_exits_2(fake_kit):
    folder, gds, config = fake_kit
    (folder / "nokit/ihp-sg13g2" / kit.FILES["drc"]).unlink()
    done = run_main(folder, gds, config, FAKE_DRC_MODE="write")
    assert done.returncode == 2
    assert "run_drc.py: missing" in done.stderr


def test_config_without_abuts_exits_2(fake_kit):
    folder, gds, config = fake_kit
    config.write_text('[library]\ncells = ["OWN_1"]\n')
    done = run_main(folder, gds, config, FAKE_DRC_MODE="write")
    assert done.returncode == 2
    assert "names no kit cell" in done.stderr


def test_unequal_row_heights_exit_2(fake_kit, tmp_path):
    folder, gds, config = fake_kit
    layout = db.Layout()
    layout.read(str(gds))
    tall = layout.create_cell("cell_tall")
    tall.shapes(layout.layer(*kit.LAYERS["prBoundary.boundary"])).insert(db.Box(0, 0, 480, 2 * HEIGHT))
    layout.write(str(gds))
    config.write_text('[library]\ncells = ["OWN_1"]\nabuts = ["cell_a", "cell_tall"]\n')
    done = run_main(folder, gds, config, FAKE_DRC_MODE="write")
    assert done.returncode == 2
    assert "not one" in done.stderr
