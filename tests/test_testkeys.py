import tomllib

import pytest

from conftest import ROOT, Shapes, closed_ring
from slant.checks.rings import findings
from slant.keys import BANK_KEYS, DNW_KEY, DNW_PAIR, MIM_KEY, MIRROR_KEY, PAIR_KEYS, PAIR_P_KEYS, RING_N_PAIR
from slant.layout.testkeys import bank_test_key, makers, pair_test_key, pmos_pair_test_key
from slant.tech import RuleError, value
from test_netlists import cards

MAKERS = dict(makers())


def rings_judged(canvas, tmp_path):
    """What the ring check finds wrong with the key, written as its own GDS."""
    path = tmp_path / f"{canvas.name}.gds"
    canvas.layout.write(str(path))
    return findings(path)[3]


def drawn(layout, name):
    canvas, plan = MAKERS[name](layout)
    assert layout.top_cell().name == name
    assert canvas.cell.child_cells() == 0
    return canvas, plan, Shapes(canvas)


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


@pytest.mark.parametrize("name", PAIR_P_KEYS)
def test_pmos_pair_key(layout, name, tmp_path):
    sizes = PAIR_P_KEYS[name]
    canvas, plan, shapes = drawn(layout, name)
    assert [(ring.name, ring.kind, ring.net) for ring in plan.rings] == [("outer", "p", "VSS"), ("pair", "n", "VDD")]
    assert rings_judged(canvas, tmp_path) == []
    pmos = (shapes["poly"] & shapes["diff"] & shapes["psdm"]).merged()
    assert pmos.count() == 2 * sizes["fingers"] + 2 * sizes["dummies"]
    assert (pmos - shapes["nwell"]).is_empty() and (shapes["diff"] & shapes["nsdm"]).is_empty()
    assert sorted(set(shapes.labels())) == ["OUTN", "OUTP", "VDD", "VS", "VSS"]

    # p+ ring clear of the n-well
    ptap = shapes["tap"] - shapes["nwell"]
    assert ptap.separation_check(shapes["nwell"], round(value("difftap.11") / layout.dbu)).is_empty()

    devices = cards(ROOT / f"cells/{name}.spice")[1][f"{name}_pair"]["instances"]
    assert len(devices) == 2 * sizes["fingers"]
    for card in devices:
        assert card[5] == "sky130_fd_pr__pfet_01v8_lvt" and card[3:5] == ["VS", "VDD"]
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


def test_ring_n_key(layout, tmp_path):
    canvas, plan, shapes = drawn(layout, "slant_ring_n_tk")
    assert [ring.name for ring in plan.rings] == ["outer", "n_ring", "pair_ring"]
    assert [ring.kind for ring in plan.rings] == ["p", "n", "p"]
    assert rings_judged(canvas, tmp_path) == []
    gates = (shapes["poly"] & shapes["diff"]).merged()
    assert gates.count() == 2 * RING_N_PAIR["fingers"] + 2 * RING_N_PAIR["dummies"]
    assert sorted(set(shapes.labels())) == ["OUTN", "OUTP", "VDD", "VSS"]

    # p+ taps clear of the n-well
    ptap = shapes["tap"] - shapes["nwell"]
    assert ptap.separation_check(shapes["nwell"], round(value("difftap.11") / layout.dbu)).is_empty()


def test_mirror_key(layout, tmp_path):
    canvas, plan, shapes = drawn(layout, "slant_mirror_tk")
    assert [(ring.name, ring.kind) for ring in plan.rings] == [("outer", "p"), ("mirror", "n")]
    assert rings_judged(canvas, tmp_path) == []
    pmos = (shapes["poly"] & shapes["diff"] & shapes["psdm"]).merged()
    per_row = MIRROR_KEY["diode_fingers"] // MIRROR_KEY["rows"] * (1 + MIRROR_KEY["ratio"]) + 2 * MIRROR_KEY["dummies"]
    assert pmos.count() == per_row * MIRROR_KEY["rows"]
    assert {gate.bbox().width() for gate in pmos.each()} == {round(MIRROR_KEY["length"] / layout.dbu)}
    assert sorted(set(shapes.labels())) == ["IREF", "OUT", "VDD", "VSS"]


def test_dnw_key(layout, tmp_path):
    canvas, plan, shapes = drawn(layout, "slant_dnw_tk")
    assert [(ring.name, ring.kind) for ring in plan.rings] == [("outer", "p"), ("pwell_tap", "p"), ("dnw_ntap", "n")]
    assert rings_judged(canvas, tmp_path) == []
    assert vars(plan.dnw.sizes) == DNW_KEY
    assert shapes.um(shapes["dnwell"].bbox()) == pytest.approx(
        (plan.dnw.dnwell.x0, plan.dnw.dnwell.y0, plan.dnw.dnwell.x1, plan.dnw.dnwell.y1))
    nmos = (shapes["poly"] & shapes["diff"] & shapes["nsdm"]).merged()
    assert nmos.count() == 2 * DNW_PAIR["fingers"] + 2 * DNW_PAIR["dummies"]
    assert (nmos - shapes["dnwell"]).is_empty()
    assert sorted(set(shapes.labels())) == ["OUTN", "OUTP", "VDD", "VSS"]


def test_mim_key(layout, tmp_path):
    canvas, plan, shapes = drawn(layout, "slant_mim_tk")
    assert [ring.name for ring in plan.rings] == ["outer"]
    assert rings_judged(canvas, tmp_path) == []
    (capm,) = shapes["capm"].each()
    assert (capm.bbox().width() * layout.dbu, capm.bbox().height() * layout.dbu) == pytest.approx(
        (MIM_KEY["width"], MIM_KEY["length"]))
    assert shapes.labels() == ["BOT", "TOP", "VSS"]


@pytest.mark.parametrize("name, ports, devices", [
    ("slant_ring_n_tk", ["OUTP", "OUTN", "VSS", "VDD"], {"slant_ring_n_tk_pair": 2 * RING_N_PAIR["fingers"]}),
    ("slant_mirror_tk", ["VDD", "IREF", "OUT", "VSS"],
     {"slant_mirror_tk_mirror": MIRROR_KEY["diode_fingers"] * (1 + MIRROR_KEY["ratio"])}),
    ("slant_dnw_tk", ["OUTP", "OUTN", "VSS", "VDD"], {"slant_dnw_tk_pair": 2 * DNW_PAIR["fingers"]}),
    ("slant_mim_tk", ["TOP", "BOT", "VSS"], {"slant_mim_tk_cap": 1}),
    *[(name, ["OUTP", "OUTN", "VS", "VDD", "VSS"], {f"{name}_pair": 2 * sizes["fingers"]})
      for name, sizes in PAIR_P_KEYS.items()],
])
def test_key_schematics(name, ports, devices):
    text, circuits = cards(ROOT / f"cells/{name}.spice")
    assert text.startswith(f"* {name}: generated by slant/schematic/write.py")
    assert circuits[name]["ports"] == ports
    assert {cell: len(circuits[cell]["instances"]) for cell in devices} == devices


def test_every_key_is_signed_off():
    config = tomllib.loads((ROOT / "signoff/primitives.toml").read_text())
    assert config["library"]["cells"] == [name for name in MAKERS if name != "slant_spiral_tk"]


def test_refused_key_names_its_rule(layout):
    with pytest.raises(RuleError, match=r"var\.2"):
        narrow = BANK_KEYS["slant_varbank_min_tk"] | {"finger_width": 0.99}
        bank_test_key(layout, name="slant_varbank_narrow_tk", **narrow)
    with pytest.raises(RuleError, match=r"poly\.1a"):
        pair_test_key(layout, name="slant_pair_short_tk", **(PAIR_KEYS["slant_pair_min_tk"] | {"length": 0.145}))
    with pytest.raises(RuleError, match=r"slant\.pair\.3"):
        short = PAIR_P_KEYS["slant_pair_p_min_tk"] | {"length": 0.345}
        pmos_pair_test_key(layout, name="slant_pair_p_short_tk", **short)
