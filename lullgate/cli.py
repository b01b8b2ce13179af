"""Command line of the lullgate tools"""

import argparse
import sys
import traceback

CLEAN, VIOLATION, CANNOT_RUN = 0, 1, 2


class CannotRun(Exception):
    """An input, a tool or a run that a command cannot use. The message names the cause in one line."""

    # Show the message bare, also in subclasses that are KeyErrors
    __str__ = Exception.__str__


def parser(module, description):
    """An argument parser whose usage names the command as it is typed."""
    return argparse.ArgumentParser(prog=f"python3 -m {module}", description=description)


def progress(tool, message):
    print(f"{tool}: {message}", file=sys.stderr, flush=True)


def one_line(error):
    return " ".join(str(error).split()) or type(error).__name__


def main_guard(function, *arguments):
    """Run an entry point and exit with its status (None is CLEAN).

    A known error prints "error: <cause>" and exits CANNOT_RUN. Any other exception is a crash,
    so it prints its traceback first and also exits CANNOT_RUN, because VIOLATION means a finding.
    """
    try:
        status = function(*arguments)
    except CannotRun as error:
        print(f"error: {one_line(error)}", file=sys.stderr, flush=True)
        sys.exit(CANNOT_RUN)
    except Exception as error:
        traceback.print_exc()
        print(f"error: crashed: {one_line(error)}", file=sys.stderr, flush=True)
        sys.exit(CANNOT_RUN)
    sys.exit(status or CLEAN)
