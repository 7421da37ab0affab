"""The topology comparison: NMOS-only, PMOS-only and complementary cores on one tank.

    python -m slant.analysis.topology margin [-j CORES] [--core NAME ...] FOLDER
    python -m slant.analysis.topology run [-j CORES] FOLDER
    python -m slant.analysis.topology table FOLDER doc/topology_table.rst

Every core has the coil model, the two 270-finger banks of slant_vco_core and
the kit's continuous models, and its decks are written here with each kit
device once, m equal to its fingers. `margin` runs the bias point of each
core at ss_hot with VTUNE = 0 V and prints its start-up margin. `run` runs
at every corner and VTUNE point a start-up run, a pushing run and a bias-point
run, and at every corner two runs 0.1 V apart at mid band; `table` reads
them into the study's table.
"""

import argparse
import csv
import math
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from slant import kit
from slant import netlist as merged_netlist
from slant.analysis import commit
from slant.keys import (CMOS_BANK, CMOS_MIRROR, CMOS_N_PAIR, CMOS_P_PAIR, CMOS_TANK_MIM, CORE_BANK, CORE_MIRROR,
                        CORE_PAIR, CT_MIM, PAIR_P, TANK_MIM)
from slant.measure import device_voltages, leeson, startup
from slant.measure.headroom import HeadroomError, printed, show_tables, shown
from slant.sizes import BankSizes, MirrorSizes, PairSizes

ROOT = Path(__file__).resolve().parents[2]
COIL = ROOT / "cells/slant_spiral.spice"
EXTRACTED = ROOT / "build/extracted"
VTUNE = (0.0, 0.6, 1.2)
MID_BAND = (0.55, 0.65)
PUSH = 0.05
RUN_NS = 400
SEED = 1
WINDOW_NS = 20
KINDS = {"n": "sky130_fd_pr__nfet_01v8_lvt", "p": "sky130_fd_pr__pfet_01v8_lvt"}
MIM = "sky130_fd_pr__cap_mim_m3_1"
VARACTOR = "sky130_fd_pr__cap_var_lvt"
RESISTOR = "sky130_fd_pr__res_xhigh_po_0p69"
PAIR_KEYS = {"p": ("slant_pair_p_tk", PAIR_P)}
VOLTAGES = "voltages.txt"


class StudyError(ValueError):
    """A run or result file that cannot give the study's figures."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    passives: str
    supply: int                   # the core's nominal (0), low (1) or high (2) supply


CORNERS = (
    Corner("tt", "tt", 27, "typ", 0),
    Corner("ss_hot", "ss", 125, "high", 1),
    Corner("ss_cold", "ss", -40, "high", 1),
    Corner("ff_hot", "ff", 125, "high", 1),
)
# the corners of signoff/vco_cmos.limits.toml, where the second release's core is held
SPEC_CORNERS = (CORNERS[0], CORNERS[1], Corner("ff_cold", "ff", -40, "low", 2), CORNERS[2])
SPEC_VTUNE = (0.0, 0.9, 1.8)
CORNER = {corner.name: corner for corner in CORNERS + SPEC_CORNERS}


@dataclass(frozen=True)
class Core:
    name: str
    title: str
    supply: tuple                 # nominal, low and high supply
    n_pair: tuple = ()            # PairSizes fields as (key, value) pairs
    p_pair: tuple = ()
    ratio: int = 0                # source fingers per diode finger, 0 for a core without a source
    source_node: str = ""         # ct, or the PMOS sources
    tank_mim: float = 0.0         # side of each output's square MIM
    coupling_mim: float = 0.0     # side of each bank's series MIM, 0 for banks on the outputs
    bias_resistor: float = 0.0    # length of each bank gate's bias resistor
    gate_bias: float = 0.0
    centre_tap: str = "ct"        # ct, vss or open
    extracted: tuple = ()         # kinds of pair taken from their extracted test key
    corners: tuple = CORNERS
    vtune: tuple = VTUNE
    bank_fingers: int = CORE_BANK["fingers"]

    @property
    def sourced(self):
        return self.ratio > 0

    def pairs(self):
        return [(kind, PairSizes(**dict(sizes))) for kind, sizes in (("n", self.n_pair), ("p", self.p_pair))
                if sizes]


def _sizes(values):
    return tuple(sorted(values.items()))


def _pmos(fingers):
    return _sizes(dict(PAIR_P, fingers=fingers))


# the NMOS-only core is slant_vco_core's schematic; the others are sized for the same start-up margin at
# ss_hot with VTUNE = 0 V, and their tank MIM trimmed to the same band at tt
CORES = {
    "nmos": Core("nmos", "NMOS-only", (1.2, 1.14, 1.26), n_pair=_sizes(CORE_PAIR), ratio=CORE_MIRROR["ratio"],
                 source_node="ct", tank_mim=TANK_MIM["width"], centre_tap="ct"),
    "pmos": Core("pmos", "PMOS-only", (1.2, 1.14, 1.26), p_pair=_sizes(PAIR_P), ratio=58, source_node="tail",
                 tank_mim=1.0, coupling_mim=46.0, bias_resistor=20.0, gate_bias=0.58, centre_tap="vss",
                 extracted=("p",)),
    "cmos": Core("cmos", "complementary", (1.2, 1.14, 1.26), n_pair=_sizes(dict(CORE_PAIR, fingers=24)),
                 p_pair=_pmos(28), tank_mim=2.0, centre_tap="open"),
    "cmos18": Core("cmos18", "complementary at 1.8 V", (1.8, 1.71, 1.89),
                   n_pair=_sizes(dict(CORE_PAIR, fingers=12)), p_pair=_pmos(24), ratio=14, source_node="top",
                   tank_mim=12.0, centre_tap="open"),
}
# slant_vco_cmos_core's sizes, the core above with banks of one step of the later switched bank, at the corners
# and VTUNE points of the second release's specification
CORES["cmos18_spec"] = replace(CORES["cmos18"], name="cmos18_spec", title="slant_vco_cmos_core",
                               n_pair=_sizes(CMOS_N_PAIR), p_pair=_sizes(CMOS_P_PAIR), ratio=CMOS_MIRROR["ratio"],
                               tank_mim=CMOS_TANK_MIM["width"], bank_fingers=CMOS_BANK["fingers"],
                               corners=SPEC_CORNERS, vtune=SPEC_VTUNE)
# the cores that the comparison tables hold against one another, at the study's own corners and VTUNE points
COMPARED = ("nmos", "pmos", "cmos", "cmos18")


def number(value):
    return f"{value:g}"


def pair_lines(core, kind, sizes, key=None):
    """The cross-coupled pair of one kind, as kit devices or as the instance of its extracted test key."""
    if kind == "n":
        source, body = "vss", "vss"
    else:
        source = core.source_node if core.sourced and core.source_node != "ct" else "vdd"
        body = "vdd"
    if key:
        return [f"xpair_{kind} outp outn {source} {body} vss {key}"]
    device = f"w={number(sizes.finger_width)} l={number(sizes.length)} m={sizes.fingers} mult={sizes.fingers}"
    return [f"x{kind}a outp outn {source} {body} {KINDS[kind]} {device}",
            f"x{kind}b outn outp {source} {body} {KINDS[kind]} {device}"]


def core_subcircuit(core, keys=None):
    """The core as a subcircuit with ports vdd vss vtune iref vbias outp outn."""
    keys = keys or {}
    lines = [f".subckt topology_{core.name} vdd vss vtune iref vbias outp outn lscale=1"]
    for kind, sizes in core.pairs():
        lines += pair_lines(core, kind, sizes, keys.get(kind))

    # banks, on the outputs or behind their coupling MIM with the gates biased through a resistor
    bank = BankSizes(**(CORE_BANK | {"fingers": core.bank_fingers}))
    for side in ("p", "n"):
        output = f"out{side}"
        gate = f"g{side}" if core.coupling_mim else output
        if core.coupling_mim:
            side_mim = number(core.coupling_mim)
            lines.append(f"xc{side} {output} {gate} {MIM} w={side_mim} l={side_mim}")
            lines.append(f"xr{side} {gate} vbias vss {RESISTOR} l={number(core.bias_resistor)}")
        lines.append(f"xb{side} {gate} vtune vss {VARACTOR} w={number(bank.finger_width)} "
                     f"l={number(bank.length)} m={bank.fingers}")
        lines.append(f"xt{side} {output} vss {MIM} w={number(core.tank_mim)} l={number(core.tank_mim)}")

    if core.sourced:
        mirror = MirrorSizes(**(CORE_MIRROR | {"ratio": core.ratio}))
        device = f"w={number(mirror.finger_width)} l={number(mirror.length)}"
        lines.append(f"xdiode iref iref vdd vdd {KINDS['p']} {device} m={mirror.diode_fingers} "
                     f"mult={mirror.diode_fingers}")
        lines.append(f"xsource {core.source_node} iref vdd vdd {KINDS['p']} {device} "
                     f"m={mirror.source_fingers} mult={mirror.source_fingers}")
        lines.append(f"xdecoupling {core.source_node} vss {MIM} w={number(CT_MIM['width'])} "
                     f"l={number(CT_MIM['length'])}")

    tap = {"ct": "ct", "vss": "vss", "open": "ct_open"}[core.centre_tap]
    lines.append(f"xcoil outp outn {tap} vss slant_vco_coil lscale={{lscale}}")
    lines.append(f".ends topology_{core.name}")
    return "\n".join(lines) + "\n"


def key_files(core, folder):
    """Each extracted pair key that the core uses, merged into the folder: kind to (cell, path)."""
    found = {}
    for kind in core.extracted:
        cell, sizes = PAIR_KEYS[kind]
        if dict(core.p_pair if kind == "p" else core.n_pair) != sizes:
            raise StudyError(f"{core.name}: its {kind} pair is not at the size of {cell}")
        source = EXTRACTED / f"{cell}.spice"
        if not source.is_file():
            raise StudyError(f"{source}: no extraction; run signoff extract signoff/primitives.toml {cell}")
        target = Path(folder, f"{cell}.spice").resolve()
        merged_netlist.convert(source, target)
        found[kind] = (cell, target)
    return found


def supply(core, corner):
    return core.supply[corner.supply]


def top(core, corner, keys):
    """The deck's opening: models, the coil, the core and its parameters."""
    lines = [kit.header(corner.process, corner.passives, corner.temp), f".option seed={SEED}", f".include {COIL}"]
    lines += [f".include {path}" for _, path in keys.values()]
    lines.append(core_subcircuit(core, {kind: cell for kind, (cell, _) in keys.items()}))
    lines += [f".param vdd={number(supply(core, corner))}", ".param iref=100u",
              f".param vbias={number(core.gate_bias)}", ".param lscale=1", ".param push=0"]
    return "\n".join(lines)


def circuit(core, supply_line, iref_line, vtune):
    tune = vtune if isinstance(vtune, str) else number(vtune)
    lines = [f"xdut vdd vss vtune iref vbias outp outn topology_{core.name} lscale={{lscale}}",
             supply_line, "vss vss 0 0", f"vt vtune 0 {tune}", "vb vbias 0 {vbias}",
             iref_line if core.sourced else "viref iref 0 0", "cp outp vss 20f", "cn outn vss 20f"]
    return "\n".join(lines)


def window(start_ns):
    return f"from={start_ns}n to={start_ns + WINDOW_NS}n"


def startup_deck(core, corner, vtune, keys):
    """Growth from the bias step, the settled figures over the last 20 ns, and every node for device_v."""
    if core.sourced:
        supply_line, iref_line = "vdd vdd 0 {vdd}", "iref iref 0 pwl(0 0 1n 0 1.01n {iref})"
    else:
        supply_line, iref_line = "vdd vdd 0 pwl(0 0 1n 0 1.01n {vdd})", ""
    start = RUN_NS - WINDOW_NS
    measures = [
        f"meas tran vd_max max vd {window(start)}",
        f"meas tran vd_min min vd {window(start)}",
        f"meas tran supply avg i(vdd) {window(start)}",
        f"meas tran common avg vc {window(start)}",
        f"meas tran first when vd=0 rise=1 td={start}n",
        f"meas tran last when vd=0 rise=41 td={start}n",
        "let core_ma = abs(supply) * 1000",
        "let swing_vpp = vd_max - vd_min",
        "let f_ghz = 40 / (last - first) / 1e9",
        "let cm_v = common",
        "print core_ma swing_vpp f_ghz cm_v",
    ]
    if core.sourced:
        measures += [f"let vsd = v(vdd) - v(xdut.{core.source_node})",
                     f"meas tran vsd_least min vsd {window(start)}",
                     f"meas tran pin avg v(iref) {window(start)}",
                     "let vsd_v = vsd_least", "let iref_v = pin", "print vsd_v iref_v"]
    return "\n".join([
        f"* topology startup: {core.title} core at {corner.name}, VTUNE {number(vtune)} V",
        top(core, corner, keys),
        circuit(core, supply_line, iref_line, vtune),
        "inoise vss outp dc 0 trrandom(2 50p 0 2u 0)",
        ".control",
        f"tran 5p {RUN_NS}n 0 5p",
        "set filetype=binary",
        f"write {device_voltages.WAVEFORM}",
        "let vd = v(outp) - v(outn)",
        "let vc = (v(outp) + v(outn)) / 2",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata startup.txt vd",
        *measures,
        "show m : vdsat gm id",
        ".endc",
        ".end",
    ]) + "\n"


def swing_name(label):
    """The swing printed beside a steady run's frequency: f_below_ghz gives swing_below_vpp."""
    return "swing_" + label.removeprefix("f_").removesuffix("_ghz") + "_vpp"


def steady_run(label, start=80):
    """One 100 ns run from the bias point and a kick, its frequency over 40 periods after 80 ns and its swing
    over the last 20 ns."""
    return [
        "reset",
        "tran 5p 100n 0 5p",
        "let vd = v(outp) - v(outn)",
        f"meas tran vd_top max vd {window(start)}",
        f"meas tran vd_bottom min vd {window(start)}",
        f"let {swing_name(label)} = vd_top - vd_bottom",
        f"print {swing_name(label)}",
        f"meas tran first when vd=0 rise=1 td={start}n",
        f"meas tran last when vd=0 rise=41 td={start}n",
        f"let {label} = 40 / (last - first) / 1e9",
        f"print {label}",
        "destroy",
    ]


def pushing_deck(core, corner, vtune, keys):
    lines = [f"* topology pushing: {core.title} core at {corner.name}, VTUNE {number(vtune)} V",
             top(core, corner, keys),
             circuit(core, "vdd vdd 0 {vdd + push}", "iref iref 0 dc {iref}", vtune),
             "ikick vss outp pwl(0 0 1n 0 1.1n 50u 1.2n 0)",
             ".control"]
    for label, step in (("f_high_ghz", PUSH), ("f_low_ghz", -PUSH)):
        lines += [f"alterparam push = {number(step)}", *steady_run(label)]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def gain_deck(core, corner, keys):
    """Two runs 0.1 V apart about VTUNE = 0.6 V, for the tuning gain at mid band."""
    lines = [f"* topology gain: {core.title} core at {corner.name}, VTUNE {number(MID_BAND[0])} and "
             f"{number(MID_BAND[1])} V",
             top(core, corner, keys),
             ".param vtune_mid=0.6",
             circuit(core, "vdd vdd 0 {vdd}", "iref iref 0 dc {iref}", "{vtune_mid}"),
             "ikick vss outp pwl(0 0 1n 0 1.1n 50u 1.2n 0)",
             ".control"]
    for label, tune in zip(("f_below_ghz", "f_above_ghz"), MID_BAND):
        lines += [f"alterparam vtune_mid = {number(tune)}", *steady_run(label)]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def bias_deck(core, corner, vtune, keys):
    """The bias point: the show table, the tank's impedance between the outputs, and each device's noise."""
    return "\n".join([
        f"* topology bias: {core.title} core at {corner.name}, VTUNE {number(vtune)} V",
        top(core, corner, keys),
        circuit(core, "vdd vdd 0 {vdd}", "iref iref 0 dc {iref}", vtune),
        "itank outn outp dc 0 ac 1",
        ".control",
        "op",
        "show m : gm gds id vdsat",
        "ac lin 1401 1.8g 3.2g",
        "let ztank = v(outp) - v(outn)",
        "let zr = real(ztank)",
        "let zi = imag(ztank)",
        f"wrdata {leeson.AC} zr zi",
        "noise v(outp,outn) itank lin 29 1.8g 3.2g 1",
        "setplot noise1",
        "set wr_vecnames",
        "set wr_singlescale",
        "wrdata noise.txt all",
        ".endc",
        ".end",
    ]) + "\n"


# the control lines' own failures, when a core that does not oscillate leaves a measure without its crossing
# and a let without its value; the readers then find no figure, and judge the run
MEASURE_ERRORS = re.compile(r'^Error: (measure |RHS ".*" invalid$)')


def simulate(deck, folder):
    """Run a deck with one ngspice thread in its own folder; returns the log, which the readers judge.

    An error of the circuit or the simulation (any line the kit's runner takes as an error, other than a
    measure or a let that found no value) or an exit code other than 0 fails the run.
    """
    try:
        log, code = kit.launch(deck, folder, device_voltages.DECK)
        log += f"\nexit code {code}\n"
        Path(folder, "run.log").write_text(log)
        kit.check(log, code, folder, MEASURE_ERRORS)
    except kit.KitError as error:
        raise StudyError(str(error)) from None
    return log


# readers

def _printed(log, name, where):
    try:
        return printed(log, name)
    except HeadroomError as error:
        raise StudyError(f"{where}: {error}") from None


def _text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"{path}: {error}") from None


def _log(folder):
    return _text(Path(folder, "run.log"))


def _deck_devices(folder):
    try:
        return device_voltages.devices(*device_voltages.read_netlist(Path(folder, device_voltages.DECK)))
    except device_voltages.VoltageError as error:
        raise StudyError(str(error)) from None


def read_startup(folder, core):
    """The start-up time and the settled figures of a start-up run; a core that did not start has no swing."""
    folder = Path(folder)
    try:
        times, values = startup.read(folder / "startup.txt")
        periods = startup.envelope(times, values, startup.crossings(times, values))
        value, reason = startup.startup_ns(periods, times[-1] * 1e9, 1.0)
    except startup.WaveformError as error:
        raise StudyError(str(error)) from None
    figures = {"startup_ns": value, "started": reason is None, "reason": reason or ""}
    if reason:
        return figures
    log = _log(folder)
    for name in ("core_ma", "swing_vpp", "f_ghz", "cm_v"):
        figures[name] = _printed(log, name, folder)
    if core.sourced:
        figures["vsd_v"] = _printed(log, "vsd_v", folder)
        figures["iref_v"] = _printed(log, "iref_v", folder)
        found = _deck_devices(folder)
        net = f"xdut.{core.source_node}"
        sources = [device for device in found if device.kind == "p" and device.nets["g"] == "iref" and
                   {device.nets["d"], device.nets["s"]} == {net, "vdd"}]
        if not sources:
            raise StudyError(f"{folder}: no current source from vdd to {net}")
        try:
            vdsat = shown(found, sources, show_tables(log), "vdsat")
        except HeadroomError as error:
            raise StudyError(f"{folder}: {error}") from None
        figures["vdsat_v"] = max(vdsat.values())
        figures["headroom_v"] = figures["vsd_v"] - figures["vdsat_v"]
    voltages = _text(folder / VOLTAGES)
    for name in ("device_v", "forward_v"):
        figures[name] = _printed(voltages, name, folder / VOLTAGES)
    return figures


def device_voltages_of(folder):
    """device_v and forward_v from the start-up run's waveform, into voltages.txt; the waveform is then removed."""
    folder = Path(folder)
    raw = folder / device_voltages.WAVEFORM
    try:
        device, forward = device_voltages.measure(folder / device_voltages.DECK, raw, 1.0)
        (folder / VOLTAGES).write_text(f"device_v = {device.value:.6g}\nforward_v = {forward.value:.6g}\n"
                                       f"device_v found at {device.describe()}\n"
                                       f"forward_v found at {forward.describe()}\n")
    except device_voltages.VoltageError as error:
        (folder / VOLTAGES).write_text(f"no device voltages: {error}\n")
    finally:
        raw.unlink(missing_ok=True)


def read_steady(folder, labels):
    """The frequencies of a folder's steady runs, from {label: where the run is}, or None and the reason where
    a run's swing at its end is under the start-up threshold, which is ringing after the kick."""
    log = _log(folder)
    swings = {label: _printed(log, swing_name(label), folder) for label in labels}
    low = [f"{value:.3g} Vpp at {labels[label]}" for label, value in swings.items() if value < startup.MIN_SWING]
    if low:
        return None, f"no oscillation, {' and '.join(low)} under {startup.MIN_SWING:g} Vpp"
    return {label: _printed(log, label, folder) for label in labels}, ""


def read_pushing(folder):
    found, reason = read_steady(folder, {"f_high_ghz": f"VDD + {number(PUSH * 1e3)} mV",
                                         "f_low_ghz": f"VDD - {number(PUSH * 1e3)} mV"})
    if found is None:
        return {"pushing_reason": reason}
    return {"pushing_mhz_per_v": abs(found["f_high_ghz"] - found["f_low_ghz"]) * 1e3 / (2 * PUSH)}


def read_gain(folder):
    found, reason = read_steady(folder, {"f_below_ghz": f"VTUNE {number(MID_BAND[0])} V",
                                         "f_above_ghz": f"VTUNE {number(MID_BAND[1])} V"})
    if found is None:
        return {"gain_reason": reason}
    return {"gain_mhz_per_v": (found["f_above_ghz"] - found["f_below_ghz"]) * 1e3 / (MID_BAND[1] - MID_BAND[0])}


def read_noise(path):
    """Each element's output noise density in V/rtHz against frequency, from the noise run's wrdata file."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"{path}: {error}") from None
    if not lines or lines[0][:1] != ["frequency"]:
        raise StudyError(f"{path}: no header line naming the frequency and the noise vectors")
    names = lines[0]
    try:
        table = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError:
        raise StudyError(f"{path}: a row that is not all numbers") from None
    if table.ndim != 2 or len(table) < 2 or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise StudyError(f"{path}: not a table of {len(names)} columns over two frequencies or more")
    return table[:, 0], {name: table[:, index] for index, name in enumerate(names) if name != "frequency"}


def noise_totals(columns):
    """Each element's total output noise: MOS devices by instance path, other elements by name."""
    totals = {}
    for name, values in columns.items():
        if name.startswith("onoise.m.") and ".msky130_fd_pr__" in name:
            path, model = name[len("onoise.m."):].split(".msky130_fd_pr__", 1)
            if "." not in model:
                totals[path] = (model, values)
        elif name.startswith("onoise_") and name != "onoise_spectrum" and \
                not name.endswith(("_1overf", "_thermal")):
            totals[name[len("onoise_"):]] = ("", values)
    if "onoise_spectrum" not in columns:
        raise StudyError("the noise run wrote no onoise_spectrum")
    spectrum = columns["onoise_spectrum"]
    summed = np.sqrt(sum(values ** 2 for _, values in totals.values()))
    if not np.allclose(summed, spectrum, rtol=1e-5, atol=0):
        raise StudyError("the elements' noise does not add up to the output noise, so an element was missed")
    return totals


def noise_factor(frequencies, totals, pair, margin, frequency, impedance, loss, temperature_c):
    """F = 1 + (S_pair / margin + S_other) / (4 k T G) at a frequency.

    Each transistor's output noise over |Z|^2 (Z from the AC run, 1 A between the outputs) is its noise
    current across the tank. G is the tank's loss conductance with the pair's gm taken out, the 1/Rp of
    the Leeson expression, whose own noise is 4 k T G; the kit's varactor model has no noise source, so
    the passive elements' noise is not summed. The pair's noise at the bias point is scaled by 1/margin,
    since in the steady state the pair's average negative conductance equals the tank's loss.
    """
    if margin <= 0 or loss <= 0:
        raise StudyError(f"a start-up margin of {margin:g} or a loss of {loss:g} S")
    ac_frequencies, _ = impedance
    if not (frequencies[0] <= frequency <= frequencies[-1] and ac_frequencies[0] <= frequencies[0]
            and frequencies[-1] <= ac_frequencies[-1]):
        raise StudyError(f"{frequency / 1e9:.4f} GHz is outside the noise or the AC run")
    currents = noise_currents(frequencies, totals, impedance)
    sums = {"pair": np.zeros_like(frequencies), "other": np.zeros_like(frequencies)}
    for path, (model, _) in totals.items():
        if "fet_" in model:
            group = "pair" if path in pair else "other"
            sums[group] = sums[group] + currents[path]
    if not np.any(sums["pair"]):
        raise StudyError("the noise run has no pair transistor")
    current = sums["pair"] / margin + sums["other"]
    tank = 4 * leeson.BOLTZMANN * (temperature_c + leeson.KELVIN) * loss
    return 1 + float(np.interp(frequency, frequencies, current)) / tank


def noise_currents(frequencies, totals, impedance):
    """Each element's noise as a current across the tank, in A^2/Hz: its output noise over |Z|^2."""
    ac_frequencies, z = impedance
    gain = np.interp(frequencies, ac_frequencies, np.abs(z) ** 2)
    return {path: density ** 2 / gain for path, (_, density) in totals.items()}


def read_bias(folder, core, corner, settled=None):
    """Start-up margin at the bias point; with the settled figures also the loaded Q and the Leeson estimate."""
    folder = Path(folder)
    found = _deck_devices(folder)
    log = _log(folder)
    try:
        pair = leeson.pair_devices(found)
        gm = shown(found, pair, show_tables(log), "gm")
    except (leeson.LeesonError, HeadroomError) as error:
        raise StudyError(f"{folder}: {error}") from None
    try:
        frequencies, impedance = leeson.read_ac(folder / leeson.AC)
    except leeson.LeesonError as error:
        raise StudyError(str(error)) from None
    negative = sum(gm.values()) / 4
    admittance = 1 / impedance + negative
    try:
        f_tank = leeson.resonance(frequencies, admittance)
        loss, _ = leeson.tank(frequencies, admittance, f_tank)
    except leeson.LeesonError as error:
        raise StudyError(f"{folder}: {error}") from None
    if loss <= 0:
        raise StudyError(f"{folder}: the tank's conductance is {loss * 1e3:.4g} mS at its resonance")
    figures = {"margin": negative / loss, "f_tank_ghz": f_tank / 1e9, "pair_gm_ms": sum(gm.values()) * 1e3,
               "tank_g_ms": loss * 1e3}
    if not settled or not settled.get("started"):
        return figures
    frequency = settled["f_ghz"] * 1e9
    try:
        q, rp = leeson.loaded_q(frequencies, admittance, frequency)
        power = leeson.signal_power(settled["swing_vpp"], rp)
        noise_frequencies, columns = read_noise(folder / "noise.txt")
        factor = noise_factor(noise_frequencies, noise_totals(columns), {device.name for device in pair},
                              figures["margin"], frequency, (frequencies, impedance), 1 / rp, corner.temp)
        phase_noise = leeson.leeson(factor, corner.temp, power, frequency, q)
        dc_mw = settled["core_ma"] * supply(core, corner)
        figures |= {"q_loaded": q, "rp_ohm": rp, "ps_dbm": 10 * math.log10(power / 1e-3),
                    "noise_factor": factor, "pn_1mhz_dbchz": phase_noise,
                    "fom_db": leeson.figure_of_merit(phase_noise, frequency, dc_mw)}
    except leeson.LeesonError as error:
        raise StudyError(f"{folder}: {error}") from None
    return figures


def pair_conductance(kind, sizes, corner, vdd, common, folder, step=0.01):
    """The pair's differential conductance from a DC sweep of +-step about the common mode, gm_sum / 4 and gds_sum / 4.

    The outputs are driven apart by vd about the common mode, and the differential current is half the
    difference of the currents into them. A cross-coupled pair gives a negative slope, whose magnitude
    this returns beside the operating point's figure; for a PMOS pair the sources are on vdd.
    """
    core = Core("pair", "pair", (vdd, vdd), ratio=0, **{f"{kind}_pair": _sizes(sizes)})
    lines = [f"* topology pair_dc: {kind} pair at {corner.name}", kit.header(corner.process, corner.passives,
                                                                                corner.temp),
             *pair_lines(core, kind, PairSizes(**sizes)),
             f"vdd vdd 0 {number(vdd)}", "vss vss 0 0", "vd vd 0 0",
             f"bp outp 0 v = {number(common)} + v(vd) / 2", f"bn outn 0 v = {number(common)} - v(vd) / 2",
             ".control", "op", "show m : gm gds", f"dc vd {-step:g} {step:g} {step / 10:g}",
             "let id = (i(bp) - i(bn)) / 2", "let slope = deriv(id)",
             "meas dc g_s find slope at=0", "let g_diff = g_s", "print g_diff", ".endc", ".end"]
    log = simulate("\n".join(lines) + "\n", folder)
    found = _deck_devices(folder)
    try:
        pair = leeson.pair_devices(found)
        gm, gds = (shown(found, pair, show_tables(log), name) for name in ("gm", "gds"))
    except (leeson.LeesonError, HeadroomError) as error:
        raise StudyError(f"{folder}: {error}") from None
    return abs(_printed(log, "g_diff", folder)), sum(gm.values()) / 4, sum(gds.values()) / 4


# runs

@dataclass(frozen=True)
class Job:
    core: str
    corner: str
    bench: str
    vtune: float = None

    def folder(self, root):
        point = self.corner if self.vtune is None else f"{self.corner}/v{self.vtune:g}"
        return Path(root, self.core, point, self.bench)


def jobs(cores=tuple(CORES)):
    found = []
    for name in cores:
        for corner in CORES[name].corners:
            found.append(Job(name, corner.name, "gain"))
            for vtune in CORES[name].vtune:
                found += [Job(name, corner.name, bench, vtune) for bench in ("startup", "pushing", "bias")]
    return found


def deck(job, keys):
    core, corner = CORES[job.core], CORNER[job.corner]
    if job.bench == "gain":
        return gain_deck(core, corner, keys)
    return {"startup": startup_deck, "pushing": pushing_deck, "bias": bias_deck}[job.bench](
        core, corner, job.vtune, keys)


def run_all(folder, workers, cores=tuple(CORES)):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    keys = {}
    for name in cores:
        keys[name] = key_files(CORES[name], folder / "keys")
    (folder / "commit.txt").write_text(commit() + "\n")
    queue = jobs(cores)
    start = time.monotonic()

    def one(job):
        simulate(deck(job, keys[job.core]), job.folder(folder))
        if job.bench == "startup":
            device_voltages_of(job.folder(folder))
        return job

    with ThreadPoolExecutor(workers) as pool:
        for done in pool.map(one, queue):
            print(f"{done.core} {done.corner} {done.bench} {'' if done.vtune is None else done.vtune}", flush=True)
    seconds = time.monotonic() - start
    (folder / "time.txt").write_text(f"{len(queue)} runs, {seconds:.0f} s on {workers} workers\n")
    print(f"{len(queue)} runs in {seconds:.0f} s on {workers} workers")


# the table

LIMITS = {"1.2": "signoff/vco.limits.toml", "1.8": "signoff/vco_cmos.limits.toml"}
# the study's figure for each row of the specification that it can judge
ROWS = {"core_ma": ("core_current",), "startup_ns": ("startup",), "swing_vpp": ("swing",),
        "pushing_mhz_per_v": ("pushing",), "device_v": ("device_v",), "forward_v": ("forward_v",),
        "pn_1mhz_dbchz": ("phase_noise",), "f_min_ghz": ("tuning_low", "band_low"),
        "f_max_ghz": ("tuning_high", "band_high"), "gain_mhz_per_v": ("tuning_gain",)}
KIT = {"device_v": ("max", 1.95), "forward_v": ("max", 0.3)}


def limits(core):
    """Each figure's limit for a core: (sense, value, row name); the kit's device limits where no row has them."""
    path = ROOT / LIMITS["1.8" if core.supply[0] > 1.5 else "1.2"]
    try:
        rows = {row["name"]: row for row in tomllib.loads(path.read_text()).get("spec", [])}
    except (OSError, ValueError) as error:
        raise StudyError(f"{path}: {error}") from None
    found = {}
    for figure, names in ROWS.items():
        for name in names:
            if name in rows:
                row = rows[name]
                sense = "max" if "max" in row else "min"
                found[figure] = (sense, float(row[sense]), name + (" (stretch)" if row.get("stretch") else ""),
                                 tuple(row.get("corners", ())))
    for figure, (sense, value) in KIT.items():
        found.setdefault(figure, (sense, value, "kit", ()))
    return found


def meets(limit, value, corner=None):
    """Whether a value meets a limit; a row held at some corners only is met elsewhere."""
    sense, bound, _, corners = limit
    if corners and corner not in corners:
        return True
    return value <= bound if sense == "max" else value >= bound


def read_point(folder, core, corner, vtune):
    """Every figure of one corner and VTUNE point; a point where the core did not start has only its start-up."""
    root = Path(folder, core.name, corner.name, f"v{vtune:g}")
    figures = read_startup(root / "startup", core)
    figures |= read_bias(root / "bias", core, corner, figures)
    if figures["started"]:
        figures |= read_pushing(root / "pushing")
        figures["swing_per_ma"] = figures["swing_vpp"] / figures["core_ma"]
    return figures


def collect(folder, cores=tuple(CORES)):
    """The figures of a run: (core, corner, vtune) to figures, and (core, corner) to band and gain."""
    points, bands = {}, {}
    for name in cores:
        core = CORES[name]
        for corner in core.corners:
            for vtune in core.vtune:
                points[name, corner.name, vtune] = read_point(folder, core, corner, vtune)
            ends = [points[name, corner.name, vtune] for vtune in (core.vtune[0], core.vtune[-1])]
            bands[name, corner.name] = band_of(ends, core.vtune) | read_gain(Path(folder, name, corner.name, "gain"))
    return points, bands


def band_of(ends, tunes=VTUNE):
    """The band from the points at both ends of VTUNE; none when the core did not start at either end."""
    if not all(end["started"] for end in ends):
        return {"band_reason": "no oscillation at " + " and ".join(
            f"VTUNE {vtune:g} V" for vtune, end in zip((tunes[0], tunes[-1]), ends) if not end["started"])}
    frequencies = [end["f_ghz"] for end in ends]
    return {"f_min_ghz": min(frequencies), "f_max_ghz": max(frequencies)}


SENSES = {"core_ma": "min", "swing_vpp": "max", "swing_per_ma": "max", "startup_ns": "min",
          "pushing_mhz_per_v": "min", "pn_1mhz_dbchz": "min", "fom_db": "max", "device_v": "min"}
TITLES = {"swing_per_ma": "swing over current (V/mA)"}


def worst(values, sense):
    """The worst of a core's values for a figure whose better sense is given; None when a point gave none."""
    if not values or any(value is None for value in values):
        return None
    return max(values) if sense == "min" else min(values)


def best(worsts, sense):
    """The core whose worst value is best; cores with no value take no part, and a tie names each core."""
    known = {name: value for name, value in worsts.items() if value is not None}
    if not known:
        return []
    pick = min(known.values()) if sense == "min" else max(known.values())
    return [name for name, value in known.items() if value == pick]


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *map(line, rows), rule]) + "\n"


def cell(figures, name, digits, limit=None, corner=None):
    if name == "source":
        if "vsd_v" not in figures:
            return "--"
        return f"{figures['vsd_v']:.{digits}f} / {figures['vdsat_v']:.{digits}f}" + \
            ("*" if figures["vsd_v"] < figures["vdsat_v"] else "")
    if name not in figures:
        return "--"
    value = figures[name]
    text = f"{value:.{digits}f}"
    return text + ("*" if limit and not meets(limit, value, corner) else "")


def reasons(found):
    """Lines under a table that say why a figure shows --, from (what and where, reason or None)."""
    lines = [f"The {what} shows --: {reason}." for what, reason in found if reason]
    return "\n" + "\n".join(lines) + "\n" if lines else ""


POINT_COLUMNS = (
    ("f_ghz", "f (GHz)", 3), ("core_ma", "current (mA)", 3), ("swing_vpp", "swing (Vpp)", 3),
    ("startup_ns", "start-up (ns)", 1),
    ("pushing_mhz_per_v", "pushing (MHz/V)", 1), ("source", "source V_SD / V_DSAT (V)", 3),
    ("device_v", "device_v (V)", 3), ("forward_v", "forward_v (V)", 3), ("q_loaded", "loaded Q", 2),
    ("noise_factor", "F", 2), ("pn_1mhz_dbchz", "PN at 1 MHz (dBc/Hz)", 1), ("fom_db", "FOM (dB)", 1),
)


def write_table(points, bands, note, cores=tuple(CORES), coupling=None):
    parts = [f".. {note}\n"]
    for name in cores:
        core, bounds = CORES[name], limits(CORES[name])
        rows = []
        for corner in core.corners:
            for vtune in core.vtune:
                figures = points[name, corner.name, vtune]
                start = cell(figures, "startup_ns", 1, bounds.get("startup_ns"))
                if not figures["started"]:
                    start = f"no start in {figures['startup_ns']:.0f}"
                rows.append([corner.name, f"{vtune:g}"] + [
                    start if key == "startup_ns" else cell(figures, key, digits, bounds.get(key), corner.name)
                    for key, _, digits in POINT_COLUMNS])
        parts.append(f"{core.title} core ({number(core.supply[0])} V)\n\n" +
                     rst_table(["corner", "VTUNE (V)"] + [title for _, title, _ in POINT_COLUMNS], rows) +
                     reasons([(f"pushing at {corner.name}, VTUNE {vtune:g} V",
                               points[name, corner.name, vtune].get("pushing_reason"))
                              for corner in core.corners for vtune in core.vtune]))

    rows = []
    for name in cores:
        bounds = limits(CORES[name])
        for corner in CORES[name].corners:
            band = bands[name, corner.name]
            rows.append([CORES[name].title, corner.name] + [
                cell(band, key, digits, bounds.get(key), corner.name)
                for key, digits in (("f_min_ghz", 3), ("f_max_ghz", 3), ("gain_mhz_per_v", 0))])
    parts.append("Band and tuning gain at mid band (VTUNE 0.55 to 0.65 V)\n\n" +
                 rst_table(["core", "corner", "lowest (GHz)", "highest (GHz)", "gain (MHz/V)"], rows) +
                 reasons([(f"{figure} of the {CORES[name].title} core at {corner.name}",
                           bands[name, corner.name].get(key)) for name in cores for corner in CORES[name].corners
                          for figure, key in (("band", "band_reason"), ("gain", "gain_reason"))]))

    rows = []
    for name in cores:
        figures = points[name, "ss_hot", CORES[name].vtune[0]]
        rows.append([CORES[name].title, f"{figures['pair_gm_ms']:.2f}", f"{figures['tank_g_ms']:.3f}",
                     f"{figures['f_tank_ghz']:.3f}", f"{figures['margin']:.3f}"])
    parts.append("Start-up margin at ss_hot, VTUNE = 0 V\n\n" +
                 rst_table(["core", "sum of pair gm (mS)", "tank loss (mS)", "resonance (GHz)", "margin"], rows))

    rows = []
    for name in cores:
        currents = [points[name, corner.name, vtune].get("core_ma") for corner in CORES[name].corners
                    for vtune in CORES[name].vtune]
        known = [value for value in currents if value is not None]
        spread = [f"{min(known):.3f}", f"{max(known):.3f}"] if known else ["--", "--"]
        rows.append([CORES[name].title, *spread, str(len(currents) - len(known))])
    parts.append("Current over the corners and VTUNE points\n\n" +
                 rst_table(["core", "least (mA)", "greatest (mA)", "points without oscillation"], rows))
    if "nmos" in cores and "pmos" in cores:
        common = points["nmos", "tt", 0.6].get("cm_v")
        parts.append(f"The PMOS-only core's bank gates are biased at {number(CORES['pmos'].gate_bias)} V; the "
                     f"NMOS-only core's common mode at tt, VTUNE = 0.6 V is "
                     f"{'--' if common is None else f'{common:.3f}'} V in this run.\n")

    rows = []
    compared = [name for name in cores if name in COMPARED]
    for figure, sense in SENSES.items():
        worsts = {}
        for name in compared:
            values = [points[name, corner.name, vtune].get(figure) for corner in CORNERS for vtune in VTUNE]
            worsts[name] = worst(values, sense)
        title = TITLES.get(figure) or next(title for key, title, _ in POINT_COLUMNS if key == figure)
        rows.append([title] + [("--" if worsts[name] is None else f"{worsts[name]:.3f}") for name in compared] +
                    [", ".join(CORES[name].title for name in best(worsts, sense)) or "--"])
    parts.append("Worst over the study's corners and VTUNE points, and the best core\n\n" +
                 rst_table(["figure"] + [CORES[name].title for name in compared] + ["best"], rows))
    if "pmos" in cores and all(name in cores for name in VCO3):
        parts.append("VCO1 (PMOS-only) against VCO3 (complementary), each figure as VCO1 against VCO3, the gain at "
                     f"mid band and the phase noise at VTUNE = {MID_BAND_POINT:g} V\n\n" +
                     rst_table(["claim", "VCO3", "figures", "verdict"], claim_rows(points, bands)))
    if coupling:
        capacitance, bank, formula, simulated = coupling
        parts.append(f"The PMOS-only core's banks sit behind {capacitance * 1e12:.3f} pF of coupling MIM each, against "
                     f"{bank * 1e12:.3f} pF of bank at mid band at tt, so (C_c / (C_c + C_b))^2 = {formula:.3f} of "
                     f"the bank's change reaches its outputs ({simulated:.3f} from the simulated pair in series), "
                     f"and its gain lies {(1 - formula) * 100:.1f} % under what the same bank on the outputs would "
                     "give.\n")
    parts.append("The noise factors hold white noise at the oscillation frequency only, so the thesis's claim that "
                 "PMOS devices have about 10 dB less flicker noise is not tested by this estimate.\n")
    return "\n".join(parts)


VCO1 = "pmos"
VCO3 = ("cmos", "cmos18")
# the thesis's claims of VCO1 against VCO3: (claim, figure, where the figure is read, the side of VCO1's
# figure on which VCO3's must lie for the claim to hold, digits shown)
VCO_CLAIMS = (("VCO3 (complementary) has a lower tuning gain than VCO1 (PMOS-only)", "gain_mhz_per_v", "band",
               "below", 0),
              ("VCO1 (PMOS-only) simulates lower phase noise than VCO3 (complementary)", "pn_1mhz_dbchz", "point",
               "above", 1))


MID_BAND_POINT = 0.6


def claim_figure(points, bands, core, corner, figure, where):
    if where == "band":
        return bands[core, corner].get(figure)
    return points[core, corner, MID_BAND_POINT].get(figure)


def verdict(held):
    """A verdict over the corners {corner: True or False} where both cores give a figure."""
    if not held:
        return "not judged, no corner where both oscillate"
    passed = [corner for corner, holds in held.items() if holds]
    if len(passed) == len(held):
        return f"holds at every corner where both oscillate ({len(held)} of {len(CORNERS)})"
    if not passed:
        return f"does not hold at any corner where both oscillate ({len(held)} of {len(CORNERS)})"
    return f"holds at {' and '.join(passed)} only, of {', '.join(held)}"


def claim_rows(points, bands):
    """Each claim of VCO1 against VCO3, for each VCO3 core: (claim, core, figures by corner, verdict)."""
    rows = []
    for claim, figure, where, sense, digits in VCO_CLAIMS:
        for vco3 in VCO3:
            held, shown = {}, []
            for corner in CORNERS:
                first = claim_figure(points, bands, VCO1, corner.name, figure, where)
                third = claim_figure(points, bands, vco3, corner.name, figure, where)
                shown.append(f"{corner.name} {'--' if first is None else f'{first:.{digits}f}'} against "
                             f"{'--' if third is None else f'{third:.{digits}f}'}")
                if first is not None and third is not None:
                    held[corner.name] = third < first if sense == "below" else third > first
            rows.append([claim, CORES[vco3].title, "; ".join(shown), verdict(held)])
    return rows


def write_csv(points, bands, path):
    names = sorted(key for key in {key for figures in points.values() for key in figures} if not key.endswith("reason"))
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["core", "corner", "vtune"] + names)
        for (name, corner, vtune), figures in points.items():
            out.writerow([name, corner, f"{vtune:g}"] + [
                "" if key not in figures else str(figures[key]) if isinstance(figures[key], bool)
                else f"{figures[key]:.6g}" for key in names])


def table_all(folder, target):
    folder, target = Path(folder), Path(target)
    made = _text(folder / "commit.txt").strip()
    took = _text(folder / "time.txt").strip()
    points, bands = collect(folder)
    note = (f"written by python -m slant.analysis.topology table from the run of make topology on commit {made} "
            f"({took}); do not edit")
    coupling = coupling_share(folder / "coupling")
    target.write_text(write_table(points, bands, note, coupling=coupling))
    write_csv(points, bands, target.with_suffix(".csv"))
    print(f"wrote {target} and {target.with_suffix('.csv')}")


def coupling_deck(core, corner):
    """One bank of the PMOS-only core alone and behind its coupling MIM, at both ends of the mid band."""
    bank = BankSizes(**CORE_BANK)
    side = number(core.coupling_mim)
    varactor = f"{VARACTOR} w={number(bank.finger_width)} l={number(bank.length)} m={bank.fingers}"
    lines = [f"* topology coupling: the {core.title} core's bank behind its coupling MIM at {corner.name}",
             kit.header(corner.process, corner.passives, corner.temp),
             f"vgate gate 0 dc {number(core.gate_bias)} ac 1", f"xbank gate tune 0 {varactor}",
             f"vout out 0 dc {number(core.gate_bias)} ac 1", f"xc out mid {MIM} w={side} l={side}",
             f"xmid mid tune 0 {varactor}", "rmid mid bias 1e12", f"vbias bias 0 dc {number(core.gate_bias)}",
             "vm mim_top 0 dc 0 ac 1", f"xm mim_top 0 {MIM} w={side} l={side}",
             "vtune tune 0 dc 0", ".control"]
    for index, tune in enumerate(MID_BAND):
        lines += [f"alter vtune dc = {number(tune)}", "ac lin 1 1e9 1e9",
                  f"let bank{index} = -imag(i(vgate)) / (2 * pi * 1e9)",
                  f"let series{index} = -imag(i(vout)) / (2 * pi * 1e9)",
                  f"let mim{index} = -imag(i(vm)) / (2 * pi * 1e9)",
                  f"print bank{index} series{index} mim{index}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def coupling_share(folder, core=None, corner=None):
    """(coupling MIM F, bank F at mid band, share of the bank's change that reaches the output by the series
    formula (C_c / (C_c + C_b))^2, the same share from the simulated series pair)."""
    core = core or CORES["pmos"]
    corner = corner or CORNER["tt"]
    if not core.coupling_mim:
        raise StudyError(f"the {core.title} core has no coupling MIM")
    log = simulate(coupling_deck(core, corner), folder)
    values = {(name, index): _printed(log, f"{name}{index}", folder) for name in ("bank", "series", "mim")
              for index in (0, 1)}
    coupling = (values["mim", 0] + values["mim", 1]) / 2
    bank = (values["bank", 0] + values["bank", 1]) / 2
    if not coupling > 0 or not bank > 0 or values["bank", 0] == values["bank", 1]:
        raise StudyError(f"{folder}: the coupling run gave no capacitance or no change of the bank's")
    formula = (coupling / (coupling + bank)) ** 2
    simulated = (values["series", 1] - values["series", 0]) / (values["bank", 1] - values["bank", 0])
    return coupling, bank, formula, simulated


def margins(folder, workers, cores=tuple(CORES)):
    """Each core's start-up margin at ss_hot, VTUNE = 0 V, and its resonance at tt, VTUNE = 0.6 V."""
    folder = Path(folder).resolve()
    checks = [(name, "ss_hot", 0.0) for name in cores] + [(name, "tt", 0.6) for name in cores]

    def one(point):
        name, corner, vtune = point
        where = folder / name / corner / f"v{vtune:g}"
        core = CORES[name]
        simulate(bias_deck(core, CORNER[corner], vtune, key_files(core, folder / "keys")), where)
        return point, read_bias(where, core, CORNER[corner])

    with ThreadPoolExecutor(workers) as pool:
        for (name, corner, vtune), figures in pool.map(one, checks):
            print(f"{name} {corner} VTUNE {vtune:g} V: margin {figures['margin']:.3f}, resonance "
                  f"{figures['f_tank_ghz']:.3f} GHz, pair gm {figures['pair_gm_ms']:.2f} mS, "
                  f"tank loss {figures['tank_g_ms']:.3f} mS")


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m slant.analysis.topology")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("margin", "run"):
        command = commands.add_parser(name)
        command.add_argument("-j", type=int, default=4)
        command.add_argument("--core", action="append", choices=tuple(CORES))
        command.add_argument("folder")
    table = commands.add_parser("table")
    table.add_argument("folder")
    table.add_argument("target")
    options = parser.parse_args(arguments)
    try:
        if options.command == "table":
            table_all(options.folder, options.target)
        elif options.command == "margin":
            margins(options.folder, options.j, tuple(options.core or CORES))
        else:
            run_all(options.folder, options.j, tuple(options.core or CORES))
    except (StudyError, merged_netlist.NetlistError) as error:
        print(f"topology: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
