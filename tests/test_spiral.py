import math

import klayout.db as db
import pytest

from slant.layout.spiral import minimum_inner_diameter, octagonal_spiral, plan
from slant.sizes import SpiralSizes
from slant.tech import RuleError

from conftest import Shapes

SIZES = [
    dict(turns=1, width=10.0, spacing=2.0, inner_diameter=100.0, lead_length=5.0),
    dict(turns=2, width=20.0, spacing=2.0, inner_diameter=200.0, lead_length=10.0),
    dict(turns=3, width=34.0, spacing=2.0, inner_diameter=230.0, lead_length=10.0),
    dict(turns=4, width=7.3, spacing=1.7, inner_diameter=150.0, lead_length=3.0),
]


def edges_on_grid_at_45(region, dbu):
    for polygon in region.each():
        for edge in polygon.each_edge():
            dx, dy = abs(edge.dx()), abs(edge.dy())
            if not (dx == 0 or dy == 0 or dx == dy):
                return False
        for point in polygon.each_point_hull():
            if point.x % 5 or point.y % 5:
                return False
    return True


@pytest.mark.parametrize("sizes", SIZES, ids=lambda sizes: f"{sizes['turns']}turns")
def test_grid_angles_and_symmetry(layout, sizes):
    canvas, built = octagonal_spiral(layout, **sizes)
    shapes = Shapes(canvas)
    metal = shapes["met5"] + shapes["met4"]
    for layer in ("met5", "met4", "met3", "inductor"):
        assert edges_on_grid_at_45(shapes[layer], layout.dbu), layer
    mirrored = metal.transformed(db.Trans(db.Trans.M90))
    assert (mirrored ^ metal).is_empty()
    assert shapes.labels() == ["CT", "OUTN", "OUTP"]


@pytest.mark.parametrize("sizes", SIZES, ids=lambda sizes: f"{sizes['turns']}turns")
def test_centre_line_lies_on_its_drawn_layer(layout, sizes):
    canvas, built = octagonal_spiral(layout, **sizes)
    shapes = Shapes(canvas)
    drawn = {layer: shapes[layer] for layer in ("met3", "met4", "met5")}
    scale = 1 / layout.dbu
    segments = built.halves["p"] + built.halves["n"] + built.ct_lead
    for segment in segments:
        (x0, y0), (x1, y1) = segment.start, segment.end
        for step in range(1, 20):
            share = step / 20
            point = db.Point(round((x0 + share * (x1 - x0)) * scale), round((y0 + share * (y1 - y0)) * scale))
            assert any(polygon.inside(point) for polygon in drawn[segment.layer].each()), (segment, share)
    halves = [sum(segment.length for segment in built.halves[half]) for half in ("p", "n")]
    assert halves[0] == pytest.approx(halves[1], abs=1e-6)


def test_crossovers_alternate_and_the_tap_leaves_on_the_free_side():
    built = plan(SpiralSizes(turns=4, width=10.0, spacing=2.0, inner_diameter=150.0))
    assert built.crossovers == [(1, 1), (2, -1), (3, 1)]
    assert built.ct_side == -1 and built.ct_layer == "met3"
    assert plan(SpiralSizes(3, 10.0, 2.0, 150.0)).ct_side == 1
    assert plan(SpiralSizes(2, 10.0, 2.0, 150.0)).ct_layer == "met5"


def test_marker_covers_the_coil_and_terminals_sit_outside_it(layout):
    canvas, built = octagonal_spiral(layout, **SIZES[2])
    shapes = Shapes(canvas)
    marker = shapes["inductor"]
    assert (shapes["met4"] - marker).is_empty()
    for layer in ("inductor.term1", "inductor.term2", "inductor.term3"):
        terminal = shapes[layer]
        assert terminal.count() == 1
        assert (terminal & marker).is_empty()
        assert terminal.interacting(marker).count() == 1


def test_every_underpass_end_carries_via4(layout):
    canvas, built = octagonal_spiral(layout, **SIZES[3])
    shapes = Shapes(canvas)
    scale = 1 / layout.dbu
    ends = db.Region([db.Box(round(end.x0 * scale), round(end.y0 * scale), round(end.x1 * scale), round(end.y1 * scale))
                      for end in built.underpass_ends() + [built.ct_pad()]])
    assert ends.count() == 2 * len(built.crossovers) + 1
    assert ends.not_interacting(shapes["via4"]).is_empty()
    crossings = (shapes["met4"] & shapes["met5"]).merged().not_interacting(ends)
    assert crossings.count() == len(built.crossovers)
    assert crossings.interacting(shapes["via4"]).is_empty()


def test_inner_diameter_just_under_the_least_is_refused():
    least = minimum_inner_diameter(3, 34.0, 2.0)
    plan(SpiralSizes(3, 34.0, 2.0, least))
    with pytest.raises(RuleError, match=r"slant\.spiral\.3"):
        plan(SpiralSizes(3, 34.0, 2.0, round(least - 0.01, 2)))
    with pytest.raises(RuleError, match=r"slant\.spiral\.3"):
        octagonal_spiral(None, turns=2, width=20.0, spacing=2.0, inner_diameter=40.0)


def test_refused_before_drawing(layout):
    with pytest.raises(RuleError, match=r"slant\.spiral\.1"):
        octagonal_spiral(layout, turns=0)
    with pytest.raises(RuleError, match=r"m5\.1"):
        octagonal_spiral(layout, width=1.5)
    assert layout.cells() == 0


def test_diagonal_width_and_spacing_are_never_under_drawn(layout):
    sizes = dict(turns=3, width=1.6, spacing=1.6, inner_diameter=minimum_inner_diameter(3, 1.6, 1.6), lead_length=1.6)
    canvas, built = octagonal_spiral(layout, **sizes)
    metal = Shapes(canvas)["met5"]
    scale = 1 / layout.dbu
    assert metal.width_check(round(1.6 * scale), metrics=db.Metrics.Euclidian).is_empty()
    assert metal.space_check(round(1.6 * scale), metrics=db.Metrics.Euclidian).is_empty()
    assert not math.isnan(built.window)
