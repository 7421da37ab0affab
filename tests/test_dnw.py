import inspect

import klayout.db as db
import pytest

from slant.layout.dnw import dnw_nmos, pair_in_dnw
from slant.layout.draw import Box, Canvas
from slant.layout.guard_ring import ring_sides
from slant.layout.pair import cross_coupled_pair
from slant.sizes import DNW_MARGIN, DNW_RING, DNW_TIE, DnwSizes, SizeError
from slant.tech import RuleError, value

from conftest import Shapes, closed_ring


def um(layout, x):
    return round(x / layout.dbu)


def region(layout, box):
    return db.Region(db.Box(um(layout, box.x0), um(layout, box.y0), um(layout, box.x1), um(layout, box.y1)))


@pytest.fixture
def drawn(layout):
    pair, _ = cross_coupled_pair(layout, finger_width=1.0, fingers=4)
    canvas, plan = dnw_nmos(layout, [(pair, 2.0, 1.0)])
    return pair, canvas, plan, Shapes(canvas)


def test_dnwell_covers_tap_ring_and_pair(layout, drawn):
    pair, canvas, plan, shapes = drawn
    dnwell = shapes["dnwell"]
    ptap = shapes["tap"] - shapes["nwell"]
    assert (ptap - dnwell).is_empty()
    assert (region(layout, pair.bbox().moved(2.0, 1.0)) - dnwell).is_empty()
    assert shapes.um(dnwell.bbox()) == pytest.approx((plan.dnwell.x0, plan.dnwell.y0, plan.dnwell.x1, plan.dnwell.y1))
    devices = pair.bbox().moved(2.0, 1.0)
    assert vars(plan.devices) == pytest.approx(vars(devices))


def test_nwell_over_the_whole_dnwell_edge(layout, drawn):
    _, _, plan, shapes = drawn
    dnwell = shapes["dnwell"]
    band = dnwell.sized(um(layout, value("nwell.5a"))) - dnwell.sized(-um(layout, value("nwell.6")))
    assert (band - shapes["nwell"]).is_empty()
    assert (shapes["nwell"] - region(layout, plan.ring_outer)).is_empty()
    assert (shapes["nwell"] & region(layout, plan.ring_inner)).is_empty()


def test_nwell_clear_of_pair_and_tap(layout, drawn):
    _, _, _, shapes = drawn
    nwell = shapes["nwell"]
    assert (shapes["diff"].sized(um(layout, value("difftap.9"))) & nwell).is_empty()
    ptap = shapes["tap"] - nwell
    assert (ptap.sized(um(layout, value("difftap.11"))) & nwell).is_empty()


def test_tap_rings_closed(drawn):
    _, _, _, shapes = drawn
    ptap = shapes["tap"] - shapes["nwell"]
    ntap = shapes["tap"] & shapes["nwell"]
    for ring in (ptap, ntap):
        assert closed_ring(ring)
        assert closed_ring(shapes["met1"].interacting(ring))
    assert (ntap - shapes["nsdm"]).is_empty() and (ptap - shapes["psdm"]).is_empty()


def test_pins_on_their_rings(layout, drawn):
    _, canvas, plan, shapes = drawn
    own = [shape.text_string for shape in canvas.cell.shapes(canvas.layer("met1.label")).each() if shape.is_text()]
    assert sorted(own) == ["VDD", "VSS"]
    ptap = shapes["tap"] - shapes["nwell"]
    ntap = shapes["tap"] & shapes["nwell"]
    for net, tap in (("VSS", ptap), ("VDD", ntap)):
        ring = shapes["met1"].interacting(tap)
        assert (region(layout, plan.pins[net]) - ring).is_empty(), net
    assert {"OUTN", "OUTP"} <= set(shapes.labels())


def test_defaults_are_the_least_clean_values():
    defaults = inspect.signature(dnw_nmos).parameters
    assert defaults["dnw_margin"].default == DNW_MARGIN.value == pytest.approx(value("nwell.6") + value("difftap.11"))
    assert defaults["ring_width"].default == DNW_RING.value == pytest.approx(value("nwell.5a") + value("nwell.6"))


@pytest.mark.parametrize("sizes, rule", [
    (dict(ring_width=1.425), r"slant\.dnw\.1"),
    (dict(dnw_margin=1.155), r"slant\.dnw\.2"),
    (dict(tap_width=1.2), r"difftap\.10"),
    (dict(tap_width=0.28), r"slant\.ring\.1"),
    (dict(tap_width=0.315), r"slant\.dnw\.3"),
])
def test_refused(layout, sizes, rule):
    pair, _ = cross_coupled_pair(layout, finger_width=1.0, fingers=4)
    cells = layout.cells()
    with pytest.raises(RuleError, match=rule):
        dnw_nmos(layout, [(pair, 0.0, 0.0)], **sizes)
    assert layout.cells() == cells


def test_source_tie_at_the_least_tap_width(layout):
    assert DNW_TIE.value == pytest.approx(value("via.1a") + 2 * value("via.5a"))
    with pytest.raises(RuleError, match=r"slant\.dnw\.3") as refused:
        DnwSizes(DNW_MARGIN.value, DNW_RING.value, 0.315)
    assert "via.1a" in str(refused.value) and "via.5a" in str(refused.value)
    with pytest.raises(RuleError, match=r"slant\.dnw\.3"):
        pair_in_dnw(layout, name="narrow", finger_width=1.0, fingers=4, tap_width=0.31)

    canvas, plan, _ = pair_in_dnw(layout, finger_width=1.0, fingers=4, tap_width=0.32)
    shapes = Shapes(canvas)
    enclosure = um(layout, value("via.5a"))
    for side in ring_sides(plan.tap_inner, plan.sizes.tap_width)[2:]:
        cuts = shapes["via1"] & region(layout, side)
        assert not cuts.is_empty()
        assert (cuts.sized(enclosure) - shapes["met1"]).is_empty()
        assert (cuts.sized(enclosure) - shapes["met2"]).is_empty()


def test_garbled_and_wrong_devices(layout):
    pair, _ = cross_coupled_pair(layout, finger_width=1.0, fingers=4)
    with pytest.raises(SizeError):
        dnw_nmos(layout, [(pair, 0.0, 0.0)], ring_width="wide")
    with pytest.raises(SizeError):
        dnw_nmos(layout, [(pair, 0.0, 0.0)], dnw_margin=1.1625)
    well = Canvas(layout, "well")
    well.rect("nwell", Box(0, 0, 2, 2))
    with pytest.raises(ValueError, match="n-well"):
        dnw_nmos(layout, [(pair, 0.0, 0.0), (well, 10.0, 0.0)])
    with pytest.raises(ValueError):
        dnw_nmos(layout, [])
