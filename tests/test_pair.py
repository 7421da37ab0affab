import pytest

from slant.layout.pair import BUS_MAX, cross_coupled_pair
from slant.layout.testkeys import pair_test_key
from slant.tech import RuleError

from conftest import Shapes, closed_ring


def gates(shapes):
    return (shapes["poly"] & shapes["diff"]).merged()


def strap_of(shapes, gate, width_dbu):
    """'top' or 'bottom' for the side where this gate's poly is contacted."""
    poly = shapes["poly"]
    owner = poly.interacting(db_region(gate))
    contacted = shapes["licon"].interacting(owner) - shapes["diff"]
    box = contacted.bbox()
    return "top" if box.bottom > width_dbu else "bottom"


def db_region(polygon):
    import klayout.db as db
    return db.Region(polygon)


@pytest.mark.parametrize("fingers, dummies, finger_width", [(8, 1, 5.0), (4, 2, 0.42), (12, 3, 1.0)])
def test_fingers_dummies_and_straps(layout, fingers, dummies, finger_width):
    canvas, plan = cross_coupled_pair(layout, finger_width=finger_width, fingers=fingers, dummies=dummies)
    shapes = Shapes(canvas)
    found = sorted(gates(shapes).each(), key=lambda polygon: polygon.bbox().left)
    assert len(found) == 2 * fingers + 2 * dummies

    width_dbu = round(finger_width / layout.dbu)
    sides = [strap_of(shapes, gate, width_dbu) for gate in found]
    assert sides.count("top") == fingers
    inner = sides[dummies:-dummies]
    assert inner.count("top") == fingers and inner.count("bottom") == fingers
    assert sides[:dummies] == ["bottom"] * dummies and sides[-dummies:] == ["bottom"] * dummies

    # each dummy's gate contact joins the outer diffusion column through li
    diff_contacts = shapes["licon"] & shapes["diff"]
    for gate in found[:dummies] + found[-dummies:]:
        owner = shapes["poly"].interacting(db_region(gate))
        gate_contacts = shapes["licon"].interacting(owner) - shapes["diff"]
        strap = shapes["li"].interacting(gate_contacts)
        assert not strap.interacting(diff_contacts).is_empty()


def test_equal_area_and_mirrored(layout):
    canvas, plan = cross_coupled_pair(layout, fingers=8, dummies=1)
    shapes = Shapes(canvas)
    found = sorted(gates(shapes).each(), key=lambda polygon: polygon.bbox().left)[1:-1]
    width_dbu = round(5.0 / layout.dbu)
    by_device = {"top": [], "bottom": []}
    for gate in found:
        by_device[strap_of(shapes, gate, width_dbu)].append(gate)
    area = {side: sum(gate.area() for gate in group) for side, group in by_device.items()}
    assert area["top"] == area["bottom"] > 0

    diffusion = shapes["diff"].bbox()
    twice_centre = diffusion.left + diffusion.right
    for group in by_device.values():
        centres = sorted(gate.bbox().left + gate.bbox().right for gate in group)
        mirrored = sorted(2 * twice_centre - x for x in centres)
        assert centres == mirrored


def test_pair_test_key_pins_and_ring(layout):
    top, _ = pair_test_key(layout)
    shapes = Shapes(top)
    assert sorted(set(shapes.labels())) == ["OUTN", "OUTP", "VSS"]
    for layer in ("tap", "li", "met1"):
        ring = shapes[layer].interacting(shapes["tap"]) if layer != "tap" else shapes["tap"]
        assert closed_ring(ring), layer
    assert shapes["diff"].bbox().inside(shapes["tap"].bbox())


def test_refuses_before_drawing(layout):
    with pytest.raises(RuleError, match="difftap.2"):
        cross_coupled_pair(layout, finger_width=0.41)
    assert layout.cells() == 0


@pytest.mark.parametrize("finger_width", [9.4, 9.71, 12.0])
def test_wide_fingers_keep_buses_narrow(layout, finger_width):
    """Buses over 3 um would need 0.28 um to their neighbours (m2.3ab); they stop at BUS_MAX instead."""
    canvas, plan = cross_coupled_pair(layout, finger_width=finger_width)
    met2 = Shapes(canvas)["met2"]
    half = round(1.5 / layout.dbu)
    assert met2.sized(-half).sized(half).is_empty()
    assert all(bus.height <= BUS_MAX + 1e-9 for bus in plan.buses.values())
