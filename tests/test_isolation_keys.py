import pytest

from slant.keys import ISO_MARGIN, ISO_SPACING, ISO_WINDOW
from slant.layout.isolation import SUBSTRATE_CUT_MARGIN, dnw_test_key, nwell_test_key, ring_test_key
from slant.layout.testkeys import RING_WIDTH


def test_nwell_key(layout, shapes):
    top, plan = nwell_test_key(layout)
    drawn = shapes(top)
    cut = drawn["substratecut"]
    assert cut.count() == 1
    assert drawn.um(cut.bbox()) == pytest.approx((-SUBSTRATE_CUT_MARGIN, -SUBSTRATE_CUT_MARGIN,
                                                  ISO_WINDOW + SUBSTRATE_CUT_MARGIN, ISO_WINDOW + SUBSTRATE_CUT_MARGIN))
    wells = list(drawn["nwell"].each())
    assert len(wells) == 1
    assert drawn.um(wells[0].bbox())[0] == pytest.approx(ISO_WINDOW + ISO_SPACING - 0.18)
    assert drawn.labels() == ["RCV", "SRC", "VSS"]
    assert [ring.name for ring in plan.rings] == ["outer"]
    assert plan.rings[0].inner.x0 == pytest.approx(-ISO_MARGIN - SUBSTRATE_CUT_MARGIN)


def test_ring_key_has_a_guard_ring_round_the_receiver(layout, shapes):
    top, plan = ring_test_key(layout)
    names = [ring.name for ring in plan.rings]
    assert names == ["outer", "guard"]
    guard = plan.rings[1]
    assert guard.width == RING_WIDTH and guard.net == "VSS"
    assert guard.block.x0 == pytest.approx(ISO_WINDOW + ISO_SPACING - 0.18)
    assert shapes(top).labels() == ["RCV", "SRC", "VSS", "VSS"]


def test_dnw_key_puts_the_receiver_in_the_deep_nwell(layout, shapes):
    top, plan = dnw_test_key(layout)
    assert plan.dnw is not None
    assert {ring.name: ring.net for ring in plan.rings} == {"outer": "VSS", "pwell_tap": "RCV", "dnw_ntap": "DNW"}
    assert plan.dnw.devices.x0 == pytest.approx(ISO_WINDOW + ISO_SPACING - 0.125)    # the window under its psdm
    assert shapes(top).labels() == ["DNW", "RCV", "RCV", "SRC", "VSS"]
