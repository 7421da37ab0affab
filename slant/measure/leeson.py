"""The loaded tank's Q and the Leeson estimate of phase noise, from a run of benches/leeson.sp.

    .venv/bin/python -m slant.measure.leeson [--temp C] [FOLDER]

At its bias point the deck prints a `show m : gm gds id` table and writes
leeson_ac.txt: the differential impedance between the pair's drain nodes
for 1 A of AC current, as columns frequency, real part, frequency,
imaginary part. Its osc run then prints swing_vpp, f_ghz, dc_mw and
noise_factor. That impedance holds the pair's transconductance, which
this script takes out: a transistor whose gate is on one output and whose
drain or source is on the other draws -gm v/4 of the differential current,
so the tank's admittance is Y + (sum of the pair's gm)/4. Its conductance
G and susceptance B at the osc run's frequency f0 give the figures below.
Since the core starts from its bias point, the conductance there before the
gm is taken out must be negative at f0, or the run fails. The figures are

    q_loaded     f0 / (2 G) dB/df, which for a parallel RLC at resonance is R / (2 pi f0 L)
    rp_ohm       1 / G, the tank's differential parallel resistance
    ps_dbm       the signal power (swing_vpp / 2)^2 / (2 Rp)
    pn_1mhz_dbchz  10 log10(2 F k T / Ps (1 + (f0 / (2 Q df))^2)) at df = 1 MHz, the Leeson
                 expression of the thesis (section 4.2.3, equation 4.14) with the 1/f^3 corner at 0
    fom_db       -pn + 20 log10(f0 / df) - 10 log10(dc_mw / 1 mW)
    f_tank_ghz   where B crosses zero, the tank's small-signal resonance at the bias point
    pair_gm_ms   the sum of the pair's gm

T is the corner's temperature, from --temp or SIGNOFF_TEMP. Without a
folder the script reads the one named by SIGNOFF_DIR.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from slant.measure.device_voltages import DECK, VoltageError, devices, read_netlist
from slant.measure.headroom import LOG, HeadroomError, printed, show_tables, shown
from slant.measure.post import parse

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
OFFSET = 1e6
AC = "leeson_ac.txt"
OUTPUTS = ("outp", "outn")


class LeesonError(ValueError):
    """A run that cannot give the tank's Q or the phase-noise estimate."""


def read_ac(path):
    """Frequencies in Hz and the complex impedance in ohm from the deck's wrdata file."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise LeesonError(f"{path}: {error}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise LeesonError(f"{path.name}:{number}: not a row of numbers: {line.strip()!r}") from None
        if len(values) != 4 or values[0] != values[2]:
            raise LeesonError(f"{path.name}:{number}: not a row of frequency, real part, frequency and "
                              f"imaginary part: {line.strip()!r}")
        rows.append(values)
    if len(rows) < 3:
        raise LeesonError(f"{path}: {len(rows)} rows, too few for a slope")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise LeesonError(f"{path}: a value that is not finite")
    frequencies = table[:, 0]
    if not np.all(np.diff(frequencies) > 0):
        raise LeesonError(f"{path}: the frequencies do not rise")
    return frequencies, table[:, 1] + 1j * table[:, 3]


def tank(frequencies, admittance, frequency):
    """G and dB/df of an admittance at a frequency inside the sweep, by linear interpolation."""
    step = float(np.max(np.diff(frequencies)))
    if not frequencies[0] + step <= frequency <= frequencies[-1] - step:
        raise LeesonError(f"{frequency / 1e9:.4f} GHz is not inside the sweep from {frequencies[0] / 1e9:.4f} "
                          f"to {frequencies[-1] / 1e9:.4f} GHz by one step")
    conductance = float(np.interp(frequency, frequencies, admittance.real))
    below, above = (float(np.interp(frequency + sign * step, frequencies, admittance.imag)) for sign in (-1, 1))
    return conductance, (above - below) / (2 * step)


def loaded_q(frequencies, admittance, frequency):
    """Q = f / (2 G) dB/df and Rp = 1 / G at a frequency; a conductance that is not positive fails."""
    conductance, slope = tank(frequencies, admittance, frequency)
    if conductance <= 0:
        raise LeesonError(f"the tank's conductance is {conductance * 1e3:.4g} mS at {frequency / 1e9:.4f} GHz, "
                          "so it has gain there and no Q")
    if slope <= 0:
        raise LeesonError(f"the tank's susceptance falls with frequency at {frequency / 1e9:.4f} GHz")
    return frequency * slope / (2 * conductance), 1 / conductance


def resonance(frequencies, admittance):
    """The first frequency where the susceptance crosses zero going up, interpolated."""
    susceptance = admittance.imag
    for index in range(len(frequencies) - 1):
        low, high = susceptance[index], susceptance[index + 1]
        if low < 0 <= high:
            return float(frequencies[index] + (frequencies[index + 1] - frequencies[index]) * -low / (high - low))
    raise LeesonError("the tank's susceptance does not cross zero inside the sweep")


def signal_power(swing_vpp, rp):
    """The power in the tank's parallel resistance for a differential sine of the given peak-to-peak."""
    if swing_vpp <= 0 or rp <= 0:
        raise LeesonError(f"no signal power from a swing of {swing_vpp} V across {rp} ohm")
    return (swing_vpp / 2) ** 2 / (2 * rp)


def leeson(noise_factor, temperature_c, power_w, frequency, q, offset=OFFSET):
    """Equation 4.14 of the thesis in dBc/Hz, with the 1/f^3 corner at 0."""
    if noise_factor < 1:
        raise LeesonError(f"a noise factor of {noise_factor} is below 1")
    if not (power_w > 0 and q > 0 and offset > 0 and frequency > 0):
        raise LeesonError("the power, Q, offset and frequency must be positive")
    kelvin = temperature_c + KELVIN
    if kelvin <= 0:
        raise LeesonError(f"{temperature_c} C is below absolute zero")
    shaping = 1 + (frequency / (2 * q * offset)) ** 2
    return 10 * math.log10(2 * noise_factor * BOLTZMANN * kelvin / power_w * shaping)


def figure_of_merit(phase_noise, frequency, dc_mw, offset=OFFSET):
    if dc_mw <= 0:
        raise LeesonError(f"a supply power of {dc_mw} mW")
    return -phase_noise + 20 * math.log10(frequency / offset) - 10 * math.log10(dc_mw)


def _output(net):
    """outp or outn for a net of either output or one of its pieces (xdut.outp__pair), else None."""
    base = net.rsplit(".", 1)[-1].split("__", 1)[0]
    return base if base in OUTPUTS else None


def pair_devices(found):
    """The cross-coupled transistors: gate on one output, drain or source on the other."""
    picked = []
    for device in found:
        if device.kind not in ("n", "p"):
            continue
        gate = _output(device.nets["g"])
        channel = {_output(device.nets["d"]), _output(device.nets["s"])}
        if gate and set(OUTPUTS) - {gate} <= channel:
            picked.append(device)
    gates = {_output(device.nets["g"]) for device in picked}
    if gates != set(OUTPUTS):
        raise LeesonError("the deck has no cross-coupled pair: no transistor with its gate on each output and "
                          "its channel on the other")
    return picked


def measure(folder, temperature_c):
    folder = Path(folder)
    try:
        found = devices(*read_netlist(folder / DECK))
        log = Path(folder, LOG).read_text()
    except VoltageError as error:
        raise LeesonError(str(error)) from None
    except (OSError, UnicodeDecodeError) as error:
        raise LeesonError(f"{folder / LOG}: {error}") from None
    pair = pair_devices(found)
    try:
        swing, f_ghz, dc_mw, noise_factor = (printed(log, name) for name in
                                             ("swing_vpp", "f_ghz", "dc_mw", "noise_factor"))
        gm = shown(found, pair, show_tables(log), "gm")
    except HeadroomError as error:
        raise LeesonError(str(error)) from None
    frequencies, impedance = read_ac(folder / AC)
    if np.any(impedance == 0):
        raise LeesonError(f"{AC}: an impedance of zero")
    gm_sum = sum(gm.values())
    frequency = f_ghz * 1e9
    # the core starts from its bias point, so there its pair must outweigh the tank's loss at f0
    active, _ = tank(frequencies, 1 / impedance, frequency)
    if active >= 0:
        raise LeesonError(f"at the bias point the core's conductance at {f_ghz:.4f} GHz is {active * 1e3:.4g} mS, "
                          "so it has no gain there: the AC run is not at the bias point that the core starts from")
    admittance = 1 / impedance + gm_sum / 4
    q, rp = loaded_q(frequencies, admittance, frequency)
    power = signal_power(swing, rp)
    phase_noise = leeson(noise_factor, temperature_c, power, frequency, q)
    return {
        "q_loaded": q,
        "rp_ohm": rp,
        "ps_dbm": 10 * math.log10(power / 1e-3),
        "pn_1mhz_dbchz": phase_noise,
        "fom_db": figure_of_merit(phase_noise, frequency, dc_mw),
        "f_tank_ghz": resonance(frequencies, admittance) / 1e9,
        "pair_gm_ms": gm_sum * 1e3,
    }, len(pair)


def temperature(given):
    text = given if given is not None else os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise LeesonError("no temperature: give --temp or set SIGNOFF_TEMP")
    try:
        return float(text)
    except ValueError:
        raise LeesonError(f"the temperature {text!r} is no number") from None


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m slant.measure.leeson")
    parser.add_argument("--temp")
    options, folder = parse(parser, "leeson", arguments)
    if options is None:
        return folder
    try:
        figures, count = measure(folder, temperature(options.temp))
    except LeesonError as error:
        print(f"leeson: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"the pair's {count} transistors' gm taken out of the tank's admittance; the 1/f^3 corner is not "
          "estimated and is taken as 0")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
