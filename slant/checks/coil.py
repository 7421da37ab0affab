"""The coil rows of signoff/spiral.toml, held on the lumped model at every corner of that file.

signoff measures a bench only on a cell that it can extract, and Magic
shorts the spiral's terminals through the coil, so these rows stand open
there. This check runs the same bench at the same corners and judges each
figure against the same row.

    python -m slant.checks.coil signoff/spiral.toml cells/slant_spiral.spice
"""

import math
import sys
from pathlib import Path

from slant import kit
from slant.checks.inputs import CheckError, read_config
from slant.inductor import characterise

BENCH = "coil"


def rows(config):
    """The configuration's corners and its spec rows whose figures the coil bench prints."""
    table = read_config(config)
    corners = table.get("corner", [])
    specs = [row for row in table.get("spec", []) if str(row.get("figure", "")).startswith(f"{BENCH}.")]
    if not corners or not specs:
        raise CheckError(f"{config}: no corner or no row of the {BENCH} bench")
    for row in specs:
        if "min" not in row and "max" not in row:
            raise CheckError(f"{config}: row {row.get('name')} has no limit")
    return corners, specs


def judge(figures, specs, corner):
    """Lines for every row at one corner, each starting with PASS or FAIL."""
    lines = []
    for row in specs:
        name = row["figure"].split(".", 1)[1]
        value = figures.get(name)
        if value is None or not math.isfinite(value):
            lines.append(f"FAIL {row['name']} at {corner}: the bench gave no value for {name}")
            continue
        low, high = row.get("min", -math.inf), row.get("max", math.inf)
        verdict = "PASS" if low <= value <= high else "FAIL"
        bounds = []
        if "min" in row:
            bounds.append(f"at least {low:g}")
        if "max" in row:
            bounds.append(f"at most {high:g}")
        bounds = " and ".join(bounds)
        lines.append(f"{verdict} {row['name']} at {corner}: {name} = {value:.4g} ({bounds})")
    return lines


def main(arguments, runs="build/checks/coil"):
    if len(arguments) != 2:
        print("coil: usage: python -m slant.checks.coil CONFIG MODEL")
        return 2
    config, model = arguments
    try:
        corners, specs = rows(config)
        lines = []
        for corner in corners:
            folder = Path(runs) / corner["name"]
            header = kit.header(corner["process"], corner.get("res", "typ"), corner["temp"], corner["vdd"])
            lines += judge(characterise(Path(model), header, folder), specs, corner["name"])
    except (CheckError, kit.KitError, KeyError) as error:
        print(f"coil: ERROR {error}")
        return 1
    for line in lines:
        print(f"coil: {line}")
    return 1 if any(line.startswith("FAIL") for line in lines) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
