#!/usr/bin/env python3
"""SYNC3R_1 layout generator"""

from lullgate import flop
from lullgate import table as rule_table
from lullgate.layout import command

NAME = "SYNC3R_1"


if __name__ == "__main__":
    rule_table.main_guard(lambda: command(NAME, lambda table: flop.draw(NAME, table, data="D", output="Q", count=3)))
