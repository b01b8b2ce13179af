#!/usr/bin/env python3
"""RSTSYNC_1 layout generator"""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from lullgate import flop  # noqa: E402
from lullgate import table as rule_table  # noqa: E402

NAME = "RSTSYNC_1"


def main():
    parser = argparse.ArgumentParser(description=f"Draw {NAME} from the rule table")
    parser.add_argument("--table", default="rules/sg13g2_ncl.yaml")
    parser.add_argument("--gds", default=f"build/gds/{NAME}.gds")
    parser.add_argument("--nodes", default=f"build/cells/{NAME}.nodes.yaml")
    arguments = parser.parse_args()
    cell = flop.draw(NAME, rule_table.load(arguments.table), data="VDD", output="RESET_B_SYNC")
    cell.write(arguments.gds, arguments.nodes)
    print(f"{NAME}: wrote {arguments.gds} and {arguments.nodes} ({cell.sites} sites)", file=sys.stderr)


if __name__ == "__main__":
    rule_table.main_guard(main)
