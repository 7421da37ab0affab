import pytest

from slant.sizes import BankSizes, PairSizes, RingSizes, SizeError
from slant.tech import RuleError

PAIR = dict(finger_width=5.0, length=0.15, fingers=8, dummies=1)
PAIR_P = dict(PAIR, length=0.35, kind="p")
BANK = dict(finger_width=2.0, length=0.25, fingers=170, rows=10)


@pytest.mark.parametrize("field, bad, good, rule", [
    ("finger_width", 0.415, 0.42, "difftap.2"),
    ("length", 0.145, 0.15, "poly.1a"),
    ("fingers", 6, 4, "slant.pair.1"),
    ("fingers", 0, 12, "slant.pair.1"),
    ("fingers", -4, 16, "slant.pair.1"),
    ("dummies", 0, 1, "slant.pair.2"),
    ("dummies", -1, 2, "slant.pair.2"),
])
def test_pair_limit(field, bad, good, rule):
    PairSizes(**(PAIR | {field: good}))
    with pytest.raises(RuleError, match=rule.replace(".", r"\.")):
        PairSizes(**(PAIR | {field: bad}))


@pytest.mark.parametrize("field, bad, good, rule", [
    ("length", 0.345, 0.35, "slant.pair.3"),
    ("length", 0.15, 0.5, "slant.pair.3"),
    ("finger_width", 0.415, 0.42, "difftap.2"),
    ("fingers", 2, 4, "slant.pair.1"),
    ("fingers", 6, 4, "slant.pair.1"),
    ("dummies", 0, 1, "slant.pair.2"),
])
def test_pmos_pair_limit(field, bad, good, rule):
    assert PairSizes(**(PAIR_P | {field: good})).device == "pfet_01v8_lvt"
    with pytest.raises(RuleError, match=rule.replace(".", r"\.")):
        PairSizes(**(PAIR_P | {field: bad}))


def test_pmos_length_rule_leaves_the_nmos_pair():
    assert PairSizes(**PAIR).device == "nfet_01v8_lvt"
    with pytest.raises(RuleError, match=r"slant\.pair\.3") as caught:
        PairSizes(**(PAIR | {"kind": "p"}))
    assert "0.35" in str(caught.value)


@pytest.mark.parametrize("kind", ["q", "N", "", None, ["p"]])
def test_pair_kind_refused(kind):
    with pytest.raises(SizeError, match="kind must be 'n' .* or 'p'"):
        PairSizes(**(PAIR | {"kind": kind}))


@pytest.mark.parametrize("field, bad, good, rule", [
    ("finger_width", 0.995, 1.0, "var.2"),
    ("length", 0.175, 0.18, "var.1"),
    ("fingers", 0, 1, "slant.bank.1"),
    ("fingers", -10, 10, "slant.bank.1"),
    ("rows", 0, 1, "slant.bank.2"),
    ("rows", 2, 1, "slant.bank.2"),
    ("flavour", "nokit", "hvt", "slant.bank.3"),
    ("flavour", None, "lvt", "slant.bank.3"),
])
def test_bank_limit(field, bad, good, rule):
    base = BANK | {"fingers": 5, "rows": 1}
    BankSizes(**(base | {field: good}))
    with pytest.raises(RuleError, match=rule.replace(".", r"\.")):
        BankSizes(**(base | {field: bad}))


def test_ring_limit():
    RingSizes("p", 0.29)
    with pytest.raises(RuleError, match=r"slant\.ring\.1"):
        RingSizes("p", 0.285)
    with pytest.raises(SizeError, match="kind"):
        RingSizes("x", 0.5)


@pytest.mark.parametrize("field, garbled", [
    ("finger_width", "5um"),
    ("finger_width", None),
    ("finger_width", float("nan")),
    ("finger_width", True),
    ("finger_width", 5.0012),
    ("length", [0.15]),
    ("fingers", 8.0),
    ("fingers", "8"),
    ("dummies", None),
])
def test_pair_garbled(field, garbled):
    with pytest.raises(SizeError, match=field):
        PairSizes(**(PAIR | {field: garbled}))


def test_missing_argument():
    with pytest.raises(TypeError, match="missing"):
        PairSizes(finger_width=5.0)
    with pytest.raises(TypeError, match="missing"):
        BankSizes(finger_width=2.0, length=0.25)


def test_error_names_rule_and_value():
    with pytest.raises(RuleError) as caught:
        PairSizes(**(PAIR | {"finger_width": 0.4}))
    message = str(caught.value)
    assert "difftap.2" in message and "0.42" in message and "0.4" in message


SPIRAL = dict(turns=3, width=34.0, spacing=2.0, inner_diameter=230.0, lead_length=10.0)
SHIELD = dict(layer="li", strip_width=2.0, slot_width=0.5, outer_size=100.0, rim_width=2.0)


@pytest.mark.parametrize("field, bad, good, rule", [
    ("turns", 0, 1, "slant.spiral.1"),
    ("turns", -2, 1, "slant.spiral.1"),
    ("width", 1.595, 1.6, "m5.1"),
    ("spacing", 1.595, 1.6, "m5.2"),
    ("lead_length", 1.595, 1.6, "slant.spiral.4"),
    ("width", 20.005, 20.01, "slant.spiral.2"),
    ("spacing", 2.005, 2.01, "slant.spiral.2"),
    ("inner_diameter", 230.005, 230.01, "slant.spiral.2"),
])
def test_spiral_limit(field, bad, good, rule):
    from slant.sizes import SpiralSizes
    SpiralSizes(**(SPIRAL | {field: good}))
    with pytest.raises(RuleError, match=rule.replace(".", r"\.")):
        SpiralSizes(**(SPIRAL | {field: bad}))


@pytest.mark.parametrize("layer, field, bad, good, rule", [
    ("poly", "strip_width", 0.145, 0.15, "poly.1a"),
    ("poly", "slot_width", 0.205, 0.21, "poly.2"),
    ("li", "strip_width", 0.165, 0.17, "li.1"),
    ("li", "slot_width", 0.165, 0.17, "li.3"),
    ("li", "rim_width", 0.285, 0.29, "slant.ring.1"),
    ("li", "outer_size", 14.99, 15.0, "slant.shield.1"),
])
def test_shield_limit(layer, field, bad, good, rule):
    from slant.sizes import ShieldSizes
    ShieldSizes(**(SHIELD | {"layer": layer, field: good}))
    with pytest.raises(RuleError, match=rule.replace(".", r"\.")):
        ShieldSizes(**(SHIELD | {"layer": layer, field: bad}))


@pytest.mark.parametrize("field, garbled", [
    ("turns", 2.0), ("turns", "3"), ("width", None), ("width", "34um"), ("spacing", float("inf")),
    ("inner_diameter", [230.0]), ("lead_length", True),
])
def test_spiral_garbled(field, garbled):
    from slant.sizes import SpiralSizes
    with pytest.raises(SizeError, match=field):
        SpiralSizes(**(SPIRAL | {field: garbled}))


def test_shield_garbled():
    from slant.sizes import ShieldSizes
    with pytest.raises(SizeError, match="layer"):
        ShieldSizes(**(SHIELD | {"layer": "met1"}))
    with pytest.raises(SizeError, match="strip_width"):
        ShieldSizes(**(SHIELD | {"strip_width": "2"}))
    with pytest.raises(TypeError, match="missing"):
        ShieldSizes(layer="li", strip_width=2.0)


# the core's sizes, one object of the primitives' sizes

def test_core_sizes_refuse_a_pmos_pair():
    from slant.keys import CORE
    from slant.sizes import CoreSizes
    with pytest.raises(SizeError, match="kind 'n'"):
        CoreSizes(PairSizes(**PAIR_P), CORE.bank, CORE.mirror, CORE.tank, CORE.decoupling)


def test_core_sizes_refuse_a_plain_dict():
    from slant.keys import CORE
    from slant.sizes import CoreSizes
    with pytest.raises(SizeError, match="pair must be PairSizes"):
        CoreSizes(PAIR, CORE.bank, CORE.mirror, CORE.tank, CORE.decoupling)


@pytest.mark.parametrize("field, kind", [("n_pair", "p"), ("p_pair", "n")])
def test_cmos_core_sizes_refuse_a_pair_of_the_other_kind(field, kind):
    from dataclasses import replace

    from slant.keys import CMOS_CORE
    with pytest.raises(SizeError, match=f"{field} must be of kind"):
        replace(CMOS_CORE, **{field: replace(getattr(CMOS_CORE, field), kind=kind, length=0.35)})
