import math
import re
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

from slant import kit
from slant.analysis import topology
from slant.keys import CORE_PAIR, PAIR_P
from slant.measure import leeson

ROOT = Path(__file__).resolve().parents[1]
# the coil's inductance at 245 MHz, below the rise that its own capacitance gives (Tank inductor, table of sizes,
# 3 turns of 36 um over the poly shield); a tank's Q from the slope of its susceptance is 1 / (w G L) with this L
COIL_L = 3.96e-9


def write_startup(folder, amplitude, growth=0.0, ns=400, frequency=2.5e9):
    folder.mkdir(parents=True, exist_ok=True)
    times = np.arange(0, ns * 1e-9, 20e-12)
    envelope = amplitude * np.exp(growth * times) if growth else np.full_like(times, amplitude)
    lines = ["time vd"] + [f"{time:.6e} {value:.6e}" for time, value in
                           zip(times, envelope * np.sin(2 * math.pi * frequency * times))]
    (folder / "startup.txt").write_text("\n".join(lines) + "\n")


def settled_run(folder, swing=1.2):
    # settled from the start, so the swing's 90 % comes after the 1 ns step only through the first period
    folder.mkdir(parents=True, exist_ok=True)
    times = np.arange(0, 400e-9, 20e-12)
    envelope = np.minimum(1.0, times / 50e-9) * swing / 2
    lines = ["time vd"] + [f"{time:.6e} {value:.6e}" for time, value in
                           zip(times, envelope * np.sin(2 * math.pi * 2.5e9 * times))]
    (folder / "startup.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(f"core_ma = 2.1\nswing_vpp = {swing}\nf_ghz = 2.5\ncm_v = 0.6\n")
    (folder / topology.VOLTAGES).write_text("device_v = 1.3\nforward_v = -0.1\n")


# reader

def test_dead_run_prints_the_run_length(tmp_path):
    write_startup(tmp_path, 1e-3, growth=-1e7)
    figures = topology.read_startup(tmp_path, topology.CORES["cmos"])
    assert not figures["started"]
    assert figures["startup_ns"] == pytest.approx(400, abs=0.1)
    assert "below" in figures["reason"]
    assert "swing_vpp" not in figures


def test_settled_run_reads_its_figures(tmp_path):
    settled_run(tmp_path)
    figures = topology.read_startup(tmp_path, topology.CORES["cmos"])
    assert figures["started"]
    assert figures["swing_vpp"] == 1.2
    assert figures["device_v"] == 1.3
    assert 40 < figures["startup_ns"] < 50


@pytest.mark.parametrize("damage", ["no waveform", "no swing printed", "no device voltages", "garbled waveform"])
def test_missing_or_garbled_result_fails(tmp_path, damage):
    settled_run(tmp_path)
    if damage == "no waveform":
        (tmp_path / "startup.txt").unlink()
    elif damage == "no swing printed":
        (tmp_path / "run.log").write_text("core_ma = 2.1\nf_ghz = 2.5\ncm_v = 0.6\n")
    elif damage == "no device voltages":
        (tmp_path / topology.VOLTAGES).write_text("no device voltages: osc.raw: no such waveform\n")
    else:
        (tmp_path / "startup.txt").write_text("time vd\n1e-9 x\n")
    with pytest.raises(topology.StudyError):
        topology.read_startup(tmp_path, topology.CORES["cmos"])


def steady_log(folder, first, second, swings=(1.2, 1.2)):
    (names, labels) = (("f_below_ghz", "f_above_ghz"), ("below", "above")) if first.startswith("f_below") else \
        (("f_high_ghz", "f_low_ghz"), ("high", "low"))
    lines = [f"swing_{label}_vpp = {swing}" for label, swing in zip(labels, swings)]
    (folder / "run.log").write_text("\n".join(lines + [first, second]) + "\n")


def test_pushing_and_gain_read_as_magnitude_and_slope(tmp_path):
    steady_log(tmp_path, "f_high_ghz = 2.501", "f_low_ghz = 2.503")
    assert topology.read_pushing(tmp_path)["pushing_mhz_per_v"] == pytest.approx(20)
    steady_log(tmp_path, "f_below_ghz = 2.45", "f_above_ghz = 2.48")
    assert topology.read_gain(tmp_path)["gain_mhz_per_v"] == pytest.approx(300)
    steady_log(tmp_path, "f_below_ghz = 2.45", "")
    with pytest.raises(topology.StudyError, match="no f_above_ghz"):
        topology.read_gain(tmp_path)


def test_gain_just_under_and_just_over_the_start_up_threshold(tmp_path):
    steady_log(tmp_path, "f_below_ghz = 3.06", "f_above_ghz = 3.061", (0.599, 0.599))
    found = topology.read_gain(tmp_path)
    assert "gain_mhz_per_v" not in found
    assert found["gain_reason"] == ("no oscillation, 0.599 Vpp at VTUNE 0.55 V and 0.599 Vpp at VTUNE 0.65 V "
                                    "under 0.6 Vpp")
    steady_log(tmp_path, "f_below_ghz = 2.45", "f_above_ghz = 2.48", (0.601, 0.601))
    assert topology.read_gain(tmp_path)["gain_mhz_per_v"] == pytest.approx(300)


def test_one_run_of_a_pair_that_rings_in_either_order(tmp_path):
    for swings, named in (((0.015, 1.1), "0.015 Vpp at VTUNE 0.55 V"), ((1.1, 0.006), "0.006 Vpp at VTUNE 0.65 V")):
        steady_log(tmp_path, "f_below_ghz = 3.06", "f_above_ghz = 3.07", swings)
        found = topology.read_gain(tmp_path)
        assert "gain_mhz_per_v" not in found and named in found["gain_reason"]
        assert " and " not in found["gain_reason"]
    steady_log(tmp_path, "f_high_ghz = 2.50", "f_low_ghz = 2.51", (1.1, 0.3))
    assert topology.read_pushing(tmp_path) == {"pushing_reason": "no oscillation, 0.3 Vpp at VDD - 50 mV under 0.6 Vpp"}


def test_missing_and_garbled_gain_runs_fail(tmp_path):
    with pytest.raises(topology.StudyError):
        topology.read_gain(tmp_path)
    (tmp_path / "run.log").write_text("swing_below_vpp = large\nswing_above_vpp = 1.1\nf_below_ghz = 2.45\n"
                                      "f_above_ghz = 2.48\n")
    with pytest.raises(topology.StudyError, match="no swing_below_vpp"):
        topology.read_gain(tmp_path)
    (tmp_path / "run.log").write_text("swing_below_vpp = 1.1\nswing_below_vpp = 1.2\nswing_above_vpp = 1.1\n")
    with pytest.raises(topology.StudyError, match="prints swing_below_vpp 2 times"):
        topology.read_gain(tmp_path)


def test_steady_run_prints_its_swing_beside_its_frequency():
    lines = topology.steady_run("f_below_ghz")
    assert "print swing_below_vpp" in lines and "print f_below_ghz" in lines
    assert any(line.startswith("meas tran vd_top max vd from=80n to=100n") for line in lines)


def test_band_needs_both_ends_in_either_order():
    low, high = {"started": True, "f_ghz": 2.3}, {"started": True, "f_ghz": 2.6}
    assert topology.band_of([low, high]) == topology.band_of([high, low]) == {"f_min_ghz": 2.3, "f_max_ghz": 2.6}
    assert topology.band_of([{"started": False}, high]) == {"band_reason": "no oscillation at VTUNE 0 V"}
    assert topology.band_of([high, {"started": False}]) == {"band_reason": "no oscillation at VTUNE 1.2 V"}


def test_worst_and_best_in_both_orders():
    assert topology.worst([1.0, 3.0], "min") == topology.worst([3.0, 1.0], "min") == 3.0
    assert topology.worst([1.0, 3.0], "max") == topology.worst([3.0, 1.0], "max") == 1.0
    assert topology.worst([1.0, None], "min") is None
    assert topology.best({"a": 1.0, "b": 2.0}, "min") == ["a"]
    assert topology.best({"b": 2.0, "a": 1.0}, "min") == ["a"]
    assert topology.best({"a": 1.0, "b": 2.0}, "max") == ["b"]
    assert topology.best({"b": 2.0, "a": 1.0}, "max") == ["b"]
    assert topology.best({"a": None, "b": 2.0}, "min") == ["b"]
    assert topology.best({"a": 2.0, "b": 2.0}, "min") == ["a", "b"]


def test_limits_just_past():
    bounds = topology.limits(topology.CORES["nmos"])
    assert bounds["core_ma"][:2] == ("max", 3.0)
    assert topology.meets(bounds["f_min_ghz"], 2.4, "ss_hot") and not topology.meets(bounds["f_min_ghz"], 2.351, "tt")
    assert topology.meets(bounds["f_min_ghz"], 2.35, "tt")
    assert topology.meets(bounds["core_ma"], 3.0) and not topology.meets(bounds["core_ma"], 3.001)
    assert topology.meets(bounds["swing_vpp"], 0.6) and not topology.meets(bounds["swing_vpp"], 0.599)
    assert topology.meets(bounds["device_v"], 1.95) and not topology.meets(bounds["device_v"], 1.951)
    assert topology.limits(topology.CORES["cmos18"])["gain_mhz_per_v"][:2] == ("max", 200.0)
    assert "gain_mhz_per_v" not in bounds


def points_for(name, dead=()):
    points = {}
    for corner in topology.CORNERS:
        for vtune in topology.VTUNE:
            figures = {"started": True, "startup_ns": 50.0, "core_ma": 2.0, "swing_vpp": 1.0, "f_ghz": 2.4,
                       "pushing_mhz_per_v": 20.0, "device_v": 1.2, "forward_v": -0.1, "pn_1mhz_dbchz": -118.0,
                       "fom_db": 180.0, "margin": 1.8, "pair_gm_ms": 20.0, "tank_g_ms": 3.0, "f_tank_ghz": 2.4}
            if (corner.name, vtune) in dead:
                figures = {key: figures[key] for key in ("margin", "pair_gm_ms", "tank_g_ms", "f_tank_ghz")}
                figures |= {"started": False, "startup_ns": 400.0}
            points[name, corner.name, vtune] = figures
    return points


def test_table_with_a_core_that_starts_only_at_some_points():
    points = points_for("nmos") | points_for("cmos", dead=[("ss_hot", 0.0)])
    bands = {(name, corner.name): topology.band_of(
        [points[name, corner.name, vtune] for vtune in (0.0, 1.2)]) | {"gain_mhz_per_v": 300.0}
        for name in ("nmos", "cmos") for corner in topology.CORNERS}
    text = topology.write_table(points, bands, "test", cores=("nmos", "cmos"))
    assert "no start in 400" in text
    band_rows = [line for line in text.splitlines() if line.startswith("complementary") and "ss_hot" in line]
    assert band_rows and band_rows[0].split()[2] == "--"
    current = next(line for line in text.splitlines() if line.startswith("swing (Vpp)"))
    assert current.split()[-1] == "NMOS-only"
    assert "flicker noise is not tested by this estimate" in text


def test_noise_totals_must_add_up():
    columns = {"onoise.m.xdut.xna.msky130_fd_pr__nfet_01v8_lvt": np.array([3.0, 3.0]),
               "onoise.m.xdut.xna.msky130_fd_pr__nfet_01v8_lvt.id": np.array([2.9, 2.9]),
               "onoise_r1": np.array([4.0, 4.0]), "onoise_r1_thermal": np.array([4.0, 4.0]),
               "onoise_spectrum": np.array([5.0, 5.0])}
    totals = topology.noise_totals(columns)
    assert set(totals) == {"xdut.xna", "r1"}
    columns["onoise_spectrum"] = np.array([5.0, 6.0])
    with pytest.raises(topology.StudyError):
        topology.noise_totals(columns)


def test_noise_file_garbled(tmp_path):
    (tmp_path / "noise.txt").write_text("freq onoise_spectrum\n1 2\n")
    with pytest.raises(topology.StudyError):
        topology.read_noise(tmp_path / "noise.txt")
    with pytest.raises(topology.StudyError):
        topology.read_noise(tmp_path / "missing.txt")


def test_noise_factor_of_a_pair_that_matches_the_tank():
    # a pair whose noise current equals the tank's 4 k T G at margin 1 gives F = 2
    frequencies = np.array([2.0e9, 3.0e9])
    loss = 2e-3
    tank = 4 * leeson.BOLTZMANN * (27 + leeson.KELVIN) * loss
    impedance = (np.array([1.8e9, 3.2e9]), np.array([100.0, 100.0]))
    totals = {"xdut.xna": ("nfet_01v8_lvt", np.sqrt(np.full(2, tank)) * 100)}
    factor = topology.noise_factor(frequencies, totals, {"xdut.xna"}, 1.0, 2.5e9, impedance, loss, 27)
    assert factor == pytest.approx(2.0)
    assert topology.noise_factor(frequencies, totals, {"xdut.xna"}, 2.0, 2.5e9, impedance, loss, 27) == \
        pytest.approx(1.5)
    with pytest.raises(topology.StudyError):
        topology.noise_factor(frequencies, totals, set(), 1.0, 2.5e9, impedance, loss, 27)


# the decks

def schematic_devices():
    """Kit devices of slant_vco_core's schematic by model, width and length, through its subcircuits."""
    text = (ROOT / "cells/slant_vco_core.spice").read_text().replace("\n+", " ")
    bodies = dict(re.findall(r"\.SUBCKT (\w+)(.*?)\.ENDS", text, re.S))

    def expand(name):
        counts = Counter()
        for line in bodies[name].split("\n"):
            words = line.split()
            if not words or not words[0].startswith("x"):
                continue
            model = next((word for word in words if word in bodies or word.startswith("sky130_fd_pr__")), None)
            if model in bodies:
                counts += expand(model)
            else:
                sizes = dict(re.findall(r"(\w)='([\d.]+)'", line))
                counts[model, float(sizes["w"]), float(sizes["l"])] += 1
        return counts
    return expand("slant_vco_core")


def test_nmos_core_holds_the_devices_of_the_schematic():
    deck = topology.core_subcircuit(topology.CORES["nmos"])
    counts = Counter()
    for match in re.finditer(r"(sky130_fd_pr__\w+) w=([\d.]+) l=([\d.]+)(?: m=(\d+))?", deck):
        counts[match[1], float(match[2]), float(match[3])] += int(match[4] or 1)
    assert counts == schematic_devices()


def test_every_core_puts_its_banks_and_coil_in_place():
    for core in topology.CORES.values():
        deck = topology.core_subcircuit(core)
        assert deck.count(f"sky130_fd_pr__cap_var_lvt w=2 l=0.25 m={core.bank_fingers}") == 2
        assert "slant_vco_coil" in deck
    assert "xcoil outp outn vss vss" in topology.core_subcircuit(topology.CORES["pmos"])
    assert "xsource" not in topology.core_subcircuit(topology.CORES["cmos"])


def test_an_extracted_key_that_is_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(topology, "EXTRACTED", tmp_path)
    with pytest.raises(topology.StudyError, match="no extraction"):
        topology.key_files(topology.CORES["pmos"], tmp_path / "keys")


# checks of the study's own figures against a second simulation and a hand calculation

@pytest.mark.parametrize("kind, sizes, common", [
    ("n", CORE_PAIR, 0.58),
    pytest.param("p", PAIR_P, 0.32, marks=pytest.mark.xfail(
        strict=True, reason="the PMOS pair's DC slope lies 2.5 % under (gm - gds) / 2 at this operating point; "
        "the remainder is not explained by gm and gds alone")),
])
def test_pair_slope_against_gm_less_gds(tmp_path, kind, sizes, common):
    slope, half_gm, half_gds = topology.pair_conductance(kind, sizes, topology.CORNER["tt"], 1.2, common, tmp_path)
    assert slope == pytest.approx(half_gm - half_gds, rel=0.02)


def test_nmos_pair_slope_against_half_gm(tmp_path):
    slope, half_gm, _ = topology.pair_conductance("n", CORE_PAIR, topology.CORNER["tt"], 1.2, 0.58, tmp_path)
    assert slope == pytest.approx(half_gm, rel=0.10)


@pytest.mark.xfail(strict=True, reason="the PMOS pair's output conductance at its operating point in the PMOS-only "
                   "core is about 12 % of its gm, so the DC slope is (gm - gds) / 2 and lies 12 % under gm / 2")
def test_pmos_pair_slope_against_half_gm(tmp_path):
    slope, half_gm, _ = topology.pair_conductance("p", PAIR_P, topology.CORNER["tt"], 1.2, 0.32, tmp_path)
    assert slope == pytest.approx(half_gm, rel=0.10)


def test_startup_ratio_against_the_printed_q(tmp_path):
    core, corner = topology.CORES["nmos"], topology.CORNER["tt"]
    topology.simulate(topology.bias_deck(core, corner, 0.0, {}), tmp_path)
    figures = topology.read_bias(tmp_path, core, corner)
    frequencies, impedance = leeson.read_ac(tmp_path / leeson.AC)
    admittance = 1 / impedance + figures["pair_gm_ms"] * 1e-3 / 4
    frequency = figures["f_tank_ghz"] * 1e9
    q, _ = leeson.loaded_q(frequencies, admittance, frequency)
    parallel = 1 / (q * 2 * math.pi * frequency * COIL_L)
    device_gm = figures["pair_gm_ms"] * 1e-3 / 2
    assert figures["margin"] == pytest.approx(device_gm / (2 * parallel), rel=0.10)


def test_noise_current_of_a_resistor_against_4kt_over_r(tmp_path):
    corner = topology.CORNER["tt"]
    deck = "\n".join([
        "* resistor noise across the tank", topology.kit.header("tt", "typ", 27), f".include {topology.COIL}",
        "xcoil outp outn ct 0 slant_vco_coil", "cct ct 0 10p", "ct1 outp 0 0.5p", "ct2 outn 0 0.5p",
        "r1 outp outn 2k", "itank outn outp dc 0 ac 1", ".control", "op", "ac lin 1401 1.8g 3.2g",
        "let ztank = v(outp) - v(outn)", "let zr = real(ztank)", "let zi = imag(ztank)",
        f"wrdata {leeson.AC} zr zi", "noise v(outp,outn) itank lin 29 1.8g 3.2g 1", "setplot noise1",
        "set wr_vecnames", "set wr_singlescale", "wrdata noise.txt all", ".endc", ".end"]) + "\n"
    topology.simulate(deck, tmp_path)
    frequencies, columns = topology.read_noise(tmp_path / "noise.txt")
    currents = topology.noise_currents(frequencies, topology.noise_totals(columns),
                                       leeson.read_ac(tmp_path / leeson.AC))
    hand = 4 * leeson.BOLTZMANN * (corner.temp + leeson.KELVIN) / 2000
    assert currents["r1"][frequencies == 2.4e9][0] == pytest.approx(hand, rel=0.01)


# the runner: a measure that finds no crossing is left to the readers, an error of the circuit fails the run

SMALL = ["v1 a 0 dc 0", "r1 a 0 1k", ".control", "tran 1n 10n", "let swing_high_vpp = 1", "print swing_high_vpp",
         "let swing_low_vpp = 1", "print swing_low_vpp",
         "meas tran first when v(a)=0.5 rise=1", "let f_high_ghz = 1 / first", "print f_high_ghz", ".endc", ".end"]


def test_a_measure_without_its_crossing_is_left_to_the_reader(tmp_path):
    log = topology.simulate("\n".join(["* no crossing", *SMALL]) + "\n", tmp_path)
    assert "exit code 0" in log
    with pytest.raises(topology.StudyError, match="no f_high_ghz"):
        topology.read_pushing(tmp_path)


@pytest.mark.parametrize("line", ["q1 a 0 0 nokit_npn", "x1 a 0 nokit_cell", "r2 a 0 {nokit_value}"])
def test_an_error_of_the_circuit_fails_the_run(tmp_path, line):
    with pytest.raises(topology.StudyError, match="ngspice failed"):
        topology.simulate("\n".join(["* a faulty line", line, *SMALL]) + "\n", tmp_path)
    assert (tmp_path / "run.log").is_file()


@pytest.mark.parametrize("log, code", [
    ('Error: RHS "1 / first" invalid\n', 1),
    ('Error: RHS "1 / first" is garbled here\n', 0),
    ("Error: measure  first  when(WHEN) : out of interval\nError: unknown subckt: x1 a 0 nokit_cell\n", 0),
])
def test_only_a_measure_or_let_without_value_is_left_to_the_reader(tmp_path, log, code):
    with pytest.raises(kit.KitError, match="ngspice failed"):
        kit.check(log, code, tmp_path, topology.MEASURE_ERRORS)


def test_a_measure_and_a_let_without_value_pass_the_check(tmp_path):
    log = 'Error: measure  first  when(WHEN) : out of interval\nError: RHS "1 / first" invalid\n'
    kit.check(log, 0, tmp_path, topology.MEASURE_ERRORS)
    with pytest.raises(kit.KitError, match="out of interval"):
        kit.check(log, 0, tmp_path)


# the claims of VCO1 against VCO3

def claim_run(gains, noise):
    """points and bands of the four cores at every corner: gains and noise map (core, corner) to a figure."""
    points, bands = {}, {}
    for name in topology.CORES:
        for corner in topology.CORNERS:
            bands[name, corner.name] = {} if gains.get((name, corner.name)) is None else {
                "gain_mhz_per_v": gains[name, corner.name]}
            points[name, corner.name, 0.6] = {} if noise.get((name, corner.name)) is None else {
                "pn_1mhz_dbchz": noise[name, corner.name]}
    return points, bands


def test_claim_verdicts_over_the_corners():
    assert topology.verdict({}) == "not judged, no corner where both oscillate"
    assert topology.verdict({"tt": True, "ss_hot": True}) == "holds at every corner where both oscillate (2 of 4)"
    assert topology.verdict({"tt": False, "ss_hot": False}).startswith("does not hold at any corner")
    assert topology.verdict({"tt": True, "ss_hot": False, "ff_hot": False}) == \
        "holds at tt only, of tt, ss_hot, ff_hot"


def test_gain_claim_is_judged_against_the_pmos_only_core_in_both_orders():
    corners = [corner.name for corner in topology.CORNERS]
    lower = {("pmos", corner): 150.0 for corner in corners} | {("cmos", corner): 410.0 for corner in corners} | {
        ("cmos18", corner): 140.0 for corner in corners} | {("nmos", corner): 500.0 for corner in corners}
    rows = topology.claim_rows(*claim_run(lower, {}))
    gain = {row[1]: row[3] for row in rows if "tuning gain" in row[0]}
    assert gain["complementary"].startswith("does not hold at any corner")
    assert gain["complementary at 1.8 V"].startswith("holds at every corner")
    swapped = {key: (410.0 if key[0] == "pmos" else 150.0 if key[0] == "cmos" else value)
               for key, value in lower.items()}
    gain = {row[1]: row[3] for row in topology.claim_rows(*claim_run(swapped, {})) if "tuning gain" in row[0]}
    assert gain["complementary"].startswith("holds at every corner")


def test_a_corner_where_one_core_rings_is_left_out_of_the_verdict():
    corners = [corner.name for corner in topology.CORNERS]
    gains = {("pmos", corner): 150.0 for corner in corners} | {("cmos", corner): 100.0 for corner in corners}
    gains["cmos", "ss_cold"] = None
    gains["cmos", "tt"] = 200.0
    rows = topology.claim_rows(*claim_run(gains, {}))
    row = next(row for row in rows if "tuning gain" in row[0] and row[1] == "complementary")
    assert "ss_cold 150 against --" in row[2]
    assert row[3] == "holds at ss_hot and ff_hot only, of tt, ss_hot, ff_hot"


def test_phase_noise_claim_needs_the_lower_figure_at_vco1():
    corners = [corner.name for corner in topology.CORNERS]
    noise = {("pmos", corner): -129.7 for corner in corners} | {("cmos", corner): -124.5 for corner in corners} | {
        ("cmos18", corner): -130.0 for corner in corners}
    rows = {row[1]: row[3] for row in topology.claim_rows(*claim_run({}, noise)) if "phase noise" in row[0]}
    assert rows["complementary"].startswith("holds at every corner")
    assert rows["complementary at 1.8 V"].startswith("does not hold")


def test_coupling_share_against_the_simulated_series_pair(tmp_path):
    capacitance, bank, formula, simulated = topology.coupling_share(tmp_path)
    assert 4.0e-12 < capacitance < 4.6e-12 and 0.3e-12 < bank < 0.8e-12
    assert formula == pytest.approx(simulated, rel=0.02)
    with pytest.raises(topology.StudyError, match="has no coupling MIM"):
        topology.coupling_share(tmp_path, topology.CORES["nmos"])


def test_specification_corners_of_the_complementary_core():
    core = topology.CORES["cmos18_spec"]
    found = {(job.corner, job.vtune) for job in topology.jobs(("cmos18_spec",)) if job.bench == "startup"}
    assert found == {(corner, vtune) for corner in ("tt", "ss_hot", "ff_cold", "ss_cold") for vtune in (0.0, 0.9, 1.8)}
    supplies = {corner.name: topology.supply(core, corner) for corner in core.corners}
    assert supplies == {"tt": 1.8, "ss_hot": 1.71, "ff_cold": 1.89, "ss_cold": 1.71}
    deck = topology.startup_deck(core, topology.CORNER["ff_cold"], 1.8, {})
    assert ".param vdd=1.89" in deck and "vt vtune 0 1.8" in deck
    assert core.n_pair == topology.CORES["cmos18"].n_pair and core.p_pair == topology.CORES["cmos18"].p_pair
    assert "xbp outp vtune vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 m=40" in topology.core_subcircuit(core)


def test_specification_corners_stay_out_of_the_comparison():
    points = points_for("nmos")
    for corner in topology.SPEC_CORNERS:
        for vtune in topology.SPEC_VTUNE:
            points["cmos18_spec", corner.name, vtune] = dict(points["nmos", "tt", 0.0], swing_vpp=9.0)
    bands = {(name, corner.name): {"f_min_ghz": 2.3, "f_max_ghz": 2.6, "gain_mhz_per_v": 150.0}
             for name, corners in (("nmos", topology.CORNERS), ("cmos18_spec", topology.SPEC_CORNERS))
             for corner in corners}
    text = topology.write_table(points, bands, "test", cores=("nmos", "cmos18_spec"))
    assert "slant_vco_cmos_core core (1.8 V)" in text
    assert any(line.startswith("ff_cold  1.8") for line in text.splitlines())
    swing = next(line for line in text.splitlines() if line.startswith("swing (Vpp)"))
    assert "9.000" not in swing and swing.split()[-1] == "NMOS-only"
