"""Series R-C of a varactor key from two-port S-parameters, after open de-embedding.

    python -m slant.analysis.rc CELL

Port 1 is on the gates (C0) and port 2 on the well (C1), both 50 ohm, with
VSS at 0 V. The open structure is the same extracted netlist with every
varactor instance removed, so that its Y subtraction takes off the wiring and
ring capacitance as the pad open does in the thesis (sections 2.4 and 2.5).
As a signoff command bench it reads SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR, and prints its figures at 2.5 GHz.
"""

import argparse
import csv
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

from slant import kit
from slant.netlist import NetlistError, logical_lines

Z0 = 50.0
GATE = 0.75
BIASES = tuple(round(0.1 * step, 1) for step in range(13))
SWEEP = (0.1e9, 10e9, 199)     # 50 MHz steps, so 2.45 GHz falls on the grid too
FREQUENCIES = (0.1e9, 2.5e9, 5e9, 10e9)
REPORT = 2.5e9
COLUMNS = ["frequency", "s_1_1", "s_1_1", "s_2_1", "s_2_1", "s_1_2", "s_1_2", "s_2_2", "s_2_2"]
VARACTOR = re.compile(r"^x\S*\s.*\bsky130_fd_pr__cap_var(_lvt|_hvt)?\b", re.I)
PORT_NODES = {"C0": "gate", "C1": "well", "VSS": "0"}


class RcError(ValueError):
    """Data or a netlist from which no series R-C can be taken."""


@dataclass(frozen=True)
class Point:
    bias: float
    frequency: float
    rs: float
    cs: float
    q: float


# netlists and decks

def _lines(text):
    try:
        return [line for _, line in logical_lines(text)]
    except NetlistError as error:
        raise RcError(str(error)) from None


def open_structure(text):
    """The netlist with every varactor instance removed; refuses one that holds none."""
    lines = _lines(text)
    kept = [line for line in lines if not VARACTOR.match(line)]
    if len(kept) == len(lines):
        raise RcError("the netlist holds no cap_var instance, so it has no open structure")
    return "\n".join(kept) + "\n"


def subcircuit_ports(text, cell):
    for line in _lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            if sorted(ports) != sorted(PORT_NODES):
                raise RcError(f"{cell} has ports {' '.join(ports)}, not C0, C1 and VSS")
            return ports
    raise RcError(f"the netlist has no subcircuit {cell}")


def deck(header, netlist, cell, ports, title, biases=BIASES):
    nodes = " ".join(PORT_NODES[port] for port in ports)
    start, stop, points = SWEEP
    lines = [f"* {cell}: {title}, gates on port 1 and well on port 2",
             f".include {header}",
             f".include {netlist}",
             f"xdut {nodes} {cell}",
             f"vgate gate 0 dc {GATE} ac 1 portnum 1 z0 {Z0:g}",
             f"vwell well 0 dc 0 ac 1 portnum 2 z0 {Z0:g}",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames"]
    for bias in biases:
        lines += [f"alter vwell dc = {bias:g}",
                  f"sp lin {points} {start:g} {stop:g}",
                  f"wrdata {data_name(bias)} s_1_1 s_2_1 s_1_2 s_2_2"]
    return "\n".join(lines + [".endc", ".end", ""])


def data_name(bias):
    return f"well_{round(bias * 1000):04d}mv.txt"


# data

def read_sparameters(path):
    """A two-port network from the wrdata file of one sp run."""
    path = Path(path)
    if not path.is_file():
        raise RcError(f"{path}: no such data file")
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise RcError(f"{path}: {error}") from None
    if not rows or [word.lower() for word in rows[0]] != COLUMNS:
        raise RcError(f"{path}: no header naming frequency and the four S-parameters")
    if len(rows) < 3:
        raise RcError(f"{path}: fewer than two frequencies")
    values = []
    for index, row in enumerate(rows[1:], 2):
        try:
            numbers = [float(word) for word in row]
        except ValueError:
            raise RcError(f"{path}: line {index} is not numbers") from None
        if len(numbers) != len(COLUMNS) or not all(map(math.isfinite, numbers)):
            raise RcError(f"{path}: line {index} does not hold {len(COLUMNS)} finite numbers")
        values.append(numbers)
    data = np.array(values)
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise RcError(f"{path}: the frequencies are not positive and rising")
    s = np.empty((len(frequency), 2, 2), complex)
    s[:, 0, 0] = data[:, 1] + 1j * data[:, 2]
    s[:, 1, 0] = data[:, 3] + 1j * data[:, 4]
    s[:, 0, 1] = data[:, 5] + 1j * data[:, 6]
    s[:, 1, 1] = data[:, 7] + 1j * data[:, 8]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=Z0)


def admittance(network):
    """Y-parameters in siemens (thesis, equations 2.3 to 2.6)."""
    return network.y


def shunt_capacitance(y, frequency):
    """Mean capacitance from each port to ground, port 1 first."""
    omega = 2 * np.pi * frequency
    return (float(np.mean((y[:, 0, 0] + y[:, 0, 1]).imag / omega)),
            float(np.mean((y[:, 1, 1] + y[:, 1, 0]).imag / omega)))


def check_ports(open_y, frequency):
    """The well carries the n-well's capacitance to the substrate, so port 2 must have more to ground than port 1."""
    gate, well = shunt_capacitance(open_y, frequency)
    if gate > 1.01 * well + 1e-18:
        raise RcError(f"port 1 has {gate * 1e15:.3g} fF to ground and port 2 {well * 1e15:.3g} fF, so the ports "
                      "look swapped; port 1 must be the gates (C0) and port 2 the well (C1)")


def deembed(dut, opened):
    """The DUT's Y with the open structure's Y subtracted."""
    if dut.f.shape != opened.f.shape or np.any(np.abs(dut.f - opened.f) > 1e-6 * dut.f):
        raise RcError("the DUT and the open structure were run at different frequencies")
    check_ports(admittance(opened), opened.f)
    return admittance(dut) - admittance(opened)


def series_rc(y, frequency, bias=float("nan")):
    """Rs, Cs and Q from Z = 1/Y11 (thesis, equations 2.7 to 2.10), one Point per frequency."""
    z = 1 / y[:, 0, 0]
    points = []
    for value, f in zip(z, frequency):
        if value.imag >= 0:
            raise RcError(f"Im(Z) is inductive ({value.imag:.4g} ohm) at {f / 1e9:g} GHz, well at {bias:g} V, "
                          "so the varactor is above its self-resonance and no series R-C fits")
        if value.real <= 0:
            raise RcError(f"Re(Z) is {value.real:.4g} ohm at {f / 1e9:g} GHz, well at {bias:g} V; "
                          "a series resistance must be positive")
        omega = 2 * np.pi * f
        points.append(Point(bias, float(f), float(value.real), float(-1 / (omega * value.imag)),
                            float(abs(value.imag) / abs(value.real))))
    return points


def at_frequency(points, frequency):
    chosen = [point for point in points if abs(point.frequency - frequency) <= 1e-6 * frequency]
    if not chosen:
        raise RcError(f"no point at {frequency / 1e9:g} GHz")
    return chosen


def least(values, biases):
    """The least value and the first bias where it occurs."""
    if not values or len(values) != len(biases):
        raise RcError("no values, or not one per bias")
    index = min(range(len(values)), key=lambda i: values[i])
    return values[index], biases[index]


def summary(points, frequency=REPORT):
    """The figures that the bench prints, from the points at one frequency."""
    chosen = at_frequency(points, frequency)
    cs = [point.cs for point in chosen]
    q_min, q_bias = least([point.q for point in chosen], [point.bias for point in chosen])
    return {"cs_max_pf": max(cs) * 1e12, "cs_min_pf": min(cs) * 1e12, "cs_ratio": max(cs) / min(cs),
            "q_min": q_min, "q_min_bias_v": q_bias, "rs_max_ohm": max(point.rs for point in chosen)}


# runs

def analyse(dut_folder, open_folder, biases=BIASES):
    points = []
    for bias in biases:
        dut = read_sparameters(Path(dut_folder) / data_name(bias))
        opened = read_sparameters(Path(open_folder) / data_name(bias))
        points += series_rc(deembed(dut, opened), dut.f, bias)
    return points


def measure(header, netlist, cell, folder, open_netlist=None, biases=BIASES):
    """Run the DUT and its open structure; header and netlist are files for .include."""
    folder = Path(folder).resolve()
    text = Path(netlist).read_text()
    ports = subcircuit_ports(text, cell)
    folder.mkdir(parents=True, exist_ok=True)
    if open_netlist is None:
        open_netlist = folder / "open.spice"
        open_netlist.write_text(open_structure(text))
    subcircuit_ports(Path(open_netlist).read_text(), cell)
    runs = {"dut": (Path(netlist).resolve(), "device under test"),
            "open": (Path(open_netlist).resolve(), "open structure")}
    for name, (path, title) in runs.items():
        kit.run(deck(Path(header).resolve(), path, cell, ports, title, biases), folder / name)
    return analyse(folder / "dut", folder / "open", biases)


def write_table(points, path):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["well_v", "frequency_ghz", "rs_ohm", "cs_pf", "q"])
        for point in points:
            if any(abs(point.frequency - f) <= 1e-6 * f for f in FREQUENCIES):
                writer.writerow([f"{point.bias:g}", f"{point.frequency / 1e9:g}", f"{point.rs:.6g}",
                                 f"{point.cs * 1e12:.6g}", f"{point.q:.6g}"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("cell")
    arguments = parser.parse_args(argv)
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"error: {missing} is not set; this runs as a signoff command bench", file=sys.stderr)
        return 2
    try:
        points = measure(header, netlist, arguments.cell, Path(folder) / "rc")
    except (RcError, kit.KitError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_table(points, Path(folder) / "rc.csv")
    for name, value in summary(points).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
