"""Synchroniser layout generator"""

import pytest

from lullgate import flop
from lullgate import table as rule_table
from lullgate.layout import LayoutError


class Overridden:
    """The real table with some kit rules replaced."""

    def __init__(self, table, **rules):
        self.table, self.rules = table, rules

    def kit(self, rule):
        return self.rules.get(rule, self.table.kit(rule))

    def __getattr__(self, name):
        return getattr(self.table, name)


@pytest.fixture(scope="module")
def table():
    return rule_table.load()


def tightest_gap(table):
    geometry = flop.Geometry(table)
    contact, lines = geometry.contact, geometry.lines
    return min(lines["ck"] - geometry.short - (geometry.n0 + contact / 2),
               geometry.p2 - contact / 2 - (lines["ckb"] + geometry.short),
               geometry.middle - geometry.clock_low - contact,
               lines["reset"] - geometry.short - (geometry.low + contact / 2),
               geometry.high - contact / 2 - (lines["rst"] + geometry.short))


def test_real_table_draws_both_cells(table):
    for name, data, output in (("SYNC2R_1", "D", "Q"), ("RSTSYNC_1", "VDD", "RESET_B_SYNC")):
        print(f"drawing {name}")
        cell = flop.draw(name, table, data, output)
        assert not cell.region("Metal2").is_empty()


def test_metal_space_just_past_the_rows_is_refused(table):
    gap = tightest_gap(table)
    with pytest.raises(LayoutError, match="under the .* Metal1 space"):
        flop.Geometry(Overridden(table, M1_b=round(gap + 0.005, 3)))


def test_larger_metal_area_is_refused(table):
    with pytest.raises(LayoutError, match="um2"):
        flop.draw("SYNC2R_1", Overridden(table, M1_d=0.5), "D", "Q")


def test_larger_via_space_is_refused(table):
    with pytest.raises(LayoutError, match="Via1 closer"):
        flop.draw("SYNC2R_1", Overridden(table, V1_b=1.0), "D", "Q")


def test_unknown_data_input_is_refused(table):
    with pytest.raises(LayoutError, match="neither D nor VDD"):
        flop.draw("SYNC2R_1", table, "nokit", "Q")
