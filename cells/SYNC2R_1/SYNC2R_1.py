#!/usr/bin/env python3
"""SYNC2R_1 layout generator"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from lullgate import flop  # noqa: E402
from lullgate import table as rule_table  # noqa: E402
from lullgate.layout import command  # noqa: E402

NAME = "SYNC2R_1"


if __name__ == "__main__":
    rule_table.main_guard(lambda: command(NAME, lambda table: flop.draw(NAME, table, data="D", output="Q")))
