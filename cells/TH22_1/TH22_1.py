#!/usr/bin/env python3
"""TH22_1 layout generator"""

from lullgate import celement
from lullgate import table as rule_table
from lullgate.layout import command

NAME = "TH22_1"
SITES = 8
INPUTS = ("A", "B")
FINGERS = 1
KEEPER_L = 1.00


def draw(table):
    return celement.draw(NAME, table, SITES, INPUTS, FINGERS, KEEPER_L)


if __name__ == "__main__":
    rule_table.main_guard(lambda: command(NAME, draw))
