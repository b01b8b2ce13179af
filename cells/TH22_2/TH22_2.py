#!/usr/bin/env python3
"""TH22_2 layout generator"""

from lullgate import celement
from lullgate import table as rule_table
from lullgate.layout import command

NAME = "TH22_2"
SITES = 9
INPUTS = ("A", "B")
FINGERS = 2
KEEPER_L = 1.00


def draw(table):
    return celement.draw(NAME, table, SITES, INPUTS, FINGERS, KEEPER_L)


if __name__ == "__main__":
    rule_table.main_guard(lambda: command(NAME, draw))
