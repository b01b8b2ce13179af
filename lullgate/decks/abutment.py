"""Abutment report"""

import glob
import json
import os
import re
import sys
import textwrap
import tomllib

from lullgate import cli
from lullgate.decks import common

ITEM_STATES = {"pass", "fail", "error"}
CHECK_STATES = {"pass", "fail", "error", "open", "n/a"}

# Count three kit cells when library.abuts is absent. signoff then lays its own neighbours
# of the site and names them neither in the configuration nor in report.json.
DEFAULT_KIT_CELLS = 3

NUMBER = r"\d[\d,]*"
GROUP = re.compile(r"^(rows_[^/\s:]+)")
LAID_IN_ITEM = re.compile(rf"\b({NUMBER})\s+(?:side-by-side\s+)?junctions?\b", re.I)
LEFT_OUT = re.compile(
    rf"(?:\b(?P<group>rows_[^/\s:]+)\s*:\s*)?(?P<laid>{NUMBER})\s+of\s+(?P<total>{NUMBER})\s+"
    rf"(?:side-by-side\s+)?junctions?\s+(?:were|was|are|is|got|have\s+been)?\s*(?:laid|placed|checked)\b",
    re.I)
JUNCTION_WORD = re.compile(r"junction", re.I)


class CannotRun(common.DeckError):
    """A report or configuration that the abutment report cannot read."""


def number(text):
    return int(text.replace(",", ""))


def wanted_junctions(own_count, kit_count):
    return 2 * own_count ** 2 + 4 * own_count * kit_count + own_count


# Configuration

def expand(text, variables):
    def replace(match):
        name = match.group(1) or match.group(2)
        if name in variables:
            return str(variables[name])
        if name in os.environ:
            return os.environ[name]
        raise CannotRun(f"the configuration names ${name}, which is neither in [vars] nor set")
    return re.sub(r"\$\{(\w+)\}|\$(\w+)", replace, text)


def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise CannotRun(f"{path}: configuration not found")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CannotRun(f"{path}: cannot read the configuration ({error})")


def read_config(path, root, seen=()):
    config = load_toml(path)
    if os.path.abspath(path) in seen:
        raise CannotRun(f"{path} includes itself")
    seen = seen + (os.path.abspath(path),)
    variables = config.get("vars", {})
    if not isinstance(variables, dict):
        raise CannotRun(f"{path}: [vars] must be a table")
    library = config.get("library", {})
    entries = config.get("cell", [])
    if not isinstance(library, dict) or not isinstance(entries, list):
        raise CannotRun(f"{path}: [library] must be a table and [[cell]] an array of tables")
    library, entries = dict(library), list(entries)

    # Merge included files
    included = config.get("include", [])
    included = [included] if isinstance(included, str) else included
    if not isinstance(included, list) or not all(isinstance(pattern, str) for pattern in included):
        raise CannotRun(f"{path}: include must be a path or a list of paths")
    for pattern in included:
        matches = sorted(glob.glob(os.path.join(root, expand(pattern, variables))))
        if not matches:
            raise CannotRun(f"{path}: included file {pattern} not found")
        for other in matches:
            other_library, other_entries = read_config(other, root, seen)
            for key, value in other_library.items():
                if key in library and library[key] != value:
                    raise CannotRun(f"{path}: library.{key} is set twice, to different values")
                library[key] = value
            entries += other_entries
    return library, entries


def laid_cells(library, entries):
    """(own row cells, kit cells or None for signoff's defaults), each sorted."""
    names = library.get("cells", [])
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise CannotRun("library.cells must be a list of cell names")
    settings = {name: {} for name in names}
    for entry in entries:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise CannotRun("each [[cell]] needs its name")
        settings.setdefault(entry["name"], {}).update(entry)
    if not settings:
        raise CannotRun("the configuration names no cell")

    # Keep row cells, not the endcap
    row_default = library.get("row", True)
    endcap = library.get("endcap")
    own = sorted(name for name, entry in settings.items()
                 if entry.get("row", row_default) and name != endcap)
    if not own:
        raise CannotRun("the configuration names no row cell")

    kit = library.get("abuts")
    if kit is None:
        return own, None
    if not isinstance(kit, list) or not all(isinstance(name, str) for name in kit):
        raise CannotRun("library.abuts must be a list of kit cell names")
    return own, sorted(set(kit))


# Report

def read_report(path, library):
    try:
        with open(path, encoding="utf-8") as handle:
            report = json.load(handle)
    except FileNotFoundError:
        raise CannotRun(f"{path}: not found; run signoff first")
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CannotRun(f"{path}: cannot read JSON ({error})")
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise CannotRun(f"{path}: no checks table")
    if report.get("name") != library:
        raise CannotRun(f"{path}: the report is of {report.get('name')!r}, not of {library}")

    check = report["checks"].get("abutment")
    if check is None:
        skipped = " (listed as not run)" if "abutment" in report.get("not_run", []) else ""
        raise CannotRun(f"{path}: no abutment check in the report{skipped}")
    if not isinstance(check, dict) or check.get("status") not in CHECK_STATES:
        raise CannotRun(f"abutment check has no known status: {check.get('status') if isinstance(check, dict) else check!r}")
    return report, check


def read_items(check):
    items = check.get("items")
    if not isinstance(items, list):
        raise CannotRun("abutment check has no item list")
    parsed = []
    for item in items:
        if not isinstance(item, dict) or not all(isinstance(item.get(key), str) for key in ("name", "status", "text")):
            raise CannotRun(f"cannot parse abutment item {item!r}")
        if item["status"] not in ITEM_STATES:
            raise CannotRun(f"abutment item {item['name']} has unknown status {item['status']!r}")
        pending = item.get("pending")
        if pending is not None and not isinstance(pending, str):
            raise CannotRun(f"abutment item {item['name']} has a pending reason that is no text")
        parsed.append((item["name"], item["status"], item["text"], pending))
    return sorted(parsed, key=lambda item: (item[0], item[1], item[2], item[3] or ""))


def read_notes(check):
    notes = check.get("notes", [])
    if not isinstance(notes, list) or not all(isinstance(note, str) for note in notes):
        raise CannotRun(f"cannot parse abutment notes {notes!r}")
    return sorted(notes)


def junction_counts(items, notes):
    """({row group: laid}, {row group: (laid, total)} from left-out notes)."""
    groups = {match.group(1) for name, *_ in items if (match := GROUP.match(name))}

    # Read the counts of passing row items
    laid = {}
    for name, status, text, _ in items:
        if name in groups and status == "pass":
            found = LAID_IN_ITEM.findall(text)
            if len(found) != 1:
                raise CannotRun(f"cannot read the junction count of item {name}: {text}")
            laid[name] = number(found[0])

    # Read the left-out notes
    left_out, laid_in_note = {}, {}
    for note in notes:
        if not JUNCTION_WORD.search(note):
            continue
        match = LEFT_OUT.search(note)
        if not match:
            raise CannotRun(f"cannot parse the note: {note}")
        group = match.group("group")
        if group is None:
            if len(groups) > 1:
                raise CannotRun(f"the note names no row group: {note}")
            group = next(iter(groups), "rows")
        count, total = number(match.group("laid")), number(match.group("total"))
        if count > total:
            raise CannotRun(f"the note lays more junctions than it wants: {note}")
        if count < total:
            left_out[group] = (count, total)
        laid_in_note[group] = count
        groups.add(group)

    # Cross-check the two counts
    for group, count in laid_in_note.items():
        if group in laid and laid[group] != count:
            raise CannotRun(f"item {group} states {laid[group]} junctions, its note {count}")
        laid[group] = count
    if len(groups) > 1:
        raise CannotRun(f"rows of several heights ({', '.join(sorted(groups))}); 2N^2 + 4NK + N counts one height")
    return laid, left_out


# Text

def wrapped(label, words):
    return textwrap.wrap(" ".join(words), width=100, initial_indent=f"  {label:<10}",
                         subsequent_indent=" " * 12, break_on_hyphens=False)


def judge(args, command):
    header = [
        f"Abutment report of {args.library}",
        "",
        f"report:         {args.report}",
    ]
    body, failures = [], []

    try:
        report, check = read_report(args.report, args.library)
        header.append(f"signoff:        {report.get('version', 'version not given')}")
        verdict = report.get("verdict")
        release = "yes" if report.get("release") else "no"
        header.append(f"verdict:        {'SIGNOFF ' + verdict if verdict else 'not given'} (release run: {release})")
        header.append(f"check status:   {check['status']}")

        library, entries = read_config(args.config, args.root)
        own, kit = laid_cells(library, entries)
        items = read_items(check)
        notes = read_notes(check)
        if check["status"] == "n/a":
            raise CannotRun(f"signoff found nothing to judge: {'; '.join(notes) or 'no reason given'}")
        if not items:
            raise CannotRun("the abutment check has no items")
        laid, left_out = junction_counts(items, notes)
    except CannotRun as error:
        header.append(f"command:        {command}")
        return header + ["", f"cannot run: {error}", "", f"ABUTMENT CANNOT RUN {args.library}: {error}"], 2

    header.append(f"configuration:  {args.config}")
    header.append(f"command:        {command}")

    # List the cells laid
    kit_count = DEFAULT_KIT_CELLS if kit is None else len(kit)
    body += ["", f"Cells laid (from {args.config}, because report.json names no cell)"]
    body += wrapped(f"own ({len(own)}):", own)
    if kit is None:
        body += wrapped(f"kit ({kit_count}):", ["signoff's default neighbours of the site,",
                                               "named by neither the configuration nor report.json"])
    else:
        body += wrapped(f"kit ({kit_count}):", kit)

    # Count the junctions
    wanted = wanted_junctions(len(own), kit_count)
    total_laid = sum(laid.values()) if laid else None
    body += ["", "Junctions",
             f"  laid:    {total_laid if total_laid is not None else 'not stated in report.json'}"
             + "".join(f" ({group})" for group in sorted(laid)),
             f"  wanted:  {wanted} (2N^2 + 4NK + N, N = {len(own)} own, K = {kit_count} kit)"]
    if total_laid is not None and total_laid > wanted:
        reason = (f"report.json lays {total_laid} junctions, more than the {wanted} that "
                  f"{args.config} asks for, so it was not made from this configuration")
        return header + body + ["", f"cannot run: {reason}", "", f"ABUTMENT CANNOT RUN {args.library}: {reason}"], 2

    # List items and notes
    body += ["", "Items"]
    for name, status, text, pending in items:
        body.append(f"  {status:<5} {name}: {text}" + (f" [open: {pending}]" if pending else ""))
        if status != "pass":
            failures.append(f"item {name} {'failed' if status == 'fail' else 'is an error'}")
    body += ["", "Notes"] + [f"  {note}" for note in notes or ["(none)"]]

    # Collect the failures
    if check["status"] != "pass" and not failures:
        failures.append(f"signoff gives the check status {check['status']}")
    for group, (count, total) in sorted(left_out.items()):
        failures.append(f"signoff left out {total - count} junctions of {group} ({count} of {total} laid)")
    if total_laid is not None and total_laid < wanted:
        failures.append(f"{total_laid} junctions laid, below the {wanted} wanted")

    passed = sum(1 for item in items if item[1] == "pass")
    if total_laid is None:
        counted = f"{wanted} junctions wanted, laid count not stated"
    else:
        counted = f"{total_laid} of {wanted} junctions laid"
    if failures:
        body += ["", "Failures"] + [f"  {failure}" for failure in failures]
        summary = f"ABUTMENT FAIL {args.library}: {passed} of {len(items)} items passed, {counted}"
        return header + body + ["", summary], 1
    return header + body + ["", f"ABUTMENT PASS {args.library}: {passed} of {len(items)} items passed, {counted}"], 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = common.parser("abutment", "Write the report of signoff's abutment check.", gds=False)
    parser.add_argument("--report", required=True, help="signoff's report, build/signoff/NAME/report.json")
    parser.add_argument("--config", help="signoff configuration (default signoff/LIBRARY.toml)")
    parser.add_argument("--root", default=".", help="project root for included files (default .)")
    args = parser.parse_args(argv)
    if args.config is None:
        args.config = os.path.join("signoff", f"{args.library}.toml")
    out, command = common.start("abutment", args, argv)
    cli.progress("abutment", f"reading {args.report} and {args.config}")

    # Report a crash as a check that cannot run before the traceback, because exit 1 would read as a failed item
    try:
        lines, status = judge(args, command)
    except Exception as error:
        reason = f"the report reader crashed ({error!r})"
        lines = [f"Abutment report of {args.library}", "", f"report:         {args.report}",
                 f"command:        {command}", "", f"cannot run: {reason}", "",
                 f"ABUTMENT CANNOT RUN {args.library}: {reason}"]
        common.write_text(out, "\n".join(lines) + "\n")
        raise

    common.write_text(out, "\n".join(lines) + "\n")
    cli.progress("abutment", f"{lines[-1]} -> {out}")
    return status


if __name__ == "__main__":
    cli.main_guard(main)
