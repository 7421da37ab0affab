import tomllib

import pytest

from conftest import ROOT, Shapes, closed_ring
from slant.keys import BANK_KEYS, PAIR_KEYS
from slant.layout.testkeys import bank_test_key, makers, pair_test_key
from slant.tech import RuleError
from test_netlists import cards

MAKERS = dict(makers())


@pytest.mark.parametrize("name", PAIR_KEYS)
def test_pair_key(layout, name):
    sizes = PAIR_KEYS[name]
    shapes = Shapes(MAKERS[name](layout)[0])
    assert layout.top_cell().name == name
    gates = (shapes["poly"] & shapes["diff"]).merged()
    assert gates.count() == 2 * sizes["fingers"] + 2 * sizes["dummies"]
    assert sorted(set(shapes.labels())) == ["OUTN", "OUTP", "VSS"]
    assert closed_ring(shapes["tap"])

    devices = cards(ROOT / f"cells/{name}.spice")[1][f"{name}_pair"]["instances"]
    assert len(devices) == 2 * sizes["fingers"]
    for card in devices:
        assert f"w='{sizes['finger_width']}'" in card and f"l='{sizes['length']}'" in card


@pytest.mark.parametrize("name", BANK_KEYS)
def test_bank_key(layout, name):
    sizes = BANK_KEYS[name]
    shapes = Shapes(MAKERS[name](layout)[0])
    assert layout.top_cell().name == name
    gates = (shapes["poly"] & shapes["tap"] & shapes["nwell"]).merged()
    assert gates.count() == sizes["fingers"]
    assert len({gate.bbox().bottom for gate in gates.each()}) == sizes["rows"]
    assert shapes.labels() == ["C0", "C1", "VSS"]
    assert closed_ring(shapes["tap"].not_interacting(shapes["nwell"]))

    devices = cards(ROOT / f"cells/{name}.spice")[1][f"{name}_bank"]["instances"]
    assert len(devices) == sizes["fingers"]
    for card in devices:
        assert f"w='{sizes['finger_width']}'" in card and f"l='{sizes['length']}'" in card


def test_every_key_is_signed_off():
    config = tomllib.loads((ROOT / "signoff/primitives.toml").read_text())
    assert config["library"]["cells"] == list(PAIR_KEYS) + list(BANK_KEYS)


def test_refused_key_names_its_rule(layout):
    with pytest.raises(RuleError, match=r"var\.2"):
        narrow = BANK_KEYS["slant_varbank_min_tk"] | {"finger_width": 0.99}
        bank_test_key(layout, name="slant_varbank_narrow_tk", **narrow)
    with pytest.raises(RuleError, match=r"poly\.1a"):
        pair_test_key(layout, name="slant_pair_short_tk", **(PAIR_KEYS["slant_pair_min_tk"] | {"length": 0.145}))
