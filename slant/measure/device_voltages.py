"""The voltages across the devices of a simulated deck, read from its netlist and the waveform it wrote.

    .venv/bin/python -m slant.measure.device_voltages [--from-ns 1] [--keep] [FOLDER]

Without a folder it reads run.sp and osc.raw in the folder named by SIGNOFF_DIR.
"""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import numpy as np

from slant.netlist import NetlistError, logical_lines
from slant.measure.post import parse
from slant.measure.startup import step

TRANSISTOR = re.compile(r"^sky130_fd_pr__(?:special_)?([np])fet_\w+$")
VARACTOR = re.compile(r"^sky130_fd_pr__cap_var_\w+$")
KIT_DEVICE = re.compile(r"^sky130_fd_pr__\w+$")
PORTS = {"n": ("d", "g", "s", "b"), "p": ("d", "g", "s", "b"), "varactor": ("c0", "c1", "b")}

# a varactor is judged between its gate and well; its b is the substrate
TERMINALS = {"n": PORTS["n"], "p": PORTS["p"], "varactor": ("c0", "c1")}
JUNCTIONS = ("d", "s")
GROUND = "0"
FROM_NS = 1.0
WAVEFORM = "osc.raw"
DECK = "run.sp"


class VoltageError(ValueError):
    """A deck, netlist or waveform that cannot give the device voltages."""


@dataclass
class Element:
    name: str
    nets: tuple
    model: str
    where: str


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    elements: list


@dataclass
class Device:
    name: str
    model: str
    kind: str
    nets: dict


@dataclass
class Finding:
    value: float
    device: Device
    terminals: tuple
    time: float

    def describe(self):
        nets = ", ".join(self.device.nets[terminal] for terminal in self.terminals)
        return (f"{self.device.name} ({self.device.model}) {'-'.join(self.terminals)} ({nets}), "
                f"{self.value:.4f} V at {self.time * 1e9:.3f} ns")


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()


def _include_path(words, folder, where):
    if len(words) < 2:
        raise VoltageError(f"{where}: an include with no file")
    path = Path(words[1].strip("\"'"))
    return path if path.is_absolute() else folder / path


def _element(words, where):
    head = words[0].lower()
    if head.startswith("x"):
        split = next((index for index, word in enumerate(words) if "=" in word), len(words))
        if split < 3:
            raise VoltageError(f"{where}: a subcircuit instance with no nets: {' '.join(words)!r}")
        return Element(head, tuple(word.lower() for word in words[1:split - 1]), words[split - 1].lower(), where)
    if head.startswith("m"):
        if len(words) < 6 or "=" in "".join(words[:6]):
            raise VoltageError(f"{where}: a MOS line needs four nets and a model: {' '.join(words)!r}")
        return Element(head, tuple(word.lower() for word in words[1:5]), words[5].lower(), where)
    return None


def _contents(subcircuit):
    return subcircuit.ports, [(element.name, element.nets, element.model) for element in subcircuit.elements]


def read_netlist(deck):
    """The top-level elements and the subcircuits of a deck and of every file it includes outside the kit."""
    deck = Path(deck)
    top, subcircuits = [], {}
    kit = kit_root()

    # a cell may come both from a configuration's include and from the cells signoff writes
    def defined(subcircuit, where):
        known = subcircuits.setdefault(subcircuit.name, subcircuit)
        if _contents(known) != _contents(subcircuit):
            raise VoltageError(f"{where}: subcircuit {subcircuit.name} is defined twice, differently")

    def read(path, seen):
        path = path.resolve()
        if path in seen:
            raise VoltageError(f"{path} includes itself")
        if not path.is_file():
            raise VoltageError(f"{path}: no such netlist")
        try:
            lines = logical_lines(path.read_text())
        except (OSError, UnicodeDecodeError, NetlistError) as error:
            raise VoltageError(f"{path}: {error}") from None
        current, control = None, False
        for number, line in lines:
            where = f"{path.name}:{number}"
            words = line.split()
            head = words[0].lower()
            if control:
                control = head != ".endc"
                continue
            if line.startswith("*"):
                continue
            if head == ".control":
                control = True
            elif head in (".include", ".inc"):
                included = _include_path(words, path.parent, where)
                if not included.resolve().is_relative_to(kit):
                    read(included, seen | {path})
            elif head == ".subckt":
                if current is not None:
                    raise VoltageError(f"{where}: a subcircuit inside {current.name}")
                if len(words) < 2:
                    raise VoltageError(f"{where}: a subcircuit with no name")
                ports = tuple(word.lower() for word in words[2:] if "=" not in word)
                current = Subcircuit(words[1].lower(), ports, [])
            elif head == ".ends":
                if current is None:
                    raise VoltageError(f"{where}: .ends outside a subcircuit")
                defined(current, where)
                current = None
            elif head.startswith("."):
                continue
            elif head[0].isalpha():
                element = _element(words, where)
                if element:
                    (current.elements if current else top).append(element)
            else:
                raise VoltageError(f"{where}: not a netlist line: {line!r}")
        if current is not None:
            raise VoltageError(f"{path}: subcircuit {current.name} has no .ends")

    read(deck, frozenset())
    return top, subcircuits


def devices(top, subcircuits):
    """Every transistor and varactor of the deck, with its terminals' nets as ngspice names them."""
    found = []

    # ngspice names a net inside a subcircuit by its instance path, in lower case (xdut.outp__pair)
    def walk(elements, prefix, ports):
        for element in elements:
            nets = tuple(ports.get(net, GROUND if net == GROUND else prefix + net) for net in element.nets)
            if element.model in subcircuits:
                inner = subcircuits[element.model]
                if len(nets) != len(inner.ports):
                    raise VoltageError(f"{element.where}: {element.name} has {len(nets)} nets, and "
                                       f"{inner.name} has {len(inner.ports)} ports")
                walk(inner.elements, f"{prefix}{element.name}.", dict(zip(inner.ports, nets)))
                continue
            transistor = TRANSISTOR.match(element.model)
            kind = transistor[1] if transistor else "varactor" if VARACTOR.match(element.model) else None
            if kind is None:
                if KIT_DEVICE.match(element.model):
                    continue
                raise VoltageError(f"{element.where}: {element.name} is an instance of {element.model}, "
                                   f"which is neither a subcircuit of the deck nor a kit device")
            if len(nets) != len(PORTS[kind]):
                raise VoltageError(f"{element.where}: {element.name} has {len(nets)} nets, and "
                                   f"{element.model} has {len(PORTS[kind])}")
            found.append(Device(prefix + element.name, element.model, kind, dict(zip(PORTS[kind], nets))))

    walk(top, "", {})
    if not found:
        raise VoltageError("the deck holds no transistor or varactor")
    return found


def _header(text, path):
    fields, variables = {}, []
    lines = text.split("\n")
    for index, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key.strip() == "Variables":
            count = fields.get("No. Variables")
            if count is None:
                raise VoltageError(f"{path}: no variable count before the variables")
            for entry in lines[index + 1:index + 1 + count]:
                words = entry.split()
                if len(words) < 3:
                    raise VoltageError(f"{path}: a garbled variable line {entry!r}")
                variables.append((words[1].lower(), words[2].lower()))
            break
        if key.strip() in ("No. Variables", "No. Points"):
            try:
                fields[key.strip()] = int(value)
            except ValueError:
                raise VoltageError(f"{path}: {line!r} is no count") from None
        elif key.strip() == "Flags":
            fields["Flags"] = value.split()
    if len(variables) != fields.get("No. Variables", -1) or "No. Points" not in fields:
        raise VoltageError(f"{path}: the header does not list its variables and points")
    if "complex" in fields.get("Flags", []):
        raise VoltageError(f"{path}: complex data, not a transient run")
    if not variables or variables[0][1] != "time":
        raise VoltageError(f"{path}: the first variable is not time")
    return variables, fields["No. Points"]


def read_waveform(path):
    """Times in s and the node voltages in V of an ngspice raw file, binary or ASCII."""
    path = Path(path)
    if not path.is_file():
        raise VoltageError(f"{path}: no such waveform")
    data = path.read_bytes()
    binary, ascii = data.find(b"\nBinary:\n"), data.find(b"\nValues:\n")
    if binary < 0 and ascii < 0:
        raise VoltageError(f"{path}: no Binary: or Values: section")
    start = binary if binary >= 0 else ascii
    variables, points = _header(data[:start].decode("latin-1"), path)
    width = len(variables)
    if binary >= 0:
        body = data[start + len(b"\nBinary:\n"):]
        if len(body) != 8 * width * points:
            raise VoltageError(f"{path}: {len(body)} bytes of data, not the {8 * width * points} that "
                               f"{points} points of {width} variables take")
        table = np.frombuffer(body, dtype="<f8").reshape(points, width)
    else:
        words = data[start + len(b"\nValues:\n"):].decode("latin-1").split()
        if len(words) != (width + 1) * points:
            raise VoltageError(f"{path}: {len(words)} values, not the {(width + 1) * points} that "
                               f"{points} points of {width} variables take")
        try:
            table = np.array([float(word) for word in words], dtype=float).reshape(points, width + 1)[:, 1:]
        except ValueError:
            raise VoltageError(f"{path}: a value that is no number") from None
    if not np.all(np.isfinite(table)):
        raise VoltageError(f"{path}: a value that is not finite")
    times = table[:, 0]
    if points < 2 or np.any(np.diff(times) < 0):
        raise VoltageError(f"{path}: time does not run forward over {points} points")
    voltages = {}
    for index, (name, kind) in enumerate(variables[1:], 1):
        if kind == "voltage":
            voltages[name[2:-1] if name.startswith("v(") and name.endswith(")") else name] = table[:, index]
    return times, voltages


class Waveforms:
    """The node voltages of a waveform from a start time on, and up to an end time where one is given."""

    def __init__(self, times, voltages, start, end=None):
        keep = (times >= start) & (times <= end if end is not None else True)
        if keep.sum() < 2:
            raise VoltageError(f"fewer than two points after {start * 1e9:g} ns"
                               + (f" and up to {end * 1e9:g} ns" if end is not None else ""))
        self.times = times[keep]
        self.voltages = {name: values[keep] for name, values in voltages.items()}

    def __call__(self, net, device):
        if net == GROUND:
            return np.zeros_like(self.times)
        if net not in self.voltages:
            raise VoltageError(f"{device.name}: net {net} has no waveform")
        return self.voltages[net]


def device_voltage(found, waveforms):
    """The greatest magnitude of the voltage between any two terminals of any device."""
    worst = None
    for device in found:
        for first, second in combinations(TERMINALS[device.kind], 2):
            across = np.abs(waveforms(device.nets[first], device) - waveforms(device.nets[second], device))
            index = int(np.argmax(across))
            if worst is None or across[index] > worst.value:
                worst = Finding(float(across[index]), device, (first, second), float(waveforms.times[index]))
    return worst


def forward_voltage(found, waveforms):
    """The greatest forward bias of any source or drain junction to its body."""
    worst = None
    for device in found:
        if device.kind == "varactor":
            continue
        body = waveforms(device.nets["b"], device)
        for terminal in JUNCTIONS:
            side = waveforms(device.nets[terminal], device)
            bias = body - side if device.kind == "n" else side - body
            index = int(np.argmax(bias))
            if worst is None or bias[index] > worst.value:
                worst = Finding(float(bias[index]), device, (terminal, "b"), float(waveforms.times[index]))
    if worst is None:
        raise VoltageError("the deck holds no transistor, so no junction to judge")
    return worst


def measure(deck, waveform, from_ns=FROM_NS, until_ns=None):
    """device_v and forward_v of a simulated deck, as Findings."""
    found = devices(*read_netlist(deck))
    waveforms = Waveforms(*read_waveform(waveform), from_ns * 1e-9, None if until_ns is None else until_ns * 1e-9)
    return device_voltage(found, waveforms), forward_voltage(found, waveforms)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m slant.measure.device_voltages")
    parser.add_argument("--from-ns", type=step, default=FROM_NS)
    parser.add_argument("--keep", action="store_true", help="keep the waveform once it is read")
    options, folder = parse(parser, "device_voltages", arguments)
    if options is None:
        return folder
    waveform = Path(folder, WAVEFORM)
    try:
        device, forward = measure(Path(folder, DECK), waveform, options.from_ns)
    except VoltageError as error:
        print(f"device_voltages: {error}", file=sys.stderr)
        return 1

    # the waveform holds every node at every step, about 20 MB a run
    if not options.keep:
        waveform.unlink()
    print(f"device_v = {device.value:.6g}")
    print(f"forward_v = {forward.value:.6g}")
    print(f"device_v found at {device.describe()}")
    print(f"forward_v found at {forward.describe()}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
