"""The leeson bench: the tank's Q, the Leeson expression, and the script on a signoff run and on the core."""

import math
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from slant import kit
from slant.measure import leeson
from test_tuning_pushing_benches import bench, on_core

CASE = ROOT / "tests/cases/leeson/tt"
# the figures that signoff's post printed for the case's run (tests/cases/leeson/README)
CASE_FIGURES = {"q_loaded": 7.74735, "rp_ohm": 507.434, "ps_dbm": 0.287061, "pn_1mhz_dbchz": -124.488,
                "fom_db": 187.929, "f_tank_ghz": 2.61112, "pair_gm_ms": 29.5393}
SWEEP = np.arange(1.8e9, 3.2e9 + 1, 1e6)


def run_folder(deck, folder):
    """Run a deck on the core as signoff lays out a run folder: run.sp and run.log."""
    log = kit.run(deck, folder)
    shutil.copy(folder / "deck.sp", folder / "run.sp")
    (folder / "run.log").write_text(log)
    return log


def post(module, folder, *arguments):
    done = subprocess.run([sys.executable, "-m", module, *arguments, str(folder)], cwd=ROOT, capture_output=True,
                          text=True)
    found = {}
    for line in done.stdout.split("\n"):
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return done.returncode, found, done.stderr


def parallel_rlc(resistance, inductance, capacitance, frequencies=SWEEP):
    omega = 2 * np.pi * frequencies
    return 1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance)


# the tank's Q

def test_q_of_parallel_rlc_at_resonance():
    resistance, inductance, capacitance = 500.0, 1e-9, 4e-12
    resonance = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    q, rp = leeson.loaded_q(SWEEP, parallel_rlc(resistance, inductance, capacitance), resonance)
    # R / (w0 L) = 500 / 15.811 ohm
    assert q == pytest.approx(31.62, rel=1e-3)
    assert rp == pytest.approx(resistance, rel=1e-6)
    assert leeson.resonance(SWEEP, parallel_rlc(resistance, inductance, capacitance)) == pytest.approx(resonance,
                                                                                                     rel=1e-5)


def test_q_of_parallel_rlc_off_resonance():
    """Off resonance f / (2 G) dB/df is Q (x + 1/x) / 2 at x = f / f0."""
    resistance, inductance, capacitance = 300.0, 1.2e-9, 3e-12
    resonance = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    q0 = resistance / (2 * math.pi * resonance * inductance)
    q, _ = leeson.loaded_q(SWEEP, parallel_rlc(resistance, inductance, capacitance), 1.05 * resonance)
    assert q == pytest.approx(q0 * (1.05 + 1 / 1.05) / 2, rel=1e-3)


def test_q_of_parallel_rlc_from_ngspice(tmp_path):
    """The deck's wrdata columns, read back, for a parallel RLC of Q 25 at 2.5 GHz."""
    inductance, capacitance = 1e-9, 1 / ((2 * math.pi * 2.5e9) ** 2 * 1e-9)
    resistance = 25 * 2 * math.pi * 2.5e9 * inductance
    kit.run("\n".join([
        "* parallel rlc",
        f"r1 a b {resistance}", f"l1 a b {inductance}", f"c1 a b {capacitance}", "rb b 0 1e9",
        "itank b a dc 0 ac 1",
        ".control", "ac lin 1401 1.8g 3.2g", "let ztank = v(a) - v(b)", "let zr = real(ztank)",
        "let zi = imag(ztank)", "wrdata leeson_ac.txt zr zi", ".endc", ".end"]), tmp_path)
    frequencies, impedance = leeson.read_ac(tmp_path / leeson.AC)
    q, rp = leeson.loaded_q(frequencies, 1 / impedance, 2.5e9)
    assert q == pytest.approx(25, rel=2e-3)
    assert rp == pytest.approx(resistance, rel=2e-3)


def test_tank_with_gain_fails():
    with pytest.raises(leeson.LeesonError, match="has gain"):
        leeson.loaded_q(SWEEP, parallel_rlc(-500.0, 1e-9, 4e-12), 2.5e9)


@pytest.mark.parametrize("frequency", [1.8e9, 3.2e9, 3.5e9])
def test_frequency_outside_sweep_fails(frequency):
    with pytest.raises(leeson.LeesonError, match="not inside the sweep"):
        leeson.loaded_q(SWEEP, parallel_rlc(500.0, 1e-9, 4e-12), frequency)


# the Leeson expression

def test_leeson_by_hand():
    # 2 F k T / Ps = 2 x 5/3 x 1.380649e-23 x 300.15 / 1e-3 = 1.38134e-17, -168.597 dB
    # (f0 / (2 Q df))^2 = (2.5e9 / 16e6)^2 = 24414.06, and 1 + that is +43.8766 dB
    assert leeson.leeson(5 / 3, 27, 1e-3, 2.5e9, 8) == pytest.approx(-124.7204, abs=1e-3)
    # 124.7204 + 20 log10(2500) - 10 log10(3 mW) = 124.7204 + 67.9588 - 4.7712
    assert leeson.figure_of_merit(-124.7204, 2.5e9, 3.0) == pytest.approx(187.908, abs=1e-3)


def test_noise_factor_two_is_3db_above_one():
    one, two = (leeson.leeson(factor, 27, 1e-3, 2.5e9, 8) for factor in (1, 2))
    assert two - one == pytest.approx(10 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("q, power, shift", [(16, 1e-3, -6.02), (8, 2e-3, -3.01)], ids=["twice_q", "twice_power"])
def test_q_and_power_move_figure(q, power, shift):
    base = leeson.leeson(5 / 3, 27, 1e-3, 2.5e9, 8)
    assert leeson.leeson(5 / 3, 27, power, 2.5e9, q) - base == pytest.approx(shift, abs=0.01)


@pytest.mark.parametrize("arguments", [(0.9, 27, 1e-3, 2.5e9, 8), (2, 27, 0, 2.5e9, 8), (2, 27, 1e-3, 2.5e9, -1),
                                       (2, -300, 1e-3, 2.5e9, 8)], ids=["factor_below_1", "no_power", "negative_q",
                                                                        "below_absolute_zero"])
def test_leeson_refuses(arguments):
    with pytest.raises(leeson.LeesonError):
        leeson.leeson(*arguments)


# the script on signoff's run at tt

def test_case_gives_signoff_figures():
    code, found, error = post("slant.measure.leeson", CASE, "--temp", "27")
    assert code == 0, error
    for name, value in CASE_FIGURES.items():
        assert found[name] == pytest.approx(value, rel=1e-5), name


def test_case_by_hand():
    """The printed figures against the expression written out here, from the log's swing, frequency and power."""
    code, found, error = post("slant.measure.leeson", CASE, "--temp", "27")
    assert code == 0, error
    log = (CASE / "run.log").read_text()
    swing, frequency, dc_mw, factor = (float(next(line.split("=")[1] for line in log.split("\n")
                                                  if line.startswith(f"{name} ="))) for name in
                                       ("swing_vpp", "f_ghz", "dc_mw", "noise_factor"))
    power = (swing / 2) ** 2 / (2 * found["rp_ohm"])
    assert 10 * math.log10(power * 1e3) == pytest.approx(found["ps_dbm"], abs=0.01)
    hand = 10 * math.log10(2 * factor * 1.380649e-23 * 300.15 / power *
                           (1 + (frequency * 1e9 / (2 * found["q_loaded"] * 1e6)) ** 2))
    print(f"\nleeson at tt, VTUNE 0.6 V: {found['pn_1mhz_dbchz']:.3f} printed, {hand:.3f} dBc/Hz from the "
          "expression written out in the test")
    assert found["pn_1mhz_dbchz"] == pytest.approx(hand, abs=0.5)
    assert found["fom_db"] == pytest.approx(-hand + 20 * math.log10(frequency * 1e3) - 10 * math.log10(dc_mw),
                                            abs=0.5)


def damaged(tmp_path, name=None, change=None, remove=False):
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    # the spiral's include is relative to the case folder
    deck = (folder / "run.sp").read_text().replace('"../../../../cells/', f'"{ROOT}/cells/')
    (folder / "run.sp").write_text(deck)
    if name:
        path = folder / name
        if remove:
            path.unlink()
        else:
            path.write_text(change(path.read_text()))
    return folder


def _truncated(text):
    lines = text.split("\n")
    lines[700] = " ".join(lines[700].split()[:3])
    return "\n".join(lines)


def _without_pair(text):
    # the pair's gates moved to VSS, so that no transistor is cross-coupled
    return text.replace("X124 VSS OUTN__pair", "X124 VSS VSS").replace("X183 VSS OUTP__pair", "X183 VSS VSS")


@pytest.mark.parametrize("name, change, remove, says", [
    (leeson.AC, None, True, "leeson_ac.txt"),
    (leeson.AC, _truncated, False, "not a row of frequency"),
    (leeson.AC, lambda text: text.replace("e+00", "e+0x", 1), False, "not a row of numbers"),
    (leeson.AC, lambda text: "\n".join(text.split("\n")[:2]), False, "too few"),
    ("run.log", lambda text: text.replace("swing_vpp =", "swing =", 1), False, "prints no swing_vpp"),
    ("run.log", lambda text: text.replace("     device m.xdut.x444", "     dev m.xdut.x444"), False,
     "not a row of the show table|no column"),
    ("run.log", lambda text: text.replace("         gm   ", "         gmx  "), False, "no gm"),
    ("cells.spice", _without_pair, False, "no cross-coupled pair"),
], ids=["no_ac", "truncated_ac", "garbled_ac", "short_ac", "no_swing", "garbled_show", "no_gm", "no_pair"])
def test_damaged_case_fails(tmp_path, name, change, remove, says):
    code, found, error = post("slant.measure.leeson", damaged(tmp_path, name, change, remove), "--temp", "27")
    assert code == 1
    assert not found
    assert re.search(says, error), error


def _passive(text):
    # the impedance of a parallel RLC of 500 ohm, 1 nH and 4 pF, which has no gain anywhere
    rows = []
    for line in text.split("\n"):
        if line.split():
            frequency = float(line.split()[0])
            impedance = 1 / parallel_rlc(500.0, 1e-9, 4e-12, np.array([frequency]))[0]
            rows.append(f" {frequency:.8e}  {impedance.real:.8e}  {frequency:.8e}  {impedance.imag:.8e} ")
    return "\n".join(rows) + "\n"


def test_bias_point_without_gain_fails(tmp_path):
    """An AC run whose core has no gain at f0 is not at the bias point that the core starts from."""
    code, found, error = post("slant.measure.leeson", damaged(tmp_path, leeson.AC, _passive), "--temp", "27")
    assert code == 1
    assert not found
    assert "no gain" in error


def test_no_temperature_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert leeson.main([str(damaged(tmp_path))]) == 1
    monkeypatch.setenv("SIGNOFF_TEMP", "warm")
    assert leeson.main([str(damaged(tmp_path / "again"))]) == 1


# the bench on the core, with a second simulation of the tank

def test_q_against_bandwidth_of_tank_with_gain_taken_out_in_ngspice(tmp_path):
    """A second calculation of Q and Rp at tt, VTUNE 0.6 V.

    The first run gives the script's figures. The second takes the pair's transconductance out inside
    ngspice, with a controlled current source across each pair transistor at its gm from the first run
    that senses the transistor's gate-source voltage at AC only,
    and reads the tank's Q as f / bandwidth at -3 dB and Rp as the peak of |Z|. The script's Q is taken
    at the same frequency, the peak's.
    """
    first = tmp_path / "first"
    log = run_folder(on_core(bench("leeson")), first)
    found_devices = leeson.devices(*leeson.read_netlist(first / "run.sp"))
    pair = leeson.pair_devices(found_devices)
    gm = leeson.shown(found_devices, pair, leeson.show_tables(log), "gm")
    sources = []
    for index, device in enumerate(pair):
        drain = next(device.nets[end] for end in ("d", "s") if leeson._output(device.nets[end]))
        source = next(device.nets[end] for end in ("d", "s") if not leeson._output(device.nets[end]))
        # the transistor draws gm v(gate, source) out of its drain node; this puts it back in the AC run
        # only, sensing the gate through a buffer and a high-pass of 0.16 Hz so that the bias point stays
        sources += [f"esense{index} sense{index} 0 {device.nets['g']} {source} 1",
                    f"cblock{index} sense{index} ac{index} 1", f"rblock{index} ac{index} 0 1",
                    f"gcancel{index} {source} {drain} ac{index} 0 {gm[device.name]}"]
    deck = bench("leeson")
    deck = deck.replace(".control", "\n".join(sources) + "\n.control", 1)
    deck = deck[:deck.index("tran 5p")] + ".endc\n.end\n"
    second = tmp_path / "second"
    kit.run(on_core(deck), second)
    frequencies, impedance = leeson.read_ac(second / leeson.AC)
    magnitude = np.abs(impedance)
    peak = int(np.argmax(magnitude))
    assert 10 < peak < len(magnitude) - 10
    level = magnitude[peak] / math.sqrt(2)
    below = np.interp(level, magnitude[:peak + 1], frequencies[:peak + 1])
    above = np.interp(-level, -magnitude[peak:], frequencies[peak:])
    q_bandwidth = frequencies[peak] / (above - below)

    first_frequencies, first_impedance = leeson.read_ac(first / leeson.AC)
    admittance = 1 / first_impedance + sum(gm.values()) / 4
    q, rp = leeson.loaded_q(first_frequencies, admittance, frequencies[peak])
    print(f"\ntank at tt, VTUNE 0.6 V: Q {q:.3f} from the script and {q_bandwidth:.3f} from the bandwidth, "
          f"Rp {rp:.1f} and {magnitude[peak]:.1f} ohm, peak at {frequencies[peak] / 1e9:.3f} GHz")
    assert q == pytest.approx(q_bandwidth, rel=0.05)
    assert rp == pytest.approx(magnitude[peak], rel=0.03)

    code, found, error = post("slant.measure.leeson", first, "--temp", "27")
    assert code == 0, error
    # where B crosses zero and where |Z| peaks part by the coil's series loss, by about 0.5 % here
    assert found["f_tank_ghz"] == pytest.approx(frequencies[peak] / 1e9, rel=0.01)
