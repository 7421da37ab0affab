"""The device-voltage reader, on a case of known voltages and on the merged core's osc bench."""

import re
import shutil
import tomllib

import numpy as np
import pytest

from conftest import ROOT
from slant.measure import device_voltages as dv
from slant import kit
from test_tuning_pushing_benches import bench, edited, on_core

CASE = ROOT / "tests/cases/device_voltages"
NAMES = ["time", "v(vdd)", "v(vss)", "v(a)", "v(b)", "v(c)", "v(w)", "v(xdut.g1)", "v(xdut.g2)", "i(vdd)"]


def limit(name):
    rows = tomllib.loads((ROOT / "signoff/vco.limits.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == name)


def case(tmp_path, netlist=(), points=()):
    """A copy of the case, with netlist text replaced and waveform values set at (point, name, value)."""
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    cells = folder / "cells.spice"
    text = cells.read_text()
    for old, new in netlist:
        assert old in text, f"the case has no {old!r}"
        text = text.replace(old, new)
    cells.write_text(text)
    raw = folder / "osc.raw"
    lines = raw.read_text().split("\n")
    values = lines.index("Values:") + 1
    for point, name, value in points:
        line = values + point * len(NAMES) + NAMES.index(name)
        lines[line] = f"\t{value:.15e}"
    raw.write_text("\n".join(lines))
    return folder


def measure(folder, from_ns=dv.FROM_NS):
    return dv.measure(folder / "run.sp", folder / "osc.raw", from_ns)


# the case of known voltages

def test_known_voltages_just_past_each_limit(tmp_path):
    device, forward = measure(case(tmp_path))

    # xn1 drain at 1.951 V against its gate at 0 V, at 2 ns
    assert device.value == pytest.approx(1.951, abs=1e-9)
    assert (device.device.name, device.terminals, device.time) == ("xdut.xn1", ("d", "g"), pytest.approx(2e-9))
    assert device.value > limit("device_v")

    # xn2 drain at -0.301 V under its body at VSS, at 3 ns
    assert forward.value == pytest.approx(0.301, abs=1e-9)
    assert (forward.device.name, forward.terminals, forward.time) == ("xdut.xn2", ("d", "b"), pytest.approx(3e-9))
    assert forward.value > limit("forward_v")


@pytest.mark.parametrize("swap_lines", [False, True], ids=["xn1_first", "xn2_first"])
@pytest.mark.parametrize("swap_drains", [False, True], ids=["xn1_on_a", "xn1_on_b"])
def test_greater_device_kept_and_named_in_either_order(tmp_path, swap_lines, swap_drains):
    first = "XN1 A G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n"
    second = "XN2 B G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n"
    if swap_drains:
        first, second = first.replace(" A ", " B "), second.replace(" B ", " A ")
    lines = second + first if swap_lines else first + second
    folder = case(tmp_path, [("XN1 A G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n"
                              "XN2 B G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n", lines)])
    device, forward = measure(folder)

    # the device on A reaches 1.951 V, the one on B has its drain 0.301 V under VSS
    on_a, on_b = ("xdut.xn2", "xdut.xn1") if swap_drains else ("xdut.xn1", "xdut.xn2")
    assert (device.device.name, device.value) == (on_a, pytest.approx(1.951, abs=1e-9))
    assert (forward.device.name, forward.value) == (on_b, pytest.approx(0.301, abs=1e-9))


def test_pmos_drain_over_its_body_is_forward(tmp_path):
    _, forward = measure(case(tmp_path, points=[(5, "v(c)", 2.15)]))

    # xp1 drain at 2.15 V over its body at 1.8 V
    assert forward.value == pytest.approx(0.35, abs=1e-9)
    assert (forward.device.name, forward.terminals) == ("xdut.xp1", ("d", "b"))


def test_pmos_drain_under_its_body_is_not_forward(tmp_path):
    _, forward = measure(case(tmp_path, points=[(5, "v(c)", 1.2)]))
    assert (forward.device.name, forward.value) == ("xdut.xn2", pytest.approx(0.301, abs=1e-9))


def test_nmos_drain_over_its_body_is_not_forward(tmp_path):
    # xn2's drain at +0.301 V, which leaves xp1's drain at 1.9 V, 0.1 V over its body
    _, forward = measure(case(tmp_path, points=[(4, "v(b)", 0.301)]))
    assert (forward.device.name, forward.value) == ("xdut.xp1", pytest.approx(0.1, abs=1e-9))


def test_varactor_between_its_gate_and_well(tmp_path):
    # xv1's gate at 2.0 V against its well at -0.1 V, with xn1's gate raised to keep the pair below
    device, _ = measure(case(tmp_path, points=[(3, "v(w)", -0.1), (3, "v(a)", 2.0), (3, "v(xdut.g1)", 1.0)]))
    assert (device.device.name, device.terminals) == ("xdut.xv1", ("c0", "c1"))
    assert device.value == pytest.approx(2.1, abs=1e-9)


def test_points_before_the_window_are_left_out(tmp_path):
    device, forward = measure(case(tmp_path), from_ns=0)

    # at 0.5 ns, a at 5 V and b at -2 V
    assert device.value == pytest.approx(5.0, abs=1e-9)
    assert forward.value == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("until_ns, spike", [(2.9, False), (3.0, True)], ids=["before", "at"])
def test_points_after_the_window_are_left_out(tmp_path, until_ns, spike):
    # a at 9 V at 3 ns only; a window from 1 ns that ends before it reads the case's own 1.951 V
    folder = case(tmp_path, points=[(4, "v(a)", 9.0)])
    device, _ = dv.measure(folder / "run.sp", folder / "osc.raw", 1, until_ns)
    assert (device.value > 8) == spike
    if not spike:
        assert device.value == pytest.approx(1.951, abs=1e-9)


def test_window_that_ends_before_two_points_fails(tmp_path):
    folder = case(tmp_path)
    with pytest.raises(dv.VoltageError, match="up to 1.5 ns"):
        dv.measure(folder / "run.sp", folder / "osc.raw", 1, 1.5)


def test_main_prints_figures_and_places_then_removes_the_waveform(tmp_path, capsys):
    folder = case(tmp_path)
    assert dv.main([str(folder)]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^device_v = 1\.951$", out, re.M)
    assert re.search(r"^forward_v = 0\.301$", out, re.M)
    assert "device_v found at xdut.xn1 (sky130_fd_pr__nfet_01v8_lvt) d-g (a, xdut.g1)" in out
    assert "forward_v found at xdut.xn2 (sky130_fd_pr__nfet_01v8_lvt) d-b (b, vss)" in out
    assert not (folder / "osc.raw").exists()


def test_main_keeps_the_waveform_when_asked(tmp_path):
    folder = case(tmp_path)
    assert dv.main([str(folder), "--keep"]) == 0
    assert (folder / "osc.raw").is_file()


def test_main_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(case(tmp_path)))
    assert dv.main([]) == 0
    assert "device_v = 1.951" in capsys.readouterr().out


def test_main_without_a_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dv.main([]) == 2


@pytest.mark.parametrize("start", ["-1", "soon", "nan"])
def test_garbled_start_time_fails(tmp_path, start):
    assert dv.main([str(case(tmp_path)), "--from-ns", start]) == 2


# inputs that must fail

def test_missing_waveform_fails(tmp_path, capsys):
    folder = case(tmp_path)
    (folder / "osc.raw").unlink()
    with pytest.raises(dv.VoltageError, match="no such waveform"):
        measure(folder)
    assert dv.main([str(folder)]) == 1
    assert "device_v =" not in capsys.readouterr().out


def test_net_without_a_waveform_fails(tmp_path):
    folder = case(tmp_path, [("XN2 B G2 ", "XN2 B G3 ")])
    with pytest.raises(dv.VoltageError, match=r"xdut\.xn2: net xdut\.g3 has no waveform"):
        measure(folder)


@pytest.mark.parametrize("line", [
    "XN3 A\n",
    "?? A B\n",
    "XN3 A G1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n",
    "XQ1 A B nokit_cell\n",
    ".subckt inner P Q\n",
], ids=["instance_without_nets", "not_a_line", "three_net_nfet", "unknown_cell", "nested_subcircuit"])
def test_garbled_netlist_line_fails(tmp_path, line):
    folder = case(tmp_path, [("R1 G1 G2 1k\n", f"R1 G1 G2 1k\n{line}")])
    with pytest.raises(dv.VoltageError):
        measure(folder)


def test_deck_without_a_device_fails(tmp_path):
    folder = case(tmp_path)
    cells = folder / "cells.spice"
    kept = [line for line in cells.read_text().split("\n") if not line.startswith(("XN", "XP", "XV"))]
    cells.write_text("\n".join(kept))
    with pytest.raises(dv.VoltageError, match="no transistor or varactor"):
        measure(folder)


def test_window_after_the_run_fails(tmp_path):
    with pytest.raises(dv.VoltageError, match="fewer than two points"):
        measure(case(tmp_path), from_ns=3.5)


def test_subcircuit_without_ends_fails(tmp_path):
    with pytest.raises(dv.VoltageError, match="has no .ends"):
        measure(case(tmp_path, [(".ends dvcell\n", "")]))


def test_missing_include_fails(tmp_path):
    folder = case(tmp_path)
    (folder / "cells.spice").unlink()
    with pytest.raises(dv.VoltageError, match="no such netlist"):
        measure(folder)


@pytest.mark.parametrize("old, new", [
    ("\t1.951000000000000e+00", "\tnan"),
    ("\t1.951000000000000e+00", "\tone"),
    ("No. Points: 6", "No. Points: 7"),
    ("Flags: real", "Flags: complex"),
    ("No. Variables: 10", "No. Variables: ten"),
    ("Values:", "Points:"),
], ids=["not_finite", "not_a_number", "short_data", "complex", "garbled_count", "no_values"])
def test_garbled_waveform_fails(tmp_path, old, new):
    folder = case(tmp_path)
    raw = folder / "osc.raw"
    text = raw.read_text()
    assert old in text
    raw.write_text(text.replace(old, new, 1))
    with pytest.raises(dv.VoltageError):
        measure(folder)


def test_truncated_binary_waveform_fails(tmp_path):
    deck = "* rc\nv1 a 0 sin(0 1 1g)\nr1 a b 1k\nc1 b 0 1p\n.control\ntran 10p 2n\nset filetype=binary\nwrite osc.raw\n.endc\n.end\n"
    kit.run(deck, tmp_path)
    raw = tmp_path / "osc.raw"
    raw.write_bytes(raw.read_bytes()[:-8])
    with pytest.raises(dv.VoltageError, match="bytes of data"):
        dv.read_waveform(raw)


def test_binary_and_ascii_from_ngspice_agree(tmp_path):
    deck = ("* rc\nv1 a 0 sin(0 1 1g)\nr1 a b 1k\nc1 b 0 1p\n.control\ntran 10p 2n\n"
            "set filetype=binary\nwrite binary.raw\nset filetype=ascii\nwrite ascii.raw\n.endc\n.end\n")
    kit.run(deck, tmp_path)
    binary_times, binary = dv.read_waveform(tmp_path / "binary.raw")
    ascii_times, ascii = dv.read_waveform(tmp_path / "ascii.raw")
    assert sorted(binary) == sorted(ascii) == ["a", "b"]
    assert np.allclose(binary_times, ascii_times, rtol=1e-12, atol=0)
    assert np.allclose(binary["b"], ascii["b"], rtol=1e-9, atol=1e-12)
    assert np.max(binary["a"]) == pytest.approx(1.0, abs=0.01)


# a second calculation on the merged core

PAIR_MEASURES = """meas tran pair_d_max max v(xdut.outp__pair) from=80n to=100n
meas tran pair_g_min min v(xdut.outn__pair) from=80n to=100n
let vd_pair = v(xdut.outp__pair) - v(xdut.outn__pair)
meas tran vd_pair_max max vd_pair from=80n to=100n
meas tran vd_pair_min min vd_pair from=80n to=100n
print core_ma"""


def test_pair_and_mirror_against_the_benchs_own_measures(tmp_path):
    deck = on_core(edited(bench("osc"), (".param vtune=0.6", ".param vtune=1.2"), ("print core_ma", PAIR_MEASURES)))
    log = kit.run(deck, tmp_path)
    found = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+([-+\d.eE]+)", log, re.M)}
    devices = {device.name: device for device in dv.devices(*dv.read_netlist(tmp_path / "deck.sp"))}
    waveforms = dv.Waveforms(*dv.read_waveform(tmp_path / "osc.raw"), 80e-9)

    # the pair's drain and gate are the outputs behind the tank straps; the bench's p_max and n_min, taken
    # on those nets over the same window, bound its drain-to-gate voltage
    for name in ("xdut.x124", "xdut.x183"):
        pair = dv.device_voltage([devices[name]], waveforms)
        assert {devices[name].nets[terminal] for terminal in pair.terminals} == {"xdut.outp__pair",
                                                                                "xdut.outn__pair"}
        assert pair.value == pytest.approx(max(found["vd_pair_max"], -found["vd_pair_min"]), abs=1e-4)
        assert pair.value == pytest.approx(found["pair_d_max"] - found["pair_g_min"], abs=1e-3)

    # the mirror diode has the IREF pin against VDD on its gate and drain; the bench prints the pin's mean
    diode = dv.device_voltage([devices["xdut.x116"]], waveforms)
    assert diode.value == pytest.approx(1.2 - found["iref_v"], abs=1e-3)
    source = dv.device_voltage([devices["xdut.x10"]], waveforms)
    assert source.value == pytest.approx(1.2 - found["iref_v"], abs=1e-3)


def test_cell_defined_twice_alike_is_read_once(tmp_path):
    folder = case(tmp_path)
    run = folder / "run.sp"
    run.write_text(run.read_text().replace(".include cells.spice\n", ".include cells.spice\n.include cells.spice\n"))
    assert [device.name for device in dv.devices(*dv.read_netlist(run))] == [
        "xdut.xn1", "xdut.xn2", "xdut.xp1", "xdut.xv1"]


def test_cell_defined_twice_differently_fails(tmp_path):
    folder = case(tmp_path)
    (folder / "other.spice").write_text((folder / "cells.spice").read_text().replace("XN2 B G2", "XN2 C G2"))
    run = folder / "run.sp"
    run.write_text(run.read_text().replace(".include cells.spice\n", ".include cells.spice\n.include other.spice\n"))
    with pytest.raises(dv.VoltageError, match="defined twice, differently"):
        dv.read_netlist(run)
