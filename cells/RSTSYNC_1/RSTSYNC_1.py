#!/usr/bin/env python3
"""RSTSYNC_1 layout generator"""

from lullgate import flop
from lullgate import table as rule_table
from lullgate.layout import command

NAME = "RSTSYNC_1"


if __name__ == "__main__":
    rule_table.main_guard(lambda: command(NAME, lambda table: flop.draw(NAME, table, data="VDD", output="RESET_B_SYNC")))
