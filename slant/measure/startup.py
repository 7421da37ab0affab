"""The startup figure, from the differential output that the startup bench writes.

    python3 -m slant.measure.startup [--step-ns 1] [startup.txt]

Without a path it reads startup.txt in the folder named by SIGNOFF_DIR.
"""

import argparse
import math
import os
import sys
from bisect import bisect_left, bisect_right
from pathlib import Path
from statistics import fmean

MIN_SWING = 0.6
AGREEMENT = 0.02
THRESHOLD = 0.9
PERIODS = 20
WINDOW = 10
STEP_NS = 1.0

# a rising crossing needs a sample below zero and one at or above it
MIN_POINTS = 2 * (PERIODS + 1)


class WaveformError(ValueError):
    """A startup file that cannot be read as time and vd."""


class Unsettled(Exception):
    """A run whose settled swing does not count."""


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def read(path):
    """Times in s and vd in V from the bench's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: {error}") from None
    rows = [(index, line.split()) for index, line in enumerate(lines, 1) if line.strip()]
    if not rows or rows[0][1][:1] != ["time"] or len(rows[0][1]) != 2:
        raise WaveformError(f"{path}: no header line naming time and vd")
    times, values = [], []
    for index, fields in rows[1:]:
        if len(fields) != 2:
            raise WaveformError(f"{path}:{index}: not two columns")
        try:
            time, value = number(fields[0]), number(fields[1])
        except ValueError:
            raise WaveformError(f"{path}:{index}: not two finite numbers") from None
        if times and time <= times[-1]:
            raise WaveformError(f"{path}:{index}: time {time:g} s does not rise")
        times.append(time)
        values.append(value)
    if len(times) < MIN_POINTS:
        raise WaveformError(f"{path}: {len(times)} points, fewer than the {MIN_POINTS} that {PERIODS} periods need")
    return times, values


def crossings(times, values):
    """Times of the rising zero crossings, interpolated between samples."""
    found = []
    for index in range(len(values) - 1):
        before, after = values[index], values[index + 1]
        if before < 0 <= after:
            start, end = times[index], times[index + 1]
            found.append(start - before * (end - start) / (after - before))
    return found


def envelope(times, values, edges):
    """Each period between consecutive crossings as its end time and its peak-to-peak vd."""
    periods = []
    for start, end in zip(edges, edges[1:]):
        inside = values[bisect_left(times, start):bisect_right(times, end)]
        periods.append((end, max(inside) - min(inside)))
    return periods


def settled(swings):
    """The mean swing over the last periods; raises Unsettled when it does not count."""
    if len(swings) < PERIODS:
        raise Unsettled(f"{len(swings)} periods found, fewer than {PERIODS}")
    last = swings[-PERIODS:]
    swing = fmean(last)
    if swing < MIN_SWING:
        raise Unsettled(f"settled swing {swing:.3g} V is below {MIN_SWING:g} V")
    early, late = fmean(last[:WINDOW]), fmean(last[-WINDOW:])
    if abs(early - late) > AGREEMENT * (early + late) / 2:
        raise Unsettled(f"swing still moving at the end of the run, {early:.4g} V then {late:.4g} V "
                        f"over the last {PERIODS} periods")
    return swing


def startup_ns(periods, run_ns, step_ns=STEP_NS):
    """The startup time in ns and, when the run length stands in for it, the reason."""
    try:
        swing = settled([value for _, value in periods])
    except Unsettled as reason:
        return run_ns, f"{reason}, printing the run length"
    first = next(end for end, value in periods if value >= THRESHOLD * swing)
    if first * 1e9 < step_ns:
        raise WaveformError(f"the swing reaches {THRESHOLD:.0%} of its settled value at {first * 1e9:.3g} ns, "
                            f"before the IREF step at {step_ns:g} ns")
    return first * 1e9 - step_ns, None


def step(text):
    value = float(text)
    if not math.isfinite(value) or value < 0:
        raise argparse.ArgumentTypeError(f"{text} is not a time in ns")
    return value


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m slant.measure.startup")
    parser.add_argument("path", nargs="?")
    parser.add_argument("--step-ns", type=step, default=STEP_NS)
    try:
        options = parser.parse_args(arguments)
    except SystemExit as exit:
        return exit.code
    path = options.path
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("startup: give a path or set SIGNOFF_DIR", file=sys.stderr)
            return 2
        path = Path(folder, "startup.txt")
    try:
        times, values = read(path)
    except WaveformError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    periods = envelope(times, values, crossings(times, values))
    try:
        value, reason = startup_ns(periods, times[-1] * 1e9, options.step_ns)
    except WaveformError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    if reason:
        print(f"startup: {reason}", file=sys.stderr)
    print(f"startup_ns = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
