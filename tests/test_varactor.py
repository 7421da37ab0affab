import pytest

from slant.keys import BANK_KEYS
from slant.layout.testkeys import bank_test_key
from slant.layout.varactor import varactor_bank
from slant.tech import RuleError, value

from conftest import ROOT, Shapes, closed_ring
from test_netlists import cards


@pytest.mark.parametrize("fingers, rows", [(170, 10), (12, 3), (1, 1)])
def test_fingers_and_rows(layout, fingers, rows):
    canvas, plan = varactor_bank(layout, fingers=fingers, rows=rows)
    shapes = Shapes(canvas)
    gates = (shapes["poly"] & shapes["tap"] & shapes["nsdm"] & shapes["nwell"]).merged()
    assert gates.count() == fingers
    assert len({gate.bbox().bottom for gate in gates.each()}) == rows
    assert shapes["nwell"].count() == 1
    assert shapes["nwell"].bbox().contains(shapes["poly"].bbox().p1)
    assert shapes.labels() == ["C0", "C1"]


def test_gates_joined_and_every_well_piece_contacted(layout):
    canvas, plan = varactor_bank(layout, fingers=12, rows=3)
    shapes = Shapes(canvas)
    assert shapes["poly"].count() == 1
    pieces = (shapes["tap"] - shapes["poly"]).merged()
    assert pieces.count() == 3 * (4 + 1)
    assert pieces.not_interacting(shapes["licon"]).is_empty()


def test_bank_test_key_pins_and_ring(layout):
    top, _ = bank_test_key(layout)
    shapes = Shapes(top)
    assert shapes.labels() == ["C0", "C1", "VSS"]
    ring = shapes["tap"].not_interacting(shapes["nwell"])
    assert closed_ring(ring)
    assert shapes["nwell"].bbox().inside(ring.bbox())


def test_refuses_before_drawing(layout):
    with pytest.raises(RuleError, match="var.1"):
        varactor_bank(layout, length=0.15)
    assert layout.cells() == 0


@pytest.mark.parametrize("name", ["slant_varbank_hvt_tk", "slant_varbank_min_tk"])
def test_hvt_bank_covers_every_gate(layout, name):
    canvas, plan = varactor_bank(layout, **(BANK_KEYS[name] | {"flavour": "hvt"}))
    shapes = Shapes(canvas)
    hvtp = shapes["hvtp"]
    gates = shapes["poly"] & shapes["tap"] & shapes["nsdm"] & shapes["nwell"]
    assert hvtp.count() == 1 and hvtp.is_box()
    assert (gates.sized(round(value("varac.8") / layout.dbu)) - hvtp).is_empty()
    assert (hvtp - shapes["nwell"]).is_empty()
    assert min(hvtp.bbox().width(), hvtp.bbox().height()) >= round(value("hvtp.1") / layout.dbu)


def test_lvt_bank_draws_no_hvtp(layout):
    canvas, plan = varactor_bank(layout)
    assert Shapes(canvas)["hvtp"].is_empty()


def test_refuses_unknown_flavour_before_drawing(layout):
    with pytest.raises(RuleError, match=r"slant\.bank\.3"):
        varactor_bank(layout, flavour="nokit")
    assert layout.cells() == 0


def test_hvt_key_schematic_names_the_hvt_device():
    devices = cards(ROOT / "cells/slant_varbank_hvt_tk.spice")[1]["slant_varbank_hvt_tk_bank"]["instances"]
    assert {card[4] for card in devices} == {"sky130_fd_pr__cap_var_hvt"}
    assert len(devices) == BANK_KEYS["slant_varbank_hvt_tk"]["fingers"]


@pytest.mark.parametrize("name", ["slant_varbank_w5p94_tk", "slant_varbank_w5p04_tk"])
def test_wide_rows_join_within_reach_of_both(layout, name):
    """Rows over 3 um make wide met2; each join at the spine must lie within m2.3a of both rows (Magic's met2.3a)."""
    sizes = BANK_KEYS[name]
    canvas, plan = varactor_bank(layout, **sizes)
    met2 = Shapes(canvas)["met2"]
    half = round(1.5 / layout.dbu)
    wide = met2.sized(-half).sized(half)
    joins = list((met2 - wide).merged().each())
    assert wide.count() == sizes["rows"] and len(joins) == sizes["rows"] - 1
    for join in joins:
        assert join.bbox().height() <= round(2 * value("m2.3a") / layout.dbu)


def test_narrow_rows_keep_buses_on_the_tap(layout):
    """Below 3 um the C1 buses stay off the gate poly beyond the tap, which would add C0 to C1 capacitance."""
    canvas, plan = varactor_bank(layout)
    shapes = Shapes(canvas)
    assert plan.bus_reach == 0
    assert (shapes["met2"] & (shapes["poly"] - shapes["tap"])).is_empty()
