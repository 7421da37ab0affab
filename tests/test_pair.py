import pytest

from slant.checks.rings import Nets
from slant.layout.pair import BUS_MAX, cross_coupled_pair
from slant.layout.testkeys import pair_test_key
from slant.tech import RuleError, value

from conftest import Shapes, closed_ring

LENGTHS = {"n": 0.15, "p": 0.35}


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


@pytest.mark.parametrize("kind", LENGTHS)
@pytest.mark.parametrize("fingers, dummies, finger_width", [(8, 1, 5.0), (4, 2, 0.42), (12, 3, 1.0)])
def test_fingers_dummies_and_straps(layout, fingers, dummies, finger_width, kind):
    canvas, plan = cross_coupled_pair(layout, finger_width=finger_width, length=LENGTHS[kind], fingers=fingers,
                                      dummies=dummies, kind=kind)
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


def test_nmos_pair_has_no_well(layout):
    canvas, plan = cross_coupled_pair(layout)
    shapes = Shapes(canvas)
    assert (shapes["diff"] - shapes["nsdm"]).is_empty()
    for layer in ("psdm", "nwell", "tap"):
        assert shapes[layer].is_empty(), layer
    assert plan.rings == [] and sorted(plan.buses) == ["OUTN", "OUTP", "VSS"]


def test_pmos_pair_in_one_nwell(layout):
    canvas, plan = cross_coupled_pair(layout, length=0.35, fingers=8, dummies=2, kind="p")
    shapes = Shapes(canvas)
    nwell = shapes["nwell"]
    (well,) = nwell.each()
    assert well.holes() == 0
    for layer, rule in (("diff", "difftap.8"), ("tap", "difftap.10")):
        assert (shapes[layer].sized(round(value(rule) / layout.dbu)) - nwell).is_empty(), layer
    assert closed_ring(shapes["tap"])
    assert [(ring.name, ring.kind, ring.net) for ring in plan.rings] == [("pair", "n", "VDD")]
    assert shapes.um(shapes["diff"].bbox()) == pytest.approx(
        (plan.diffusion.x0, plan.diffusion.y0, plan.diffusion.x1, plan.diffusion.y1))


def test_pmos_pair_implants(layout):
    canvas, _ = cross_coupled_pair(layout, length=0.35, kind="p")
    shapes = Shapes(canvas)
    diffusion, tap = shapes["diff"], shapes["tap"]
    assert (diffusion - shapes["psdm"]).is_empty() and (diffusion & shapes["nsdm"]).is_empty()
    assert (tap - shapes["nsdm"]).is_empty() and (tap & shapes["psdm"]).is_empty()
    assert (gates(shapes) - shapes["lvtn"]).is_empty()


@pytest.mark.parametrize("fingers, dummies", [(4, 1), (8, 2)])
def test_pmos_pair_pins_and_nets(layout, fingers, dummies):
    """Sources and dummies on VS, apart from the ring and its well at VDD."""
    canvas, plan = cross_coupled_pair(layout, length=0.35, fingers=fingers, dummies=dummies, kind="p")
    shapes = Shapes(canvas)
    assert sorted(set(shapes.labels())) == ["OUTN", "OUTP", "VDD", "VS"]
    assert sorted(plan.buses) == ["OUTN", "OUTP", "VS"]
    assert gates(shapes).count() == 2 * fingers + 2 * dummies

    nets = Nets(layout, canvas.cell)
    source, ring = plan.buses["VS"], plan.rings[0].sides()["left"]
    source_net = nets.at("met2", source.cx, source.cy)
    ring_net = nets.at("met1", ring.cx, ring.cy)
    assert source_net[1] == {"VS"} and ring_net[1] == {"VDD"}
    assert source_net[0] != ring_net[0]

    middle = plan.diffusion.cy
    dummy_gates = [finger for finger in plan.fingers if finger.device == "D"]
    assert len(dummy_gates) == 2 * dummies
    for finger in dummy_gates:
        assert nets.at("poly", (finger.x0 + finger.x1) / 2, middle)[0] == source_net[0]
    for finger in plan.fingers:
        if finger.device == "D":
            continue
        assert nets.at("poly", (finger.x0 + finger.x1) / 2, middle)[1] == {"OUTN" if finger.device == "A" else "OUTP"}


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
    with pytest.raises(RuleError, match=r"slant\.pair\.3"):
        cross_coupled_pair(layout, kind="p")
    assert layout.cells() == 0


@pytest.mark.parametrize("finger_width", [9.4, 9.71, 12.0])
def test_wide_fingers_keep_buses_narrow(layout, finger_width):
    """Buses over 3 um would need 0.28 um to their neighbours (m2.3ab); they stop at BUS_MAX instead."""
    canvas, plan = cross_coupled_pair(layout, finger_width=finger_width)
    met2 = Shapes(canvas)["met2"]
    half = round(1.5 / layout.dbu)
    assert met2.sized(-half).sized(half).is_empty()
    assert all(bus.height <= BUS_MAX + 1e-9 for bus in plan.buses.values())
