#!/usr/bin/env python3
"""TH22_2 layout generator"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from lullgate import celement  # noqa: E402
from lullgate import table as rule_table  # noqa: E402
from lullgate.layout import command  # noqa: E402

NAME = "TH22_2"
SITES = 9
INPUTS = ("A", "B")
FINGERS = 2
KEEPER_L = 1.00


def draw(table):
    return celement.draw(NAME, table, SITES, INPUTS, FINGERS, KEEPER_L)


if __name__ == "__main__":
    rule_table.main_guard(lambda: command(NAME, draw))
