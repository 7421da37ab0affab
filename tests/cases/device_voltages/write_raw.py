"""Writes osc.raw beside it: the nets of run.sp at known voltages, in ngspice's ASCII raw format.

    python3 tests/cases/device_voltages/write_raw.py
"""

from pathlib import Path

NAMES = ["time", "v(vdd)", "v(vss)", "v(a)", "v(b)", "v(c)", "v(w)", "v(xdut.g1)", "v(xdut.g2)", "i(vdd)"]

# the point at 0.5 ns lies before the figures' window, which opens at 1 ns
POINTS = [
    (0.0, 1.8, 0, 0.9, 0.6, 0.9, 0.9, 0, 0.3, -1e-3),
    (0.5e-9, 1.8, 0, 5.0, -2.0, 0.9, 0.9, 0, 0.3, -1e-3),
    (1e-9, 1.8, 0, 0.9, 0.6, 0.9, 0.9, 0, 0.3, -1e-3),
    (2e-9, 1.8, 0, 1.951, 1.5, 0.9, 0.9, 0, 0.3, -1e-3),
    (3e-9, 1.8, 0, 0.9, -0.301, 0.9, 0.9, 0, 0.3, -1e-3),
    (4e-9, 1.8, 0, 0.9, 0.6, 1.9, 0.9, 0, 0.3, -1e-3),
]


def kind(name):
    return "time" if name == "time" else "voltage" if name.startswith("v(") else "current"


def text():
    lines = ["Title: * device voltage case, written by write_raw.py beside this file",
             "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(NAMES)}", f"No. Points: {len(POINTS)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind(name)}" for index, name in enumerate(NAMES)]
    lines.append("Values:")
    for index, point in enumerate(POINTS):
        lines.append(f" {index}\t{point[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in point[1:]]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_name("osc.raw").write_text(text())
