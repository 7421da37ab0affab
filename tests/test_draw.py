import pytest

from conftest import Shapes
from slant.layout.draw import Box, Canvas, contact_column, stack_fits
from slant.tech import value


@pytest.mark.parametrize("first, last", [(0.42, 3.5), (3.5, 6.5), (6.5, 10.0)])
def test_contact_column_li_covers_every_cut(layout, first, last):
    """The licon and mcon arrays are centred on different pitches, which left mcon ends bare at 5.04 um."""
    canvas = Canvas(layout, "columns")
    widths = [round(first + 0.01 * step, 2) for step in range(round((last - first) / 0.01) + 1)]
    for index, width in enumerate(widths):
        contact_column(canvas, index * 1.0, 0.0, width, 0.0, width, 0.26)
    shapes = Shapes(canvas)
    dbu = layout.dbu
    assert (shapes["mcon"] - shapes["li"]).is_empty()
    assert (shapes["licon"].sized(0, round(value("li.5") / dbu)) - shapes["li"]).is_empty()
    assert shapes["li"].count() == len(widths)


@pytest.mark.parametrize("height, fits", [(0.37, False), (0.38, True)])
def test_stack_fits_the_widest_cut_level(height, fits):
    # met2 to met4: via3 of 0.2 um with 0.09 um of met3 on each side is the widest level
    assert stack_fits(Box(0, 0, 5, height), "met2", "met4") is fits
