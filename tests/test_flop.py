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


def test_real_table_draws_every_cell(table):
    for name, data, output, count in (("SYNC2R_1", "D", "Q", 2), ("SYNC3R_1", "D", "Q", 3), ("RSTSYNC_1", "VDD", "RESET_B_SYNC", 2)):
        print(f"drawing {name} with {count} stages")
        cell = flop.draw(name, table, data, output, count)
        assert not cell.region("Metal2").is_empty()


def test_third_stage_widens_the_cell(table):
    two, three = (flop.draw("SYNC", table, "D", "Q", count) for count in (2, 3))
    print(f"two stages {two.sites} sites, three stages {three.sites} sites")
    assert two.height == three.height and three.sites > two.sites
    assert len(three.nodes) > len(two.nodes)


@pytest.mark.parametrize("count", [1, 4, "3", None])
def test_stage_count_past_the_generator_is_refused(table, count):
    print(f"count = {count!r}")
    with pytest.raises(LayoutError, match="stages, where the generator draws 2 to 3"):
        flop.draw("SYNC3R_1", table, "D", "Q", count)


def test_metal_space_just_past_the_rows_is_refused(table):
    gap = tightest_gap(table)

    # A wider Metal1 space also lowers the NMOS, which the rows refuse first
    with pytest.raises(LayoutError, match="under the least"):
        flop.Geometry(Overridden(table, M1_b=round(gap + 0.005, 3)))


@pytest.mark.parametrize("space, refused", [(0.24, False), (0.245, True)])
def test_line_space_just_past_the_rows_is_refused(table, space, refused):
    print(f"Mn_b = {space}, so the ck and ckb landings come {space - 0.21:.3f} um nearer the contact rows")
    if refused:
        with pytest.raises(LayoutError, match="ck landing above the NMOS contacts is 0.175 um, under the 0.18 um Metal1 space"):
            flop.Geometry(Overridden(table, Mn_b=space))
    else:
        assert tightest_gap(Overridden(table, Mn_b=space)) == pytest.approx(0.18)


def test_larger_metal_area_is_refused(table):
    with pytest.raises(LayoutError, match="um2"):
        flop.draw("SYNC2R_1", Overridden(table, M1_d=0.5), "D", "Q")


def test_larger_via_space_is_refused(table):
    with pytest.raises(LayoutError, match="Via1 closer"):
        flop.draw("SYNC2R_1", Overridden(table, V1_b=1.0), "D", "Q")


def test_unknown_data_input_is_refused(table):
    with pytest.raises(LayoutError, match="neither D nor VDD"):
        flop.draw("SYNC2R_1", table, "nokit", "Q")


@pytest.mark.parametrize("constant, value, words", [
    ("RESET", (-0.42, 0.64), "RESET[0] = -0.42 um is not a device width: it must be at least Act_a = 0.15 um"),
    ("RESET", (0.0, 0.64), "RESET[0] = 0.0 um is not a device width"),
    ("RESET", (0.42, 0.145), "RESET[1] = 0.145 um is not a device width: it must be at least Act_a = 0.15 um"),
    ("STAGES", ({"pass": (0.55, 0.84), "hold": (0.145, 0.84), "nand": (0.74, 1.12), "nor": (0.74, 1.12)},)
     + flop.STAGES[1:], "STAGES[0]['hold'][0] = 0.145 um is not a device width"),
])
def test_device_width_is_refused(table, monkeypatch, constant, value, words):
    monkeypatch.setattr(flop, constant, value)
    print(f"{constant} = {value}")
    with pytest.raises(LayoutError) as error:
        flop.draw("SYNC2R_1", table, "D", "Q")
    assert str(error.value).startswith(f"SYNC2R_1: {words}"), str(error.value)


def test_widths_name_every_device():
    names = flop.widths()
    assert names["CLOCK[0]"] == 0.74 and names["STAGES[1]['nor'][1]"] == 0.64
    assert len(names) == 2 * (5 + sum(len(stage) for stage in flop.STAGES))
