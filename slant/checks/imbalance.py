"""The imbalance row on the merged core, with the banks' mismatch kept.

signoff simulates the merged netlist, in which each bank is one cap_var_lvt
with m, so every finger of a bank shares one mismatch draw. This check runs
the osc bench on the same netlist with m turned into the kit's own
multiplier vm, which scales the mismatch, and with the terminal capacitors
that vm leaves unscaled added beside each bank. It runs the row's samples at
its corner, with fixed seeds, at VTUNE 0, 0.6 and 1.2 V: the row's own
runs are at the bench's 0.6 V, and the imbalance is largest where the
varactor's curve is steepest. It takes the netlist with each bank as one
instance (make merged writes it beside the split one that signoff runs),
and refuses a split bank, which would cost as many runs as it has groups.

    python -m slant.checks.imbalance signoff/vco.limits.toml build/merged/one/slant_vco_core.spice

It prints the worst sample at each VTUNE point and writes every sample to
imbalance.csv in its run folder.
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
VTUNES = (0.0, 0.6, 1.2)
BENCH_VTUNE = re.compile(r"^\.param vtune=\S+$", re.M)


def model_path():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_pr/spice",
                "sky130_fd_pr__cap_var_lvt.model.spice")


def terminal_capacitors(path=None):
    """The fixed capacitors from c0 and c1 to b in the kit's cap_var_lvt, which vm does not scale."""
    path = Path(path or model_path())
    if not path.is_file():
        raise CheckError(f"no cap_var_lvt model at {path}")
    found = dict(re.findall(r"^c\w*\s+(c0|c1)\s+b\s+c='([-+\d.eE]+)'", path.read_text(), re.M))
    if sorted(found) != ["c0", "c1"]:
        raise CheckError(f"{path}: no fixed capacitors from c0 and c1 to b")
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

    banks = [match[1:4] for match in VARACTOR.findall(text)]
    split = sorted({" ".join(nets) for nets in banks if banks.count(nets) > 1})
    if split:
        raise CheckError(f"the bank on {split[0]} is split into groups; give the netlist with one instance per bank")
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


def deck(netlist, corner, seed, vtune, root="."):
    bench = Path(root, "benches/osc.sp").read_text()
    bench, count = BENCH_VTUNE.subn(f".param vtune={vtune:g}", bench)
    if count != 1:
        raise CheckError(f"the osc bench sets vtune {count} times, not once")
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
    log = kit.run(text, folder)

    # the osc bench writes every node for the device voltages, about 20 MB that this check does not read
    Path(folder, "osc.raw").unlink(missing_ok=True)
    return figure(log)


def judge(values, limit, vtune):
    """The worst sample and a line that starts with PASS or FAIL."""
    if not values:
        raise CheckError("no sample to judge")
    worst = max(range(len(values)), key=lambda index: values[index])
    over = sum(value > limit for value in values)
    verdict = "FAIL" if over else "PASS"
    return values[worst], (f"{verdict} {ROW} at VTUNE {vtune:g} V: {values[worst]:.4g} % (at most {limit:g}) at "
                           f"sample {worst + 1}; {len(values)} samples from {min(values):.4g} to {max(values):.4g}, "
                           f"{over} over")


def check(limits, netlist, folder="build/checks/imbalance"):
    """A line for each VTUNE point, each starting with PASS or FAIL."""
    spec, corner = row(limits)
    path = Path(netlist)
    if not path.is_file():
        raise CheckError(f"{netlist}: no such netlist")
    text = Path(folder, "slant_vco_core_vm.spice")
    text.parent.mkdir(parents=True, exist_ok=True)
    text.write_text(with_vm(path.read_text(), terminal_capacitors()))
    seeds = range(1, spec["samples"] + 1)
    jobs = [(deck(text, corner, seed, vtune), Path(folder, f"vtune_{vtune:g}", f"sample_{seed}"))
            for vtune in VTUNES for seed in seeds]
    with Pool(len(os.sched_getaffinity(0))) as pool:
        values = pool.map(_sample, jobs)
    by_vtune = {vtune: values[index * len(seeds):(index + 1) * len(seeds)] for index, vtune in enumerate(VTUNES)}
    rows = ["vtune_v,sample,imbalance_pct"] + [f"{vtune:g},{seed},{value:.10g}" for vtune in VTUNES
                                                for seed, value in zip(seeds, by_vtune[vtune])]
    Path(folder, "imbalance.csv").write_text("\n".join(rows) + "\n")
    return [judge(by_vtune[vtune], spec["max"], vtune)[1] for vtune in VTUNES]


def main(arguments):
    if len(arguments) != 2:
        print("usage: python -m slant.checks.imbalance LIMITS ONE_INSTANCE_NETLIST", file=sys.stderr)
        return 2
    try:
        lines = check(*arguments)
    except (CheckError, kit.KitError) as error:
        print(f"imbalance: FAIL {error}")
        return 1
    for line in lines:
        print(f"imbalance: {line}")
    return 0 if all(line.startswith("PASS") for line in lines) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
