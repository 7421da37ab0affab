"""The tuning and pushing benches, on ideal sine waves and on the merged core."""

import pytest

from conftest import ROOT
from slant import kit
from test_osc_bench import PIN_RESISTOR, figures, with_sources

# the netlist with each bank as one instance: the same circuit as the split one without mismatch, at a
# fraction of its run time
CORE = ROOT / "build/merged/one/slant_vco_core.spice"
SPIRAL = ROOT / "cells/slant_spiral.spice"
TUNING = [0.0, 0.3, 0.6, 0.9, 1.2]
KICK = "ikick vss outp pwl(0 0 1n 0 1.1n 50u 1.2n 0)"
# the centre tap of the sine benches, with a ripple of 10 mV at twice the frequency
CT_VOLTAGE = 0.75


def bench(name):
    return (ROOT / f"benches/{name}.sp").read_text()


def edited(deck, *changes):
    for old, new in changes:
        assert old in deck, f"the deck has no {old!r}"
        deck = deck.replace(old, new)
    return deck


def synthetic(name, frequency, amplitude=0.5):
    """A bench on sine sources whose frequency is a parameter expression."""
    return with_sources(name, [
        ".param vdd=1.2",
        f".param f_osc={{{frequency}}}",
        f"voutp outp vss sin(0.6 {amplitude} {{f_osc}} 0 0 0)",
        f"voutn outn vss sin(0.6 {amplitude} {{f_osc}} 0 0 180)",
        f"rpin vdd iref {PIN_RESISTOR}",
        f"vct ct vss sin({CT_VOLTAGE} 0.01 {{2 * f_osc}})",
    ])


def on_core(deck):
    if not CORE.is_file():
        pytest.fail(f"{CORE} is missing: run make merged first")
    title, body = deck.split("\n", 1)
    return "\n".join([title, kit.header("tt", "typ", 27, vdd=1.2), f".include {CORE}", f".include {SPIRAL}", body])


def table(frequencies):
    """Each VTUNE point of the tuning bench to its frequency, split halfway between the points."""
    expression = str(frequencies[-1])
    for point, frequency in reversed(list(zip(TUNING[:-1], frequencies[:-1]))):
        expression = f"(vtune < {point + 0.15:.2f} ? {frequency} : {expression})"
    return expression


# ideal sources

@pytest.mark.parametrize("frequencies", [
    [2.2e9, 2.3e9, 2.4e9, 2.5e9, 2.6e9],
    [2.6e9, 2.5e9, 2.4e9, 2.3e9, 2.2e9],
    [2.35e9, 2.25e9, 2.6e9, 2.45e9, 2.4e9],
], ids=["rising", "falling", "middle"])
def test_tuning_takes_least_and_greatest_point(tmp_path, frequencies):
    found = figures(kit.run(synthetic("tuning", table(frequencies)), tmp_path))
    assert found["f_min_ghz"] == pytest.approx(min(frequencies) / 1e9, rel=0.001)
    assert found["f_max_ghz"] == pytest.approx(max(frequencies) / 1e9, rel=0.001)


@pytest.mark.parametrize("slope", [50e6, -50e6], ids=["up_with_supply", "down_with_supply"])
def test_pushing_magnitude_and_low_supply_pin(tmp_path, slope):
    found = figures(kit.run(synthetic("pushing", f"2.4e9 + {slope} * push"), tmp_path))
    assert found["pushing_mhz_per_v"] == pytest.approx(abs(slope) / 1e6, rel=0.01)
    assert found["pushing_mhz_per_v"] > 0
    # 100 uA through the pin resistor from the lower supply, 1.2 V - 50 mV
    assert found["iref_v"] == pytest.approx(1.15 - 100e-6 * PIN_RESISTOR, abs=1e-4)
    # the current source's least source-drain voltage: the lower supply less the crest of the ripple on CT
    assert found["vsd_v"] == pytest.approx(1.15 - CT_VOLTAGE - 0.01, abs=2e-4)


@pytest.mark.parametrize("name", ["tuning", "pushing"])
def test_dead_output_fails(tmp_path, name):
    with pytest.raises(kit.KitError):
        kit.run(synthetic(name, "2.4e9", amplitude=0), tmp_path)


# merged core at tt

def test_frequency_read_repeats_on_core(tmp_path):
    """Both halves at the same supply, with the kick moved so that the waveforms fall elsewhere on the steps."""
    frequencies = []
    for start in (1.0, 1.37, 1.71):
        kick = f"ikick vss outp pwl(0 0 {start}n 0 {start + 0.1:.2f}n 50u {start + 0.2:.2f}n 0)"
        deck = edited(bench("pushing"), ("alterparam push = -$step", "alterparam push = $step"), (KICK, kick))
        found = figures(kit.run(on_core(deck), tmp_path / str(start)))
        assert found["f_high_ghz"] == found["f_low_ghz"]
        frequencies.append(found["f_high_ghz"])
        print(f"\nkick at {start} ns: {found['f_high_ghz']:.7f} GHz")
    assert (max(frequencies) - min(frequencies)) * 1e3 < 1


def test_pushing_read_over_longer_window_on_core(tmp_path):
    windows = {
        "40 periods from 80 ns": bench("pushing"),
        "80 periods from 60 ns": edited(bench("pushing"), ("td=80n", "td=60n"), ("rise=41", "rise=81"), ("40 /", "80 /")),
    }
    found = []
    for window, deck in windows.items():
        found.append(figures(kit.run(on_core(deck), tmp_path / window.replace(" ", "_")))["pushing_mhz_per_v"])
        print(f"\npushing over {window}: {found[-1]:.4f} MHz/V")
    assert min(found) > 1
    assert found[0] == pytest.approx(found[1], rel=0.25)


# a larger coil raises the swing and a smaller one lowers it, and the banks' large-signal capacitance moves
# with the swing, so where the varactor's curve is not flat the frequency moves a little more than the coil
@pytest.mark.parametrize("vtune, scale", [
    (0.0, 0.92),
    pytest.param(1.2, 1.08, marks=pytest.mark.xfail(strict=True, reason=(
        "the larger coil raises the swing (2.692 against 2.605 Vpp at tt), and f fell 3.792 % against the "
        "3.775 % that the coil alone gives"))),
    pytest.param(0.6, 0.92, marks=pytest.mark.xfail(strict=True, reason=(
        "the smaller coil lowers the swing (2.058 against 2.132 Vpp at tt) at the steep middle of the "
        "varactor's curve, and f rose 4.77 % against the 4.26 % that the coil alone gives"))),
], ids=["tuning_low_lmodel", "tuning_high_lmodel", "mid_band"])
def test_coil_spread_moves_frequency_less_than_the_coil(tmp_path, vtune, scale):
    """A second calculation for the lmodel rows, at the VTUNE point where each row's figure falls.

    The capacitance of the core and of the coil does not scale with lscale, so the frequency ratio lies
    between 1 and the inverse square root of lscale, on the side that lscale sets.
    """
    found = {}
    for value in (1.0, scale):
        deck = edited(bench("osc"), (".param lscale=1", f".param lscale={value}"),
                      (".param vtune=0.6", f".param vtune={vtune}"))
        found[value] = figures(kit.run(on_core(deck), tmp_path / str(value)))["f_ghz"]
    ratio = found[scale] / found[1.0]
    print(f"\nVTUNE {vtune} V, tt: {found[1.0]:.5f} GHz at lscale 1, {found[scale]:.5f} GHz at {scale}, ratio {ratio:.5f}")
    low, high = sorted((1.0, scale ** -0.5))
    assert low < ratio < high, ratio
    # most of the tank's inductance is the coil's, so the shift is more than half the coil's alone
    assert abs(ratio - 1) > 0.5 * abs(scale ** -0.5 - 1), ratio
