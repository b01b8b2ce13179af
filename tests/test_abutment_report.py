"""Abutment report tests"""

import copy
import json
import os
import re
import subprocess
import sys

import pytest

from lullgate import kit
from lullgate.decks import abutment

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

FIXTURES = os.path.join(ROOT, "tests", "fixtures", "abutment")

SEVEN = ["sg13g2_nand2_1", "sg13g2_dfrbpq_1", "sg13g2_fill_1", "sg13g2_or2_1",
         "sg13g2_inv_1", "sg13g2_dfrbp_1", "sg13g2_mux4_1"]

# First 62 kit cells by name, as the provoked runs listed them in library.abuts
KIT_62 = """
    sg13g2_a21o_1 sg13g2_a21o_2 sg13g2_a21oi_1 sg13g2_a21oi_2 sg13g2_a221oi_1 sg13g2_a22oi_1
    sg13g2_and2_1 sg13g2_and2_2 sg13g2_and3_1 sg13g2_and3_2 sg13g2_and4_1 sg13g2_and4_2
    sg13g2_antennanp sg13g2_buf_1 sg13g2_buf_16 sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8
    sg13g2_decap_4 sg13g2_decap_8 sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1 sg13g2_dfrbpq_2
    sg13g2_dlhq_1 sg13g2_dlhr_1 sg13g2_dlhrq_1 sg13g2_dllr_1 sg13g2_dllrq_1
    sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1
    sg13g2_ebufn_2 sg13g2_ebufn_4 sg13g2_ebufn_8 sg13g2_einvn_2 sg13g2_einvn_4 sg13g2_einvn_8
    sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8 sg13g2_inv_1 sg13g2_inv_16
    sg13g2_inv_2 sg13g2_inv_4 sg13g2_inv_8 sg13g2_lgcp_1 sg13g2_mux2_1 sg13g2_mux2_2 sg13g2_mux4_1
    sg13g2_nand2_1 sg13g2_nand2_2 sg13g2_nand2b_1 sg13g2_nand2b_2 sg13g2_nand3_1 sg13g2_nand3b_1
    sg13g2_nand4_1 sg13g2_nor2_1 sg13g2_nor2_2 sg13g2_nor2b_1 sg13g2_nor2b_2
""".split()

# Fixture: (library, own cells, library.abuts or None, exit, junctions wanted)
REPORTS = {
    "pass_31": ("lullgate", ["TH23_1"], SEVEN, 0, 31),
    "full_run": ("lullgate", ["TH23_1"], SEVEN, 0, 31),
    "all_laid_498": ("n2k61", ["TH23_1", "TH23_1B"], KIT_62[:61], 0, 498),
    "left_out_506": ("n2k62", ["TH23_1", "TH23_1B"], KIT_62, 1, 506),
    "failed_m1b": ("n2fail", ["TH23_1", "TH23_1C"], ["sg13g2_inv_1", "sg13g2_fill_1"], 1, 26),
    "error_missing_gds": ("n2missing", ["TH23_1", "TH23_1D"], SEVEN, 1, 66),
    "default_kit_cells": ("n1default", ["TH23_1"], None, 0, 15),
}


def fixture(name):
    with open(os.path.join(FIXTURES, name + ".json"), encoding="utf-8") as handle:
        return json.load(handle)


def write_config(folder, library, own, abuts):
    lines = ['kind = "cells"', f'kit = "{kit.KIT}"', "", "[library]",
             "cells = [" + ", ".join(f'"{name}"' for name in own) + "]",
             'layout = "build/gds/{cell}.gds"']
    if abuts is not None:
        lines.append("abuts = [" + ", ".join(f'"{name}"' for name in abuts) + "]")
    os.makedirs(os.path.join(folder, "signoff"), exist_ok=True)
    with open(os.path.join(folder, "signoff", f"{library}.toml"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_report(folder, report, library="lullgate"):
    path = os.path.join(folder, "build", "signoff", library, "report.json")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(report if isinstance(report, str) else json.dumps(report, indent=2))


def run_report(folder, library="lullgate"):
    out = os.path.join("build", "decks", "abutment", f"{library}.txt")
    command = [sys.executable, "-m", "lullgate.decks.abutment",
               "--report", f"build/signoff/{library}/report.json", "--library", library, "--out", out]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    path = os.path.join(folder, out)
    text = open(path, encoding="utf-8").read() if os.path.exists(path) else ""
    print(f"  exit {result.returncode}: {text.splitlines()[-1] if text else result.stderr.strip()}")
    return result.returncode, text


def lullgate_case(folder, report=None, abuts=SEVEN, own=("TH23_1",)):
    write_config(folder, "lullgate", list(own), abuts)
    write_report(folder, fixture("pass_31") if report is None else report)
    return run_report(folder)


def junction_lines(text):
    laid = re.search(r"^  laid:\s+(\d+)", text, re.M)
    wanted = re.search(r"^  wanted:\s+(\d+)", text, re.M)
    return int(laid.group(1)) if laid else None, int(wanted.group(1))


# Wanted count

@pytest.mark.parametrize("own, kit, wanted", [(1, 2, 11), (2, 1, 18), (1, 7, 31), (1, 3, 15),
                                              (2, 61, 498), (2, 62, 506), (2, 7, 66)])
def test_wanted_junctions(own, kit, wanted):
    print(f"N = {own}, K = {kit}")
    assert abutment.wanted_junctions(own, kit) == wanted


# Real reports

@pytest.mark.parametrize("name", sorted(REPORTS))
def test_real_report(tmp_path, name):
    library, own, abuts, status, wanted = REPORTS[name]
    print(f"{name}: {library}, {len(own)} own, {'default' if abuts is None else len(abuts)} kit")
    write_config(tmp_path, library, own, abuts)
    write_report(tmp_path, fixture(name), library)
    code, text = run_report(tmp_path, library)
    assert code == status
    assert text.splitlines()[-1].startswith(f"ABUTMENT {'PASS' if status == 0 else 'FAIL'} {library}:")
    assert junction_lines(text)[1] == wanted
    if status == 0:
        assert junction_lines(text)[0] == wanted


def test_pass_names_its_sources(tmp_path):
    print("header of the real passing report")
    code, text = lullgate_case(tmp_path)
    assert code == 0
    assert "report:         build/signoff/lullgate/report.json" in text
    assert "signoff:        1.6c" in text
    assert "verdict:        SIGNOFF PARTIAL" in text
    assert "--report build/signoff/lullgate/report.json --library lullgate" in text
    assert "Cells laid (from signoff/lullgate.toml" in text
    assert "  pass  rows_3.78um: no violation on 31 side-by-side junctions in 8 rows" in text
    assert "  above and below, a cell meets itself and a sample of the others" in text


def test_left_out_note_kept_verbatim(tmp_path):
    print("left-out note of the provoked run")
    library, own, abuts, _, _ = REPORTS["left_out_506"]
    write_config(tmp_path, library, own, abuts)
    write_report(tmp_path, fixture("left_out_506"), library)
    code, text = run_report(tmp_path, library)
    assert code == 1
    assert "  rows_3.78um: 500 of 506 side-by-side junctions were laid; a release lays up to 5000" in text
    assert "signoff left out 6 junctions" in text


# Failed items

@pytest.mark.parametrize("status, check_status", [("fail", "fail"), ("fail", "pass"), ("error", "error")])
def test_edited_status_fails(tmp_path, status, check_status):
    print(f"item {status}, check {check_status}")
    report = fixture("pass_31")
    report["checks"]["abutment"]["items"][0]["status"] = status
    report["checks"]["abutment"]["status"] = check_status
    code, text = lullgate_case(tmp_path, report)
    assert code == 1
    assert "ABUTMENT FAIL lullgate" in text


def test_open_item_still_fails(tmp_path):
    print("failing item covered by a pending row")
    report = fixture("failed_m1b")
    report["name"] = "lullgate"
    report["checks"]["abutment"]["status"] = "open"
    report["checks"]["abutment"]["items"][0]["pending"] = "a reason"
    code, text = lullgate_case(tmp_path, report, ["sg13g2_inv_1", "sg13g2_fill_1"], ["TH23_1", "TH23_1C"])
    assert code == 1
    assert "[open: a reason]" in text


# Left-out wording

@pytest.mark.parametrize("note", [
    "rows_3.78um: 30 of 31 side-by-side junctions were laid; a release lays up to 5000",
    "30 of 31 junctions were laid",
    "rows_3.78um: 30 of 31 Side-by-side  junctions was placed",
])
def test_left_out_wording_fails(tmp_path, note):
    print(f"note: {note}")
    report = fixture("pass_31")
    laid = re.match(r"(?:\S+: )?([\d,]+)", note).group(1)
    report["checks"]["abutment"]["items"][0]["text"] = f"no violation on {laid} side-by-side junctions in 8 rows"
    report["checks"]["abutment"]["notes"].append(note)
    code, _ = lullgate_case(tmp_path, report)
    assert code == 1


def test_left_out_counts_with_commas():
    print("release-sized note")
    match = abutment.LEFT_OUT.search("rows_3.78um: 5,000 of 5,006 side-by-side junctions were laid")
    assert match.group("group") == "rows_3.78um"
    assert (abutment.number(match.group("laid")), abutment.number(match.group("total"))) == (5000, 5006)


@pytest.mark.parametrize("note", [
    "rows_3.78um: some side-by-side junctions were left out",
    "rows_3.78um: 32 of 31 side-by-side junctions were laid",
])
def test_unread_junction_note_cannot_run(tmp_path, note):
    print(f"note: {note}")
    report = fixture("pass_31")
    report["checks"]["abutment"]["notes"].append(note)
    code, text = lullgate_case(tmp_path, report)
    assert code == 2
    assert "ABUTMENT CANNOT RUN" in text


def test_item_and_note_counts_disagree(tmp_path):
    print("item says 31, note says 30 of 31")
    report = fixture("pass_31")
    report["checks"]["abutment"]["notes"].append("rows_3.78um: 30 of 31 side-by-side junctions were laid")
    code, _ = lullgate_case(tmp_path, report)
    assert code == 2


# Laid against wanted

def test_one_kit_cell_more_than_laid_fails(tmp_path):
    print("31 laid, 35 wanted")
    code, text = lullgate_case(tmp_path, abuts=SEVEN + ["sg13g2_buf_1"])
    assert code == 1
    assert "31 junctions laid, below the 35 wanted" in text


def test_one_kit_cell_fewer_than_laid_cannot_run(tmp_path):
    print("31 laid, 27 wanted")
    code, _ = lullgate_case(tmp_path, abuts=SEVEN[:-1])
    assert code == 2


def test_one_own_cell_more_than_laid_fails(tmp_path):
    print("31 laid, 66 wanted")
    code, _ = lullgate_case(tmp_path, own=("TH23_1", "TH22R_1"))
    assert code == 1


# Order

def test_item_and_note_order_gives_same_text(tmp_path):
    library, own, abuts, _, _ = REPORTS["error_missing_gds"]
    write_config(tmp_path, library, own, abuts)
    report = fixture("error_missing_gds")
    report["checks"]["abutment"]["notes"].append("a second note")
    texts = []
    for order in ("as written", "reversed"):
        print(f"items {order}")
        if order == "reversed":
            report = copy.deepcopy(report)
            report["checks"]["abutment"]["items"].reverse()
            report["checks"]["abutment"]["notes"].reverse()
        write_report(tmp_path, report, library)
        code, text = run_report(tmp_path, library)
        assert code == 1
        texts.append(text)
    assert texts[0] == texts[1]


# Cannot run

def test_missing_report(tmp_path):
    print("no report.json")
    write_config(tmp_path, "lullgate", ["TH23_1"], SEVEN)
    code, text = run_report(tmp_path)
    assert code == 2
    assert "not found" in text


def test_garbled_report(tmp_path):
    print("report.json cut in half")
    with open(os.path.join(FIXTURES, "pass_31.json"), encoding="utf-8") as handle:
        whole = handle.read()
    code, text = lullgate_case(tmp_path, whole[:len(whole) // 2])
    assert code == 2
    assert "cannot read JSON" in text


def test_report_without_abutment(tmp_path):
    print("run with --only lef")
    code, text = lullgate_case(tmp_path, fixture("no_abutment"))
    assert code == 2
    assert "no abutment check" in text


def test_missing_configuration(tmp_path):
    print("no signoff/lullgate.toml")
    write_report(tmp_path, fixture("pass_31"))
    code, _ = run_report(tmp_path)
    assert code == 2


@pytest.mark.parametrize("text", ["library = 5\n", 'include = "$PART"\nvars = 5\n', "[library\n"])
def test_garbled_configuration(tmp_path, text):
    print(f"configuration {text!r}")
    write_report(tmp_path, fixture("pass_31"))
    os.makedirs(tmp_path / "signoff")
    with open(tmp_path / "signoff" / "lullgate.toml", "w") as handle:
        handle.write(text)
    code, text = run_report(tmp_path)
    assert code == 2
    assert text.splitlines()[-1].startswith("ABUTMENT CANNOT RUN lullgate")


def test_full_note_of_laid_junctions_passes(tmp_path):
    print("note: 31 of 31 laid")
    report = fixture("pass_31")
    report["checks"]["abutment"]["notes"].append("rows_3.78um: 31 of 31 side-by-side junctions were laid")
    code, _ = lullgate_case(tmp_path, report)
    assert code == 0


def test_report_of_another_library(tmp_path):
    print("report of n2k61 read as lullgate")
    code, _ = lullgate_case(tmp_path, fixture("all_laid_498"))
    assert code == 2


@pytest.mark.parametrize("change", ["no status", "unknown status", "no count", "no items", "n/a", "two heights"])
def test_unread_check_cannot_run(tmp_path, change):
    print(change)
    report = fixture("pass_31")
    check = report["checks"]["abutment"]
    if change == "no status":
        del check["items"][0]["status"]
    elif change == "unknown status":
        check["items"][0]["status"] = "maybe"
    elif change == "no count":
        check["items"][0]["text"] = "no violation"
    elif change == "no items":
        check["items"] = []
    elif change == "n/a":
        check.update(status="n/a", items=[], notes=["no cell is a row cell"])
    elif change == "two heights":
        check["items"].append({"name": "rows_7.56um", "status": "pass",
                               "text": "no violation on 3 side-by-side junctions in 3 rows"})
    code, text = lullgate_case(tmp_path, report)
    assert code == 2
    assert text.splitlines()[-1].startswith("ABUTMENT CANNOT RUN lullgate")


# Configuration

def test_config_cells(tmp_path):
    print("[[cell]] entries, a block, an endcap and an included file")
    with open(tmp_path / "extra.toml", "w") as handle:
        handle.write('[library]\nabuts = ["sg13g2_inv_1", "sg13g2_fill_1", "sg13g2_inv_1"]\n'
                     '[[cell]]\nname = "TH33_1"\n')
    with open(tmp_path / "main.toml", "w") as handle:
        handle.write('include = "extra.toml"\n[library]\ncells = ["TH23_1", "END_1"]\nendcap = "END_1"\n'
                     '[[cell]]\nname = "SLICE_1"\nrow = false\n[[cell]]\nname = "TH22_1"\n')
    library, entries = abutment.read_config(str(tmp_path / "main.toml"), str(tmp_path))
    own, kit = abutment.laid_cells(library, entries)
    assert own == ["TH22_1", "TH23_1", "TH33_1"]
    assert kit == ["sg13g2_fill_1", "sg13g2_inv_1"]
