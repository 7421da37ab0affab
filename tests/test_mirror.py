import klayout.db as db
import pytest

from slant.layout.mirror import current_mirror
from slant.sizes import SizeError
from slant.tech import RuleError, value

from conftest import Shapes, closed_ring

SMALL = dict(finger_width=2.0, diode_fingers=2, ratio=2, rows=1)


def region(box, dbu):
    return db.Region(db.Box(round(box.x0 / dbu), round(box.y0 / dbu), round(box.x1 / dbu), round(box.y1 / dbu)))


def gate_kinds(shapes):
    """Each gate with its kind, told from the drawn poly, contacts and metal alone."""
    poly, diff, licon, li, mcon, met1 = (shapes[layer] for layer in ("poly", "diff", "licon", "li", "mcon", "met1"))
    gates = (poly & diff).merged()
    diff_contacts = licon & diff
    poly_contacts = licon - diff

    # dummy gates: poly tied through li to a diffusion column
    dummy_li = li.interacting(poly_contacts).interacting(diff_contacts)
    dummies = gates.interacting(poly.interacting(poly_contacts.interacting(dummy_li)))

    # diode gates: beside a drain column whose met1 is the gate strap's
    strap_li = li.interacting(poly_contacts).not_interacting(diff_contacts)
    strap = met1.interacting(mcon.interacting(strap_li))
    drains = diff_contacts.interacting(li.interacting(mcon.interacting(strap)))
    reach = round(0.1 / shapes.layout.dbu)
    diodes = (gates - dummies).interacting(drains.sized(reach, 0))

    kinds = []
    for gate in gates.each():
        one = db.Region(gate)
        kind = "dummy" if not (dummies & one).is_empty() else "diode" if not (diodes & one).is_empty() else "source"
        kinds.append((gate.bbox(), kind))
    return kinds


def rows_of(kinds):
    rows = {}
    for box, kind in kinds:
        rows.setdefault(box.bottom, []).append((box.left, kind))
    return [[kind for _, kind in sorted(row)] for _, row in sorted(rows.items())]


@pytest.mark.parametrize("sizes", [{}, SMALL, dict(finger_width=0.42, diode_fingers=8, ratio=3, rows=2, dummies=2)])
def test_fingers_and_rows(layout, sizes):
    canvas, plan = current_mirror(layout, **sizes)
    s = plan.sizes
    kinds = gate_kinds(Shapes(canvas))
    counts = {kind: sum(1 for _, found in kinds if found == kind) for kind in ("diode", "source", "dummy")}
    assert counts == {"diode": s.diode_fingers, "source": s.diode_fingers * s.ratio, "dummy": 2 * s.dummies * s.rows}

    dbu = layout.dbu
    for box, _ in kinds:
        assert box.width() == round(s.length / dbu) and box.height() == round(s.finger_width / dbu)

    side = ["source"] * (s.source_per_row // 2)
    row = ["dummy"] * s.dummies + side + ["diode"] * s.diode_per_row + side + ["dummy"] * s.dummies
    assert rows_of(kinds) == [row] * s.rows


def test_default_counts(layout):
    canvas, plan = current_mirror(layout)
    kinds = [kind for _, kind in gate_kinds(Shapes(canvas))]
    assert (kinds.count("diode"), kinds.count("source"), kinds.count("dummy")) == (8, 160, 8)
    assert len(plan.rows) == 4 and len(plan.ties) == 3


@pytest.mark.parametrize("sizes", [{}, SMALL])
def test_pins_well_and_ring(layout, sizes):
    canvas, plan = current_mirror(layout, **sizes)
    shapes = Shapes(canvas)
    assert sorted(set(shapes.labels())) == ["IREF", "OUT", "VDD"]
    assert set(plan.pins) == {"IREF", "OUT", "VDD"}
    dbu = layout.dbu
    for net, metal in (("VDD", "met1"), ("IREF", "met2"), ("OUT", "met2")):
        pin = region(plan.pins[net], dbu)
        assert (pin - shapes[metal]).is_empty(), net

    # n-well round all p+ diffusion and the ring
    nwell = shapes["nwell"]
    assert len(list(nwell.each())) == 1
    p_diffusion = shapes["diff"] & shapes["psdm"]
    assert not p_diffusion.is_empty()
    assert (p_diffusion.sized(round(value("difftap.8") / dbu)) - nwell).is_empty()
    assert (shapes["tap"].sized(round(value("difftap.10") / dbu)) - nwell).is_empty()
    assert (shapes["tap"] - shapes["nsdm"]).is_empty()

    # the n+ ring and its li closed, ties apart from it
    inner = region(plan.ring_inner, dbu)
    for layer in ("tap", "li"):
        assert closed_ring(shapes[layer].not_inside(inner)), layer
    assert shapes["tap"].inside(inner).count() == plan.sizes.rows - 1
    assert shapes["tap"].not_inside(inner).bbox() == region(plan.ring_outer, dbu).bbox()


def test_buses_and_spines(layout):
    canvas, plan = current_mirror(layout)
    assert {net: len(buses) for net, buses in plan.buses.items()} == {"IREF": 4, "OUT": 4, "VDD": 4}
    for net in ("IREF", "OUT"):
        for spine in plan.spines[net]:
            assert spine.y0 <= plan.buses[net][0].y0 and spine.y1 >= plan.buses[net][-1].y1
    for bus in plan.buses["VDD"]:
        assert bus.x0 == plan.ring_outer.x0 and bus.x1 == plan.ring_outer.x1


@pytest.mark.parametrize("sizes, name", [
    (dict(finger_width=0.41), "difftap.2"),
    (dict(length=0.5), "slant.mirror.1"),
    (dict(diode_fingers=6), "slant.mirror.2"),
    (dict(rows=0), "slant.mirror.2"),
    (dict(diode_fingers=2, rows=2), "slant.mirror.2"),
    (dict(ratio=0), "slant.mirror.3"),
    (dict(diode_fingers=2, ratio=3, rows=1), "slant.mirror.3"),
    (dict(dummies=0), "slant.pair.2"),
])
def test_refuses_before_drawing(layout, sizes, name):
    with pytest.raises(RuleError, match=name.replace(".", r"\.")) as refused:
        current_mirror(layout, **sizes)
    assert refused.value.rule.name == name
    assert layout.cells() == 0


@pytest.mark.parametrize("sizes", [dict(finger_width="10"), dict(length=1.0025), dict(ratio=2.5), dict(rows=True)])
def test_size_errors(layout, sizes):
    with pytest.raises(SizeError):
        current_mirror(layout, **sizes)
    assert layout.cells() == 0
