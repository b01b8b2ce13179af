#!/usr/bin/env python3
"""TH33_1 layout generator"""

from lullgate import celement
from lullgate import table as rule_table
from lullgate.layout import command

NAME = "TH33_1"
SITES = 10
INPUTS = ("A", "B", "C")
FINGERS = 1
KEEPER_L = 1.50


def draw(table):
    return celement.draw(NAME, table, SITES, INPUTS, FINGERS, KEEPER_L)


if __name__ == "__main__":
    rule_table.main_guard(lambda: command(NAME, draw))
