"""The complementary core's merged osc bench: the start-up up to the supply step, the pushing and the headroom."""

import math

import pytest

from conftest import ROOT
from slant.measure import headroom as hr
from slant.measure import osc_cmos

CASE = ROOT / "tests/cases/osc_cmos/ss_cold_code_0.0_vtune_0.9"
F_GHZ = 2.4
STEP_NS = 0.005


def waveform(amplitude, end_ns=700.0):
    """Times in s and a differential output at F_GHZ whose amplitude in V at a time in ns is amplitude(t)."""
    count = int(end_ns / STEP_NS)
    times = [index * STEP_NS * 1e-9 for index in range(count)]
    values = [amplitude(time * 1e9) * math.sin(2 * math.pi * F_GHZ * 1e9 * time + 0.3) for time in times]
    return times, values


def ramp(start_ns, full_ns, level):
    return lambda t: 0.0 if t < start_ns else level * min(1.0, (t - start_ns) / (full_ns - start_ns))


# the start-up figure over the run up to the supply step

def test_healthy_run():
    # the envelope rises linearly from 50 to 60 ns, so it reaches 90 % at 59 ns, 58 ns after the IREF step; each
    # period's swing is read at its end, which can lie up to a period and a half later
    value, reason = osc_cmos.startup_figure(*waveform(ramp(50.0, 60.0, 1.0)))
    assert reason is None
    assert value == pytest.approx(58.0 + 0.75 / F_GHZ, abs=0.75 / F_GHZ)


def test_dead_run_prints_the_step_time():
    value, reason = osc_cmos.startup_figure(*waveform(lambda t: 0.01))
    assert value == osc_cmos.STEP_NS and "below 0.6" in reason


def test_run_still_growing_at_the_step_prints_the_step_time():
    # 7 % more swing over the last 20 periods before the step, against the 2 % that counts as settled
    value, reason = osc_cmos.startup_figure(*waveform(ramp(300.0, 420.0, 1.0)))
    assert value == osc_cmos.STEP_NS and "still moving" in reason


def test_growth_after_the_step_does_not_count():
    # dead up to the supply step, healthy after it
    value, reason = osc_cmos.startup_figure(*waveform(lambda t: 0.01 if t < 400 else 1.0))
    assert value == osc_cmos.STEP_NS and reason


def test_run_that_ends_before_the_step_fails():
    with pytest.raises(osc_cmos.BenchError, match="before the supply step"):
        osc_cmos.startup_figure(*waveform(ramp(50.0, 60.0, 1.0), end_ns=0.05))


# the pushing from two frequencies, in either order

@pytest.mark.parametrize("high, low", [(2.36139, 2.36008), (2.36008, 2.36139)], ids=["rising", "falling"])
def test_pushing_either_order(high, low):
    # 1.31 MHz over 0.1 V
    assert osc_cmos.pushing(high, low, 0.05) == pytest.approx(13.1, abs=1e-6)


@pytest.mark.parametrize("high, low, push", [(0.0, 2.4, 0.05), (2.4, 2.4, 0.0), (2.4, float("nan"), 0.05)],
                         ids=["no frequency", "no step", "not a number"])
def test_pushing_refuses_bad_input(high, low, push):
    with pytest.raises(osc_cmos.BenchError):
        osc_cmos.pushing(high, low, push)


def test_deck_without_its_step_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* a deck\n.param vtune=0.9\n.end\n")
    with pytest.raises(osc_cmos.BenchError, match="sets no .param push"):
        osc_cmos.push_step(deck)


def test_bench_deck_steps_by_50_mv():
    assert osc_cmos.push_step(ROOT / "benches/osc_cmos.sp") == 0.05


def test_missing_waveform_fails(tmp_path):
    for name in ("run.log", "run.sp", "cells.spice"):
        (tmp_path / name).write_text((CASE / name).read_text())
    with pytest.raises(osc_cmos.BenchError, match="startup.txt"):
        osc_cmos.measure(tmp_path)


# the current source's headroom at the lower supply, on the kept run at ss_cold

def test_headroom_against_hand_calculation():
    """The source shares its gate and source with the mirror diode, so the diode's VSG less the source's threshold
    is the source's square-law saturation voltage."""
    log = (CASE / "run.log").read_text()
    vsd, vdsat, device, _ = hr.measure(CASE, *osc_cmos.SOURCE_NETS)
    tables = hr.show_tables(log)
    diode = next(columns for name, columns in tables.items() if name.startswith("m.xdut.x59."))
    source = next(columns for name, columns in tables.items() if name.startswith(f"m.{device.name}."))
    by_hand = diode["vgs"] - source["vth"]
    assert vsd == pytest.approx(0.485923, abs=1e-6)
    assert by_hand == pytest.approx(0.810936 - 0.688593, abs=1e-6)
    # BSIM4 adds about two thermal voltages to the square law; a factor of 2 or a swapped sense would be 0.1 V off
    assert vdsat == pytest.approx(by_hand, abs=0.03)
    assert vsd - vdsat == pytest.approx(vsd - by_hand, abs=0.03)
