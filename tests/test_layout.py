"""Layout primitives"""

import pytest

from lullgate import table as rule_table
from lullgate.layout import Cell, LayoutError


@pytest.fixture(scope="module")
def table():
    return rule_table.load()


def test_template_follows_the_table(table):
    cell = Cell("probe", table, 4)
    cell.template()
    assert cell.region("prBoundary.boundary").bbox().to_s() == "(0,0;1920,3780)"
    rails = cell.region("Metal1")
    assert rails.bbox().to_s() == "(0,-220;1920,4000)"
    assert cell.region("NWell").bbox().bottom == 1750
    assert sorted({edge for polygon in cell.region("pSD").each() for edge in (polygon.bbox().bottom, polygon.bbox().top)}) == [-180, 180, 1760, 3600]


@pytest.mark.parametrize("box", [(0.335, 1.0, 0.625, 1.21), (0.375, 1.0, 0.585, 1.29)])
def test_pin_lands_on_a_track(table, box):
    cell = Cell("probe", table, 4)
    assert cell.track_pin("A", *box) == pytest.approx(0.48)


@pytest.mark.parametrize("box", [(0.340, 1.0, 0.625, 1.21), (0.335, 1.0, 0.625, 1.205), (0.38, 1.0, 0.585, 1.29), (0.5, 1.0, 0.9, 1.3)])
def test_pin_just_off_a_track_is_refused(table, box):
    cell = Cell("probe", table, 4)
    with pytest.raises(LayoutError, match="covers no track"):
        cell.track_pin("A", *box)


def test_off_grid_shape_is_refused(table):
    cell = Cell("probe", table, 4)
    with pytest.raises(LayoutError, match="off the"):
        cell.metal(0.1, 0.1, 0.4023, 0.4)


def test_c_element_with_an_undrawn_finger_count_is_refused(table):
    from lullgate import celement
    with pytest.raises(ValueError, match="3 fingers"):
        celement.draw("probe", table, 10, ("A", "B"), 3, 1.0)
