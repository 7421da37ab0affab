import pytest

from slant.layout.shield import ground_shield, under
from slant.sizes import ShieldSizes, SpiralSizes
from slant.tech import RuleError

from conftest import Shapes


@pytest.mark.parametrize("layer, strip, slot", [("li", 2.0, 0.5), ("poly", 0.15, 0.21), ("li", 0.17, 0.17)])
def test_one_piece_without_holes(layout, layer, strip, slot):
    canvas, built = ground_shield(layout, layer=layer, strip_width=strip, slot_width=slot, outer_size=40.0, rim_width=1.0)
    shapes = Shapes(canvas)
    for name in (layer, "met1"):
        pieces = list(shapes[name].each())
        assert len(pieces) == 1 and pieces[0].holes() == 0, name
    assert shapes.labels() == ["VSS"]
    assert len(built.strips) % 4 == 0 and len(built.strips) >= 8


def test_strips_cross_no_diagonal_and_keep_their_slot(layout):
    canvas, built = ground_shield(layout, outer_size=60.0)
    slot = built.sizes.slot_width
    for box in built.strips:
        nearest = max(abs(box.x0), abs(box.x1)) if box.height > box.width else max(abs(box.y0), abs(box.y1))
        inner = min(abs(box.y0), abs(box.y1)) if box.height > box.width else min(abs(box.x0), abs(box.x1))
        assert inner >= nearest + slot - 1e-9


def test_rim_is_open_at_one_corner(layout):
    canvas, built = ground_shield(layout, outer_size=60.0)
    left, bottom = built.rim[3], built.rim[2]
    assert left.y0 - bottom.y1 == pytest.approx(built.sizes.slot_width)


def test_poly_rim_is_contacted_up_to_met1(layout):
    canvas, _ = ground_shield(layout, layer="poly", outer_size=40.0)
    shapes = Shapes(canvas)
    for layer in ("licon", "mcon"):
        assert shapes[layer].count() > 4
    assert (shapes["licon"] - shapes["poly"]).is_empty()
    assert (shapes["licon"] - shapes["npc"]).is_empty()


def test_under_a_spiral_reaches_past_its_outer_turn():
    spiral = SpiralSizes(3, 34.0, 2.0, 230.0)
    sizes = under(spiral, 5.0, layer="li", strip_width=2.0, slot_width=0.5)
    assert sizes.outer_size == pytest.approx(spiral.outer_diameter + 10.0)


def test_too_small_for_two_strips_is_refused(layout):
    ShieldSizes("li", 2.0, 0.5, 15.0)
    with pytest.raises(RuleError, match=r"slant\.shield\.1"):
        ground_shield(layout, strip_width=2.0, slot_width=0.5, outer_size=14.99)
