import pytest

from slant.layout.draw import Box
from slant.layout.guard_ring import guard_ring
from slant.sizes import SizeError
from slant.tech import RuleError

from conftest import Shapes, closed_ring

INNER = Box(0.0, 0.0, 10.0, 6.0)


@pytest.mark.parametrize("kind, net", [("p", "VSS"), ("n", "VDD")])
def test_closed_on_every_layer(layout, kind, net):
    shapes = Shapes(guard_ring(layout, INNER, kind, 0.5))
    layers = ["tap", "li", "met1", "psdm" if kind == "p" else "nsdm"] + (["nwell"] if kind == "n" else [])
    for layer in layers:
        assert closed_ring(shapes[layer]), layer
    assert shapes.labels() == [net]


def test_contacts_all_round(layout):
    shapes = Shapes(guard_ring(layout, INNER, "p", 0.5))
    dbu = layout.dbu
    for layer in ("licon", "mcon"):
        cuts = list(shapes[layer].each())
        xs = [cut.bbox().center().x * dbu for cut in cuts]
        ys = [cut.bbox().center().y * dbu for cut in cuts]
        assert min(xs) < INNER.x0 and max(xs) > INNER.x1
        assert min(ys) < INNER.y0 and max(ys) > INNER.y1
        assert (shapes[layer] & shapes["tap"]).area() == shapes[layer].area()


def test_clear_inside(layout):
    shapes = Shapes(guard_ring(layout, INNER, "n", 0.5))
    hole = list(shapes["tap"].each())[0]
    assert hole.bbox().width() * layout.dbu == pytest.approx(11.0)


def test_refused(layout):
    with pytest.raises(RuleError, match=r"slant\.ring\.1"):
        guard_ring(layout, INNER, "p", 0.2)
    with pytest.raises(SizeError):
        guard_ring(layout, INNER, "q", 0.5)
    with pytest.raises(SizeError):
        guard_ring(layout, INNER, "p", "wide")
