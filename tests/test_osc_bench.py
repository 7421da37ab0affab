"""The osc bench's measurements, run on ideal sine waves in place of the core.

Every figure is computed inside ngspice, so no data file is read outside it.
"""

import re

import pytest

from conftest import ROOT
from slant import kit

FREQUENCY = 2.4e9
PIN_RESISTOR = 5000.0


def with_sources(name, sources):
    """A bench deck with the core and the coil replaced by the given source lines."""
    deck = (ROOT / f"benches/{name}.sp").read_text()
    for instance in ("xdut ", "xcoil "):
        assert re.search(rf"^{instance}", deck, re.M), f"the {name} deck has no {instance.strip()} line"
        deck = re.sub(rf"^{instance}.*$", "", deck, flags=re.M)
    title, body = deck.split("\n", 1)
    return title + "\n" + "\n".join(sources) + "\n" + body


def synthetic(amplitude_p, amplitude_n, supply_ma, frequency=FREQUENCY):
    """The osc deck on sources of known waveform."""
    return with_sources("osc", [
        ".param vdd=1.2",
        f"voutp outp vss sin(0.6 {amplitude_p} {frequency} 0 0 0)",
        f"voutn outn vss sin(0.6 {amplitude_n} {frequency} 0 0 180)",
        f"isupply vdd vss dc {supply_ma}m",
        f"rpin vdd iref {PIN_RESISTOR}",
    ])


def figures(log):
    found = dict(re.findall(r"^(\w+) = ([-+\d.eE]+)\s*$", log, re.M))
    return {name: float(value) for name, value in found.items()}


def run(tmp_path, *arguments):
    return figures(kit.run(synthetic(*arguments), tmp_path))


@pytest.mark.parametrize("amplitude_p, amplitude_n", [(0.5, 0.45), (0.45, 0.5)])
@pytest.mark.parametrize("supply_ma", [2.1, -2.1])
def test_figures_against_hand_calculation(tmp_path, amplitude_p, amplitude_n, supply_ma):
    found = run(tmp_path, amplitude_p, amplitude_n, supply_ma)

    # vd = (Ap + An) sin(wt), so its peak-to-peak is 2 (Ap + An)
    assert found["swing_vpp"] == pytest.approx(2 * (amplitude_p + amplitude_n), rel=0.002)
    # |2 Ap - 2 An| over the mean of 2 Ap and 2 An
    imbalance = 100 * abs(amplitude_p - amplitude_n) / (0.5 * (amplitude_p + amplitude_n))
    assert found["imbalance_pct"] == pytest.approx(imbalance, rel=0.01)
    assert found["imbalance_pct"] > 0
    # the 100 uA of the reference branch comes from VDD through the pin resistor
    assert found["core_ma"] == pytest.approx(abs(supply_ma + 0.1), rel=0.001)
    assert found["f_ghz"] == pytest.approx(FREQUENCY / 1e9, rel=0.001)
    assert found["iref_v"] == pytest.approx(1.2 - 100e-6 * PIN_RESISTOR, abs=1e-4)


def test_balanced_outputs_give_no_imbalance(tmp_path):
    found = run(tmp_path, 0.4, 0.4, 2.0)
    assert found["imbalance_pct"] == pytest.approx(0.0, abs=0.01)
    assert found["swing_vpp"] == pytest.approx(1.6, rel=0.002)


def test_dead_oscillator_fails(tmp_path):
    with pytest.raises(kit.KitError):
        run(tmp_path, 0.0, 0.0, 2.0)


def test_deck_places_core_and_coil_and_sets_vtune_first():
    deck = (ROOT / "benches/osc.sp").read_text()
    assert "xdut vdd vss vtune iref outp outn ct slant_vco_core" in deck
    assert "xcoil outp outn ct vss slant_vco_coil" in deck
    assert re.search(r"^\.param vtune=", deck, re.M).start() < deck.index("{vtune}")


def test_assembly_deck_measures_as_the_core_deck():
    core = (ROOT / "benches/osc.sp").read_text()
    top = (ROOT / "benches/osc_top.sp").read_text()
    assert "xdut vdd vss vtune iref outp outn slant_vco\n" in top
    assert "xcoil" not in top
    assert top[top.index("vdd vdd 0"):] == core[core.index("vdd vdd 0"):]
