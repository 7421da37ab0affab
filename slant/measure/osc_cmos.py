"""The figures of the complementary core's merged osc bench that its deck does not print.

    .venv/bin/python -m slant.measure.osc_cmos [--keep] [FOLDER]

Without a folder it reads the one named by SIGNOFF_DIR. It prints startup_ns from the differential output up
to the supply step, device_v and forward_v from every node over the same time, pushing_mhz_per_v from the two
frequencies that the deck prints after the steps, and the current source's vdsat_v and headroom_v at the lower
supply.
"""

import argparse
import re
import sys
from pathlib import Path

from slant.measure import device_voltages, headroom, startup
from slant.measure.post import parse

# the deck's supply step, and the nets of its current source
STEP_NS = 400.0
SOURCE_NETS = ("xdut.top", "iref", "vdd")
PUSH = re.compile(r"^\.param\s+push\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE | re.IGNORECASE)


class BenchError(ValueError):
    """A run from which the merged bench's figures cannot be read."""


def startup_figure(times, values, step_ns=STEP_NS):
    """The start-up time in ns over the run up to the supply step, and the reason when the step's time stands in."""
    kept = [index for index, time in enumerate(times) if time <= step_ns * 1e-9]
    if len(kept) < startup.MIN_POINTS:
        raise BenchError(f"{len(kept)} points before the supply step at {step_ns:g} ns")
    times, values = times[:len(kept)], values[:len(kept)]
    periods = startup.envelope(times, values, startup.crossings(times, values))
    try:
        return startup.startup_ns(periods, step_ns, startup.STEP_NS)
    except startup.WaveformError as error:
        raise BenchError(str(error)) from None


def pushing(f_high_ghz, f_low_ghz, push_v):
    """The magnitude of the frequency change per volt, in MHz/V, over a supply change of twice push_v."""
    if not push_v > 0:
        raise BenchError(f"a supply step of {push_v:g} V")
    for name, value in (("f_high_ghz", f_high_ghz), ("f_low_ghz", f_low_ghz)):
        if not value > 0:
            raise BenchError(f"{name} is {value:g} GHz")
    return abs(f_high_ghz - f_low_ghz) * 1e3 / (2 * push_v)


def push_step(deck):
    """The deck's supply step in V, its last .param push."""
    found = PUSH.findall(Path(deck).read_text())
    if not found:
        raise BenchError(f"{deck} sets no .param push")
    return float(found[-1])


def measure(folder):
    folder = Path(folder)
    try:
        log = (folder / headroom.LOG).read_text()
        f_high, f_low = (headroom.printed(log, name) for name in ("f_high_ghz", "f_low_ghz"))
        times, values = startup.read(folder / "startup.txt")
        start, reason = startup_figure(times, values)
        push = push_step(folder / device_voltages.DECK)
        device, forward = device_voltages.measure(folder / device_voltages.DECK, folder / device_voltages.WAVEFORM,
                                                  device_voltages.FROM_NS, STEP_NS)
        vsd, vdsat, source, _ = headroom.measure(folder, *SOURCE_NETS)
    except (OSError, headroom.HeadroomError, startup.WaveformError, device_voltages.VoltageError,
            device_voltages.NetlistError) as error:
        raise BenchError(str(error)) from None
    return dict(startup_ns=start, startup_reason=reason, device=device, forward=forward,
                pushing_mhz_per_v=pushing(f_high, f_low, push), vdsat_v=vdsat, headroom_v=vsd - vdsat, source=source)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m slant.measure.osc_cmos")
    parser.add_argument("--keep", action="store_true", help="keep the waveform once it is read")
    options, folder = parse(parser, "osc_cmos", arguments)
    if options is None:
        return folder
    try:
        found = measure(folder)
    except BenchError as error:
        print(f"osc_cmos: {error}", file=sys.stderr)
        return 1

    # the waveform holds every node at every step
    if not options.keep:
        Path(folder, device_voltages.WAVEFORM).unlink()
    if found["startup_reason"]:
        print(f"osc_cmos: {found['startup_reason']}", file=sys.stderr)
    print(f"startup_ns = {found['startup_ns']:.6g}")
    print(f"device_v = {found['device'].value:.6g}")
    print(f"forward_v = {found['forward'].value:.6g}")
    print(f"pushing_mhz_per_v = {found['pushing_mhz_per_v']:.6g}")
    print(f"vdsat_v = {found['vdsat_v']:.6g}")
    print(f"headroom_v = {found['headroom_v']:.6g}")
    print(f"device_v found at {found['device'].describe()}")
    print(f"forward_v found at {found['forward'].describe()}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
