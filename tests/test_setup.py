"""Set-up targets of the Makefile"""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
TREE = ("Makefile", "mk", "scripts", ".ci", "requirements.txt", "pyproject.toml", "README.md", "block", "cells", "lullgate",
        "rules", "lef", "lib")


def environment():
    # Drop the settings of an outer make, which runs these tests in make test
    return {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}


def copy_tree(folder):
    for name in TREE:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, folder / name)
    return folder


def make(folder, *arguments):
    print("make", " ".join(arguments))
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=folder, capture_output=True, text=True,
                          env=environment(), timeout=120)


def stamp(folder, *names, age=0):
    for name in names:
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.touch()
        seconds = 1_700_000_000 - age
        os.utime(path, (seconds, seconds))


# venv
def test_make_installs_the_venv_before_any_step(tmp_path):
    run = make(copy_tree(tmp_path), "-n")
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines[:4] == ["python3 -m venv .venv",
                         ".venv/bin/python -m pip install --progress-bar off -r requirements.txt",
                         ".venv/bin/python -m pip install --progress-bar off --no-deps -e .",
                         "touch .venv/installed"]
    assert lines[4].startswith(".venv/bin/python -m lullgate.table")


def test_make_and_make_test_stop_when_the_venv_fails(tmp_path):
    folder = copy_tree(tmp_path)
    for goal in ("all", "test"):
        run = make(folder, goal, "HOST_PYTHON=false")
        assert run.returncode != 0, goal
        assert run.stdout.splitlines() == ["false -m venv .venv"], goal
        assert not (folder / ".venv/installed").exists() and not (folder / "build").exists()


def test_second_make_installs_nothing(tmp_path):
    folder = copy_tree(tmp_path)
    stamp(folder, "requirements.txt", "pyproject.toml", age=100)
    stamp(folder, ".venv/installed")
    run = make(folder, "venv")
    assert run.returncode == 0, run.stderr
    assert "pip" not in run.stdout and "venv" not in run.stdout.replace("'venv'", "")


def test_changed_requirements_install_again(tmp_path):
    folder = copy_tree(tmp_path)
    for newer in ("requirements.txt", "pyproject.toml"):
        stamp(folder, "requirements.txt", "pyproject.toml", age=100)
        stamp(folder, ".venv/installed", age=50)
        stamp(folder, newer)
        run = make(folder, "-n", "venv")
        assert "pip install --progress-bar off -r requirements.txt" in run.stdout, newer


def test_given_python_needs_no_venv(tmp_path):
    folder = copy_tree(tmp_path)
    run = make(folder, "-n", f"PYTHON={sys.executable}", "HOST_PYTHON=false")
    assert run.returncode == 0, run.stderr
    assert run.stdout.startswith(f"{sys.executable} -m lullgate.table")
    run = make(folder, "test", "PYTHON=false", "HOST_PYTHON=false")
    assert run.stdout.splitlines()[0] == "rm -f build/stage-times.txt"
    assert not (folder / ".venv").exists()


def test_ci_installs_through_make_venv():
    script = (ROOT / ".ci/run").read_text()
    assert "make --no-print-directory venv" in script
    assert "pip install" not in script and "-m venv" not in script


# help
def test_help_lists_every_target_of_the_readme_once(tmp_path):
    readme = set(re.findall(r"`(make(?: [a-z-]+)?)`", (ROOT / "README.md").read_text()))
    run = make(copy_tree(tmp_path), "-s", "help")
    assert run.returncode == 0, run.stderr
    listed = []
    for line in run.stdout.splitlines():
        match = re.match(r"(make(?: [a-z-]+)?)  +\S", line)
        assert match, f"not a target line: {line}"
        listed.append(match.group(1))
    print("help lists", ", ".join(listed))
    assert len(listed) == len(set(listed))
    assert set(listed) == readme


# Stage times
def fake_ci_tree(folder):
    copy_tree(folder)
    stamp(folder, "requirements.txt", "pyproject.toml", age=100)
    stamp(folder, ".venv/installed")
    (folder / ".venv/bin").mkdir(parents=True)
    for name in ("python", "python3"):
        (folder / ".venv/bin" / name).write_text(f"#!/bin/sh\nexec {sys.executable} \"$@\"\n")
        (folder / ".venv/bin" / name).chmod(0o755)

    # Make the build stage fail at once, because only the stage table is judged here
    real_make = shutil.which("make")
    wrapper = folder / ".venv/bin/make"
    wrapper.write_text(f"#!/bin/sh\nexec {real_make} PYTHON=false \"$@\"\n")
    wrapper.chmod(0o755)
    return folder


def stage_rows(folder):
    return [line.split()[0] for line in (folder / "build/stage-times.txt").read_text().splitlines()]


def test_failed_make_test_leaves_no_old_rows(tmp_path):
    folder = copy_tree(tmp_path)
    (folder / "build").mkdir()
    (folder / "build/stage-times.txt").write_text("build 1.000 1.000 0\nunit 2.000 2.000 1\n")
    for attempt in (1, 2):
        run = make(folder, "test", "PYTHON=false")
        assert run.returncode != 0, attempt
        rows = (folder / "build/stage-times.txt").read_text().splitlines()
        print("stage rows", rows)
        assert len(rows) == 1 and rows[0].startswith("build ") and not rows[0].endswith(" 0")


def test_ci_keeps_its_install_row_before_a_fresh_table(tmp_path):
    folder = fake_ci_tree(tmp_path)
    (folder / "build").mkdir()
    (folder / "build/stage-times.txt").write_text("signoff 9.000 9.000 0\n")
    run = subprocess.run(["bash", ".ci/run"], cwd=folder, capture_output=True, text=True, env=environment(),
                         timeout=300, stdin=subprocess.DEVNULL)
    print(run.stdout[-2000:])
    assert run.returncode != 0
    assert stage_rows(folder) == ["install", "build"]
    assert "== stage times (build/stage-times.txt)" in run.stdout
    assert re.search(r"^install +[0-9.]+ +[0-9.]+ +0$", run.stdout, re.MULTILINE)
    assert re.search(r"^build +[0-9.]+ +[0-9.]+ +[1-9][0-9]*$", run.stdout, re.MULTILINE)
