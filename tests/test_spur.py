"""The spur bench: the FFT reader on known signals, and the bench on the core against the FM sideband."""

import math

import numpy as np
import pytest

from slant import kit
from slant.measure import spur
from test_leeson import post, run_folder
from test_osc_bench import with_sources
from test_tuning_pushing_benches import bench, edited, on_core

STEP = 5e-12
TONE = 10e6
START, STOP = 100e-9, 900e-9
# off any bin of the 1.25 MHz grid, so that the window's scalloping is in play
CARRIER = 2.41234e9


def bessel(order, x, terms=12):
    return sum((-1) ** k * (x / 2) ** (2 * k + order) / (math.factorial(k) * math.factorial(k + order))
               for k in range(terms))


def am_fm(beta, depth):
    """The first sidebands of (1 + m cos wm t) cos(wc t + beta sin wm t) against the carrier, low and high.

    The FM lines are Jn(beta) at n tone steps; the AM term adds m/2 (J0 + J2) to both first lines, in
    phase with the upper one and against the lower one.
    """
    am = depth / 2 * (bessel(0, beta) + bessel(2, beta))
    carrier = bessel(0, beta)
    return 20 * math.log10(abs(am - bessel(1, beta)) / carrier), 20 * math.log10(abs(am + bessel(1, beta)) / carrier)


def signal(beta, depth, noise=0.0, amplitude=0.5):
    times = np.arange(0, STOP + STEP / 2, STEP)
    phase = 2 * np.pi * TONE * times
    values = amplitude * (1 + depth * np.cos(phase)) * np.cos(2 * np.pi * CARRIER * times + beta * np.sin(phase))
    if noise:
        values = values + np.random.default_rng(7).normal(0, noise, len(times))
    return times, values


# the reader on numpy signals

@pytest.mark.parametrize("depth", [0.02, -0.02], ids=["upper_larger", "lower_larger"])
def test_unequal_sidebands_give_larger(depth):
    low, high = am_fm(0.04, depth)
    found = spur.sidebands(*signal(0.04, depth), START, STOP, TONE)
    assert found["spur_low_dbc"] == pytest.approx(low, abs=0.05)
    assert found["spur_high_dbc"] == pytest.approx(high, abs=0.05)
    assert found["spur_dbc"] == pytest.approx(max(low, high), abs=0.05)
    assert abs(low - high) > 9
    assert found["carrier_ghz"] == pytest.approx(CARRIER / 1e9, abs=1.25e-3)


def test_fm_alone_gives_beta_over_two():
    found = spur.sidebands(*signal(0.02, 0.0), START, STOP, TONE)
    assert found["spur_dbc"] == pytest.approx(20 * math.log10(0.01), abs=0.02)
    assert found["spur_low_dbc"] == pytest.approx(found["spur_high_dbc"], abs=0.01)


def test_carrier_alone_has_no_sideband():
    with pytest.raises(spur.SpurError, match="neither first sideband"):
        spur.sidebands(*signal(0.0, 0.0, noise=1e-4), START, STOP, TONE)


@pytest.mark.parametrize("fraction", [0.0, 0.1, 0.25, 0.4, 0.5, 0.6, 0.75, 0.9])
def test_leakage_of_bare_carrier_under_stated_limit(fraction):
    """The window's leakage into a first sideband's line, with the carrier at a fraction of a bin."""
    count = round((STOP - START) / STEP)
    times = np.arange(count) * STEP
    frequencies, power = spur.spectrum(np.cos(2 * np.pi * (1930 + fraction) * 1.25e6 * times), STEP)
    carrier, low, high, _, _ = spur.lines(frequencies, power, TONE)
    assert 10 * math.log10(max(low, high) / carrier) < spur.LEAKAGE_DBC


def test_sideband_over_leakage_is_read():
    # beta = 2e-4 gives sidebands of 1e-4, -80 dBc, 9 dB over the leakage and not 10
    with pytest.raises(spur.SpurError, match="leakage"):
        spur.sidebands(*signal(2e-4, 0.0), START, STOP, TONE)
    found = spur.sidebands(*signal(4e-4, 0.0), START, STOP, TONE)
    assert found["spur_dbc"] == pytest.approx(-74.0, abs=0.5)


def test_sideband_under_floor_is_not_read():
    # a sideband 1e-5 of the carrier under noise whose floor is far above it
    with pytest.raises(spur.SpurError, match="neither first sideband"):
        spur.sidebands(*signal(2e-5, 0.0, noise=3e-2), START, STOP, TONE)


def test_window_of_part_periods_fails():
    with pytest.raises(spur.SpurError, match="whole number of tone periods"):
        spur.sidebands(*signal(0.04, 0.0), START, 850e-9, TONE)


def test_waveform_short_of_window_fails():
    times, values = signal(0.04, 0.0)
    keep = times < 800e-9
    with pytest.raises(spur.SpurError, match="not the window"):
        spur.sidebands(times[keep], values[keep], START, STOP, TONE)


def test_uneven_samples_fail():
    times, values = signal(0.04, 0.0)
    times = times.copy()
    times[50000] += 0.4 * STEP
    with pytest.raises(spur.SpurError, match="uniform grid"):
        spur.sidebands(times, values, START, STOP, TONE)


# the deck and the script on ngspice sources

def synthetic(beta, depth):
    envelope = f"0.25 * (1 + {depth} * cos(2 * pi * {TONE} * time))"
    carrier = f"cos(2 * pi * {CARRIER} * time + {beta} * sin(2 * pi * {TONE} * time))"
    return with_sources("spur", [
        ".param vdd=1.2",
        f"boutp outp vss v = 0.6 + {envelope} * {carrier}",
        f"boutn outn vss v = 0.6 - {envelope} * {carrier}",
    ])


@pytest.fixture(scope="module")
def synthetic_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spur_synthetic")
    run_folder(synthetic(0.04, -0.02), folder)
    return folder


def test_deck_and_script_on_sources(synthetic_run):
    code, found, error = post("slant.measure.spur", synthetic_run)
    assert code == 0, error
    low, high = am_fm(0.04, -0.02)
    assert found["spur_low_dbc"] == pytest.approx(low, abs=0.1)
    assert found["spur_high_dbc"] == pytest.approx(high, abs=0.1)
    assert found["spur_dbc"] == pytest.approx(low, abs=0.1)
    log = (synthetic_run / "run.log").read_text()
    assert "tone_mv = 1.0000" in log and "tone_mhz = 1.0000000000e+01" in log


@pytest.mark.parametrize("damage", ["missing", "truncated", "no_tone"])
def test_damaged_run_fails(tmp_path, synthetic_run, damage):
    folder = tmp_path / damage
    folder.mkdir()
    for name in ("run.sp", "run.log", spur.WAVEFORM):
        (folder / name).write_bytes((synthetic_run / name).read_bytes())
    if damage == "missing":
        (folder / spur.WAVEFORM).unlink()
    elif damage == "truncated":
        data = (folder / spur.WAVEFORM).read_bytes()
        (folder / spur.WAVEFORM).write_bytes(data[:len(data) * 2 // 3])
    else:
        log = (folder / "run.log").read_text()
        (folder / "run.log").write_text(log.replace("tone_mhz =", "tone ="))
    code, found, error = post("slant.measure.spur", folder)
    assert code == 1
    assert not found
    assert error.startswith("spur:")


# the bench on the core at tt

@pytest.fixture(scope="module")
def core_runs(tmp_path_factory):
    """The spur bench at 1 mV and 2 mV, and the tuning bench at VTUNE 0.25 and 0.35 V."""
    root = tmp_path_factory.mktemp("spur_core")
    found = {}
    for tone in ("1m", "2m"):
        folder = root / tone
        run_folder(on_core(edited(bench("spur"), (".param tone=1m", f".param tone={tone}"))), folder)
        code, found[tone], error = post("slant.measure.spur", folder)
        assert code == 0, error
    deck = edited(bench("tuning"), ("foreach tune 0 0.3 0.6 0.9 1.2", "foreach tune 0.25 0.35"),
                  ("vector(5)", "vector(2)"))
    log = kit.run(on_core(deck), root / "tuning")
    frequencies = [float(line.split("=")[1]) for line in log.split("\n") if line.startswith(("f_min_ghz =",
                                                                                             "f_max_ghz ="))]
    assert len(frequencies) == 2
    found["gain_hz_per_v"] = abs(frequencies[1] - frequencies[0]) * 1e9 / 0.1
    return found


def test_spur_against_fm_sideband(core_runs):
    """Thesis, equation 4.13: each first sideband is K_VCO A_m / (2 f_m) of the carrier."""
    gain = core_runs["gain_hz_per_v"]
    predicted = 20 * math.log10(gain * 1e-3 / (2 * TONE))
    found = core_runs["1m"]
    print(f"\nspur at tt, VTUNE 0.3 V, 1 mV at 10 MHz: {found['spur_dbc']:.2f} dBc (low {found['spur_low_dbc']:.2f}, "
          f"high {found['spur_high_dbc']:.2f}); tuning gain {gain / 1e6:.1f} MHz/V from 0.25 to 0.35 V, "
          f"FM sideband {predicted:.2f} dBc")
    assert found["spur_dbc"] == pytest.approx(predicted, abs=2)


def test_tone_of_2mv_reads_6db_higher(core_runs):
    rise = core_runs["2m"]["spur_dbc"] - core_runs["1m"]["spur_dbc"]
    print(f"\nspur at 2 mV less the spur at 1 mV: {rise:.3f} dB")
    assert rise == pytest.approx(20 * math.log10(2), abs=0.5)
