"""The imbalance row on the merged core, with the banks' mismatch kept.

signoff simulates the merged netlist, in which each bank is one cap_var_lvt
with m, so every finger of a bank shares one mismatch draw. This check runs
the osc bench on the same netlist with m turned into the kit's own
multiplier vm, which scales the mismatch, and with the terminal capacitors
that vm leaves unscaled added beside each bank. It runs the row's samples at
its corner, with fixed seeds.

    python -m slant.checks.imbalance signoff/vco.limits.toml build/merged/slant_vco_core.spice
"""

import math
import os
import re
import sys
from multiprocessing import Pool
from pathlib import Path

from slant import kit
from slant.checks.inputs import CheckError, read_config

ROW = "imbalance"
FIGURE = re.compile(r"^imbalance_pct = ([-+\d.eE]+)\s*$", re.M)
VARACTOR = re.compile(r"^(X\S*) (\S+) (\S+) (\S+) sky130_fd_pr__cap_var_lvt (.*)\bm=(\d+)(.*)$", re.M)
PASSIVES = {None: "typ", "low": "low", "high": "high"}


def terminal_capacitors():
    """The fixed capacitors from c0 and c1 to b in the kit's cap_var_lvt, which vm does not scale."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_pr/spice",
                "sky130_fd_pr__cap_var_lvt.model.spice")
    if not path.is_file():
        raise CheckError(f"no cap_var_lvt model at {path}")
    found = dict(re.findall(r"^c\w*\s+(c0|c1)\s+b\s+c='([-+\d.eE]+)'", path.read_text(), re.M))
    if sorted(found) != ["c0", "c1"]:
        raise CheckError(f"{limits}: no fixed capacitors from c0 and c1 to b")
    return {terminal: float(value) for terminal, value in found.items()}


def with_vm(text, capacitors):
    """The netlist with each merged bank given vm in place of m."""
    def bank(match):
        name, c0, c1, body, params, count, rest = match.groups()
        count = int(count)
        lines = [f"{name} {c0} {c1} {body} sky130_fd_pr__cap_var_lvt {params}vm={count}{rest}".rstrip()]
        for terminal, net in (("c0", c0), ("c1", c1)):
            lines.append(f"C{name}_{terminal} {net} {body} {(count - 1) * capacitors[terminal]:.6g}")
        return "\n".join(lines)

    changed, count = VARACTOR.subn(bank, text)
    if not count:
        raise CheckError("the netlist holds no merged cap_var_lvt bank")
    return changed


def row(limits):
    """The imbalance row and the corner that it is held at."""
    table = read_config(limits)
    rows = [spec for spec in table.get("spec", []) if spec.get("name") == ROW]
    if len(rows) != 1 or "max" not in rows[0] or "samples" not in rows[0]:
        raise CheckError(f"{limits}: no {ROW} row with a max and samples")
    names = rows[0].get("corners", ["tt"])
    corners = [corner for corner in table.get("corner", []) if corner.get("name") in names]
    if len(corners) != 1:
        raise CheckError(f"{limits}: the {ROW} row needs exactly one corner, not {names}")
    return rows[0], corners[0]


def deck(netlist, corner, seed, root="."):
    bench = Path(root, "benches/osc.sp").read_text()
    title, body = bench.split("\n", 1)
    header = kit.header(corner["process"], PASSIVES[corner.get("res")], corner["temp"], corner["vdd"])
    header = header.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1") + f"\n.option seed={seed}"
    spiral = Path(root, "cells/slant_spiral.spice").resolve()
    return f"{title}\n{header}\n.include {Path(netlist).resolve()}\n.include {spiral}\n{body}"


def figure(log):
    values = FIGURE.findall(log)
    if len(values) != 1:
        raise CheckError(f"the osc bench printed {len(values)} imbalance figures, not one")
    value = abs(float(values[0]))
    if not math.isfinite(value):
        raise CheckError("the osc bench printed no finite imbalance")
    return value


def _sample(arguments):
    text, folder = arguments
    return figure(kit.run(text, folder))


def judge(values, limit):
    """The worst sample and a line that starts with PASS or FAIL."""
    if not values:
        raise CheckError("no sample to judge")
    worst = max(range(len(values)), key=lambda index: values[index])
    over = sum(value > limit for value in values)
    verdict = "FAIL" if over else "PASS"
    return values[worst], (f"{verdict} {ROW}: {values[worst]:.4g} % (at most {limit:g}) at sample {worst + 1}; "
                           f"{len(values)} samples from {min(values):.4g} to {max(values):.4g}, {over} over")


def check(limits, netlist, folder="build/checks/imbalance"):
    spec, corner = row(limits)
    path = Path(netlist)
    if not path.is_file():
        raise CheckError(f"{limits}: no such netlist")
    text = Path(folder, "slant_vco_core_vm.spice")
    text.parent.mkdir(parents=True, exist_ok=True)
    text.write_text(with_vm(path.read_text(), terminal_capacitors()))
    jobs = [(deck(text, corner, seed), Path(folder, f"sample_{seed}")) for seed in range(1, spec["samples"] + 1)]
    with Pool(len(os.sched_getaffinity(0))) as pool:
        values = pool.map(_sample, jobs)
    return judge(values, spec["max"])


def main(arguments):
    if len(arguments) != 2:
        print("usage: python -m slant.checks.imbalance LIMITS MERGED_NETLIST", file=sys.stderr)
        return 2
    try:
        _, line = check(*arguments)
    except (CheckError, kit.KitError) as error:
        print(f"imbalance: FAIL {error}")
        return 1
    print(f"imbalance: {line}")
    return 0 if line.startswith("PASS") else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
