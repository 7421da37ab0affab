"""The headroom of a current source in a simulated deck: its source-drain voltage against its saturation voltage.

    .venv/bin/python -m slant.measure.headroom --drain ct --gate iref --source vdd [FOLDER]

The pushing bench prints vsd_v, the least source-drain voltage of the core's
current source over its window at the lower supply, and ends with a
`show m : vdsat vgs vth vds id` table of every transistor at its last step.
This script finds the current source in the deck that ran (run.sp and the
files it includes outside the kit) as the transistors with their gate on
the named net and their drain and source on the other two, either way
round. It takes each one's vdsat from the table and prints

    vdsat_v      the greatest saturation voltage among them
    headroom_v   vsd_v less vdsat_v; below 0 the source is in triode

Without a folder it reads the one named by SIGNOFF_DIR. ngspice cuts the
device names of the table to a fixed width, so a column is matched to the
device whose instance path it begins with, and a column that could belong
to a current source and to another transistor fails.
"""

import argparse
import re
import sys
from pathlib import Path

from slant.measure.device_voltages import DECK, VoltageError, devices, read_netlist
from slant.measure.post import parse

LOG = "run.log"
FIGURE = "vsd_v"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")
VALUE = re.compile(rf"^{NUMBER}$")


class HeadroomError(ValueError):
    """A deck or log that cannot give the headroom."""


def printed(log, name):
    """The one value that the log prints under a name."""
    values = [float(match[2]) for match in map(PRINTED.match, log.split("\n")) if match and match[1] == name]
    if not values:
        raise HeadroomError(f"the log prints no {name}")
    if len(values) > 1:
        raise HeadroomError(f"the log prints {name} {len(values)} times")
    return values[0]


def show_tables(log):
    """The columns of every `show` table in the log: each device's name to its parameters."""
    columns, current = {}, None
    for number, line in enumerate(log.split("\n"), 1):
        words = line.split()
        if not words:
            current = None
        elif words[0] == "device" and len(words) > 1:
            current = words[1:]
            for name in current:
                if name in columns:
                    raise HeadroomError(f"{LOG}:{number}: the device {name} is shown twice")
                columns[name] = {}
        elif current is not None and words[0] != "model":
            if len(words) != len(current) + 1 or not all(VALUE.match(word) for word in words[1:]):
                raise HeadroomError(f"{LOG}:{number}: not a row of the show table: {line.strip()!r}")
            for name, word in zip(current, words[1:]):
                columns[name][words[0]] = float(word)
    if not columns:
        raise HeadroomError(f"{LOG} has no show table of the transistors")
    return columns


def _belongs(column, device):
    # a column names the model's own instance inside the kit cell, m.PATH.mMODEL, cut to a fixed width
    path = f"m.{device.name}."
    return column.startswith(path) or path.startswith(column)


def source_devices(found, drain, gate, source):
    picked = [device for device in found if device.kind in ("n", "p") and device.nets["g"] == gate and
              {device.nets["d"], device.nets["s"]} == {drain, source}]
    if not picked:
        raise HeadroomError(f"no transistor has its gate on {gate} and its drain and source on {drain} and {source}")
    return picked


def shown(found, picked, columns, parameter):
    """Each picked device's value of one parameter in the show table, by the device's name."""
    names = {device.name for device in picked}
    values = {}
    for column, parameters in columns.items():
        owners = [device for device in found if device.kind in ("n", "p") and _belongs(column, device)]
        if not any(owner.name in names for owner in owners):
            continue
        if len(owners) > 1:
            raise HeadroomError(f"the show column {column} may belong to any of "
                                f"{', '.join(owner.name for owner in owners)}")
        if parameter not in parameters:
            raise HeadroomError(f"the show table gives no {parameter} for {column}")
        values[owners[0].name] = parameters[parameter]
    missing = sorted(names - set(values))
    if missing:
        raise HeadroomError(f"the show table has no column for {', '.join(missing)}")
    return values


def saturation(found, picked, columns):
    """The greatest vdsat among the picked devices, and the device that has it."""
    values = shown(found, picked, columns, "vdsat")
    return max(((values[device.name], device) for device in picked), key=lambda value: value[0])


def measure(folder, drain, gate, source):
    """vsd_v, vdsat_v and the device with that vdsat, from a run folder."""
    folder = Path(folder)
    try:
        found = devices(*read_netlist(folder / DECK))
    except VoltageError as error:
        raise HeadroomError(str(error)) from None
    picked = source_devices(found, drain, gate, source)
    try:
        log = Path(folder, LOG).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise HeadroomError(f"{folder / LOG}: {error}") from None
    vsd = printed(log, FIGURE)
    vdsat, device = saturation(found, picked, show_tables(log))
    return vsd, vdsat, device, len(picked)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m slant.measure.headroom")
    parser.add_argument("--drain", required=True)
    parser.add_argument("--gate", required=True)
    parser.add_argument("--source", required=True)
    options, folder = parse(parser, "headroom", arguments)
    if options is None:
        return folder
    nets = [net.lower() for net in (options.drain, options.gate, options.source)]
    try:
        vsd, vdsat, device, count = measure(folder, *nets)
    except HeadroomError as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    print(f"vdsat_v = {vdsat:.6g}")
    print(f"headroom_v = {vsd - vdsat:.6g}")
    print(f"headroom of {device.name} ({device.model}, {count} instance{'s' if count > 1 else ''} with gate "
          f"{nets[1]}): vsd {vsd:.4f} V against vdsat {vdsat:.4f} V at the last step")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
