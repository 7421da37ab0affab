import klayout.db as db
import pytest

from slant.layout.mim import mim_capacitor
from slant.sizes import MimSizes, SizeError
from slant.tech import LAYERS, RuleError, value

from conftest import Shapes, closed_ring

SIZES = [(1.0, 1.0), (2.0, 2.0), (22.0, 22.0), (3.505, 40.0)]


def dbu(x):
    return round(x / 0.001)


def box_region(box):
    return db.Region(db.Box(dbu(box.x0), dbu(box.y0), dbu(box.x1), dbu(box.y1)))


@pytest.mark.parametrize("width, length", SIZES)
def test_capm_is_the_asked_size(layout, width, length):
    canvas, plan = mim_capacitor(layout, width, length)
    shapes = Shapes(canvas)
    polygons = list(shapes["capm"].each())
    assert len(polygons) == 1 and polygons[0].is_box()
    assert shapes.um(polygons[0].bbox()) == pytest.approx((0.0, 0.0, width, length))
    assert (plan.capm.width, plan.capm.height) == pytest.approx((width, length))


@pytest.mark.parametrize("width, length", SIZES)
def test_bottom_plate(layout, width, length):
    canvas, plan = mim_capacitor(layout, width, length)
    shapes = Shapes(canvas)
    capm, met3, met2, via2 = shapes["capm"], shapes["met3"], shapes["met2"], shapes["via2"]
    assert met3.enclosing_check(capm, dbu(value("capm.3"))).is_empty()
    assert (capm - met3).is_empty()

    # met2 frame of the met3 outline, joined to it by via2 on every side
    assert closed_ring(met2)
    assert shapes.um(met2.bbox()) == shapes.um(met3.bbox()) == pytest.approx(
        (plan.frame.x0, plan.frame.y0, plan.frame.x1, plan.frame.y1))
    assert (via2 - (met2 & met3)).is_empty()
    box = capm.bbox()
    centres = [cut.bbox().center() for cut in via2.each()]
    assert any(point.x < box.left for point in centres) and any(point.x > box.right for point in centres)
    assert any(point.y < box.bottom for point in centres) and any(point.y > box.top for point in centres)


@pytest.mark.parametrize("width, length", SIZES)
def test_via2_clear_of_capm(layout, width, length):
    shapes = Shapes(mim_capacitor(layout, width, length)[0])
    capm, via2 = shapes["capm"], shapes["via2"]
    assert (capm & via2).is_empty()
    assert capm.separation_check(via2, dbu(value("capm.8"))).is_empty()

    # Magic measures from the cut grown by via2.4
    assert capm.separation_check(via2, dbu(value("capm.8") + value("via2.4"))).is_empty()


@pytest.mark.parametrize("width, length", SIZES)
def test_top_plate(layout, width, length):
    canvas, plan = mim_capacitor(layout, width, length)
    shapes = Shapes(canvas)
    capm, via3, met4 = shapes["capm"], shapes["via3"], shapes["met4"]
    assert via3.count() >= 4
    assert (via3 - capm).is_empty()
    assert capm.enclosing_check(via3, dbu(value("capm.4"))).is_empty()
    assert met4.enclosing_check(via3, dbu(value("m4.3"))).is_empty()
    assert (met4 - capm).is_empty()
    assert shapes.um(met4.bbox()) == pytest.approx((plan.top.x0, plan.top.y0, plan.top.x1, plan.top.y1))


def test_pins(layout):
    canvas, plan = mim_capacitor(layout, 22.0, 22.0)
    shapes = Shapes(canvas)
    assert shapes.labels() == ["BOT", "TOP"]
    for metal, net in (("met4", "TOP"), ("met2", "BOT")):
        pin = shapes[f"{metal}.pin"]
        assert not pin.is_empty() and (pin - shapes[metal]).is_empty()
        label = next(canvas.cell.begin_shapes_rec(layout.layer(*LAYERS[f"{metal}.label"])).each()).shape()
        assert label.text_string == net
        assert pin.bbox().contains(label.text_pos)
    assert (box_region(plan.top) - shapes["met4.pin"]).is_empty()


@pytest.mark.parametrize("width, length, rule", [
    (0.995, 5.0, "capm.1"),
    (5.0, 0.5, "capm.1"),
    (40.005, 40.005, "capm.6"),
])
def test_refused_by_rule(layout, width, length, rule):
    with pytest.raises(RuleError, match=rule.replace(".", r"\.")):
        mim_capacitor(layout, width, length)
    assert layout.cells() == 0


def test_long_and_narrow_allowed():
    MimSizes(40.0, 40.0)
    MimSizes(60.0, 40.0)
    MimSizes(1.0, 80.0)


@pytest.mark.parametrize("width", [2.001, "2", None, True, float("nan")])
def test_refused_size(layout, width):
    with pytest.raises(SizeError):
        mim_capacitor(layout, width, 2.0)
    assert layout.cells() == 0
