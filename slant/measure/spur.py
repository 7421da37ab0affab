"""The first sidebands of a tone on VTUNE, from a run of benches/spur.sp.

    .venv/bin/python -m slant.measure.spur [FOLDER]
    .venv/bin/python -m slant.measure.spur --plot OUT.png FOLDER

The deck prints tone_mv, tone_mhz, window_from_ns and window_to_ns and
writes spur.raw, the differential output vd on a uniform grid. This script
takes the samples from window_from_ns up to window_to_ns, which must span a
whole number of tone periods, applies a four-term Blackman-Harris window
and takes the FFT. The carrier is the greatest bin. Each line's power is the
sum of the bins within three of its centre, the carrier's and those of the
two first sidebands, which lie a whole number of bins either side. It prints

    spur_dbc        the larger first sideband against the carrier
    spur_low_dbc    the sideband below the carrier
    spur_high_dbc   the sideband above it
    floor_dbc       the median power of the bins between the second and twentieth sidebands' offsets
                    that lie outside every sideband's line, times a line's width, against the carrier
    carrier_ghz     the carrier's bin

A sideband that does not stand 10 dB above the floor, or above the window's
own leakage from the carrier (-89 dBc), is not read, and a run with neither
fails. With --plot it draws the spectrum within 60 MHz of the
carrier. Without a folder it reads the one named by SIGNOFF_DIR.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from slant.measure.device_voltages import VoltageError, read_waveform
from slant.measure.headroom import LOG, HeadroomError, printed
from slant.measure.post import parse

WAVEFORM = "spur.raw"
SIGNAL = "vd"
# four-term Blackman-Harris, 92 dB side lobes, main lobe four bins either side
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
HALF_WIDTH = 3
ABOVE_FLOOR_DB = 10.0
# the window's leakage from a bare carrier into a first sideband's line, eight bins away: -89.3 dBc with the
# carrier halfway between bins, the worst of the fractions 0 to 0.9 of a bin (tests/test_spur.py)
LEAKAGE_DBC = -89.0
FLOOR_SIDEBANDS = (2, 20)


class SpurError(ValueError):
    """A run or waveform from which no sideband can be read."""


def window(count):
    phase = 2 * np.pi * np.arange(count) / count
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def samples(times, values, start, stop):
    """The uniform samples with start <= t < stop, which must fill the span."""
    if stop <= start:
        raise SpurError(f"the window from {start * 1e9:g} ns to {stop * 1e9:g} ns is empty")
    keep = (times >= start - 1e-15) & (times < stop - 1e-15)
    picked, signal = times[keep], values[keep]
    if len(picked) < 16:
        raise SpurError(f"{len(picked)} samples between {start * 1e9:g} and {stop * 1e9:g} ns")
    steps = np.diff(picked)
    step = float(np.median(steps))
    if np.max(np.abs(steps - step)) > 1e-3 * step:
        raise SpurError("the samples are not on a uniform grid")
    if abs(picked[0] - start) > 0.5 * step or abs(picked[-1] + step - stop) > 0.5 * step:
        raise SpurError(f"the waveform covers {picked[0] * 1e9:.4f} to {(picked[-1] + step) * 1e9:.4f} ns, "
                        f"not the window from {start * 1e9:g} to {stop * 1e9:g} ns")
    return signal, step


def spectrum(signal, step):
    """Bin frequencies in Hz and the power of each bin, after the window."""
    count = len(signal)
    transform = np.fft.rfft((signal - np.mean(signal)) * window(count))
    return np.arange(len(transform)) / (count * step), np.abs(transform) ** 2


def lines(frequencies, power, tone_hz):
    """Carrier, lower and upper first sideband and floor, each a line's power, and the carrier's frequency."""
    resolution = frequencies[1] - frequencies[0]
    ratio = tone_hz / resolution
    offset = round(ratio)
    if offset < 2 * HALF_WIDTH + 2 or abs(ratio - offset) > 0.01:
        raise SpurError(f"the tone of {tone_hz / 1e6:g} MHz is {ratio:.3f} bins of {resolution / 1e6:g} MHz: the "
                        "window is not a whole number of tone periods, or too short to part the sidebands")
    carrier = int(np.argmax(power[1:])) + 1
    last = FLOOR_SIDEBANDS[1] * offset + HALF_WIDTH
    if carrier - last < 1 or carrier + last >= len(power):
        raise SpurError(f"the carrier at {frequencies[carrier] / 1e9:.4f} GHz lies too near the spectrum's ends")

    def line(centre):
        return float(np.sum(power[centre - HALF_WIDTH:centre + HALF_WIDTH + 1]))

    distance = np.abs(np.arange(len(power)) - carrier)
    near_sideband = np.abs(distance - offset * np.round(distance / offset)) <= HALF_WIDTH
    away = (distance >= FLOOR_SIDEBANDS[0] * offset) & (distance <= FLOOR_SIDEBANDS[1] * offset) & ~near_sideband
    if not np.any(away):
        raise SpurError("no bin lies between the sidebands to give the floor")
    floor = float(np.median(power[away])) * (2 * HALF_WIDTH + 1)
    return line(carrier), line(carrier - offset), line(carrier + offset), floor, float(frequencies[carrier])


def sidebands(times, values, start, stop, tone_hz):
    """spur_dbc and the figures beside it, from a waveform and its window."""
    return read(*spectrum(*samples(times, values, start, stop)), tone_hz)


def read(frequencies, power, tone_hz):
    """spur_dbc and the figures beside it, from a spectrum."""
    carrier, low, high, floor, frequency = lines(frequencies, power, tone_hz)
    if carrier <= 0:
        raise SpurError("the output has no carrier")
    limit = max(floor, carrier * 10 ** (LEAKAGE_DBC / 10))
    above = {side: value for side, value in (("low", low), ("high", high))
             if value > limit * 10 ** (ABOVE_FLOOR_DB / 10)}
    if not above:
        raise SpurError(f"neither first sideband stands {ABOVE_FLOOR_DB:g} dB above the floor, "
                        f"{10 * math.log10(floor / carrier):.1f} dBc, or the window's leakage, {LEAKAGE_DBC:g} dBc")

    def dbc(value):
        return 10 * math.log10(value / carrier)

    figures = {"spur_dbc": dbc(max(above.values()))}
    for side, value in (("low", low), ("high", high)):
        if side in above:
            figures[f"spur_{side}_dbc"] = dbc(value)
    figures["floor_dbc"] = dbc(floor)
    figures["carrier_ghz"] = frequency / 1e9
    return figures


def measure(folder):
    folder = Path(folder)
    try:
        log = Path(folder, LOG).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpurError(f"{folder / LOG}: {error}") from None
    try:
        tone_mhz, start_ns, stop_ns = (printed(log, name) for name in ("tone_mhz", "window_from_ns", "window_to_ns"))
    except HeadroomError as error:
        raise SpurError(str(error)) from None
    try:
        times, voltages = read_waveform(folder / WAVEFORM)
    except VoltageError as error:
        raise SpurError(str(error)) from None
    if SIGNAL not in voltages:
        raise SpurError(f"{WAVEFORM} holds no {SIGNAL}")
    return times, voltages[SIGNAL], start_ns * 1e-9, stop_ns * 1e-9, tone_mhz * 1e6


def plot(folder, out, span=60e6):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    times, values, start, stop, tone = measure(folder)
    frequencies, power = spectrum(*samples(times, values, start, stop))
    figures = read(frequencies, power, tone)
    carrier = int(np.argmax(power[1:])) + 1
    near = np.abs(frequencies - frequencies[carrier]) <= span
    relative = 10 * np.log10(np.maximum(power[near], 1e-300) / power[carrier])
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.plot((frequencies[near] - frequencies[carrier]) / 1e6, relative, color="tab:blue", linewidth=1)
    axes.set_xlabel(f"offset from the carrier at {frequencies[carrier] / 1e9:.4f} GHz (MHz)")
    axes.set_ylabel("bin power against the carrier's bin (dB)")
    axes.set_ylim(max(-160, float(np.min(relative))), 5)
    axes.grid(True, linewidth=0.3)
    axes.set_title(f"tone of {tone / 1e6:g} MHz on VTUNE: larger first sideband {figures['spur_dbc']:.1f} dBc",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    return figures


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m slant.measure.spur")
    parser.add_argument("--plot")
    options, folder = parse(parser, "spur", arguments)
    if options is None:
        return folder
    try:
        if options.plot:
            figures = plot(folder, options.plot)
        else:
            figures = sidebands(*measure(folder))
    except SpurError as error:
        print(f"spur: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
