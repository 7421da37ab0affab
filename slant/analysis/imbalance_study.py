"""The imbalance of signoff's mismatch samples against the number of groups each bank is split into.

    python -m slant.analysis.imbalance_study run build/extracted/slant_vco_core.spice build/study/imbalance
    python -m slant.analysis.imbalance_study figures build/study/imbalance build/checks/imbalance doc

`run` writes the core's merged netlist with each varactor bank in 1, 5, 7,
10 and 17 groups (slant/netlist.py), runs `signoff sim signoff/vco.toml osc
--corner tt` on each at VTUNE 0, 0.6 and 1.2 V with the imbalance row's
samples, and gathers every sample's imbalance into samples.csv. The runs
are sequential, since signoff empties its sim folder each time.

`figures` reads samples.csv and the own check's imbalance.csv (the same
osc bench with the kit's multiplier vm on each bank, which scales the
mismatch as the bank's 270 fingers do) and writes doc/imbalance_study.rst,
doc/imbalance_study.csv and doc/imbalance_study.png. A bank of N groups
draws N times, so its part of the imbalance falls as one over the square
root of N, toward the vm figure, which is that of one group for each finger.
"""

import argparse
import csv
import math
import re
import subprocess
import sys
import textwrap
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from slant.analysis import commit  # noqa: E402
from slant.checks.imbalance import VTUNES, CheckError, row as imbalance_row  # noqa: E402
from slant.keys import CORE_BANK  # noqa: E402
from slant.netlist import NetlistError, convert  # noqa: E402

GROUPS = (1, 5, 7, 10, 17)
FINGERS = CORE_BANK["fingers"]
WHERE = re.compile(r"^tt vtune=([-+\d.eE]+) sample (\d+)$")
CONFIG = "signoff/vco.toml"
LIMITS = "signoff/vco.limits.toml"


def existing(path, what):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: {what}")
    return path


def read_values(path, count):
    """{(vtune, sample): imbalance %} of the imbalance row in a values.csv that signoff wrote."""
    path = existing(path, "no values from signoff")
    found = {}
    with open(path, newline="") as file:
        for row in csv.DictReader(file):
            if row.get("row") != "imbalance":
                continue
            match = WHERE.match(row.get("where") or "")
            if not match:
                raise CheckError(f"{path}: an imbalance value at {row.get('where')!r}, not at a tt sample")
            try:
                value = float(row["value"])
            except (TypeError, ValueError):
                raise CheckError(f"{path}: {row.get('value')!r} is no number") from None
            if not math.isfinite(value):
                raise CheckError(f"{path}: {row['value']!r} is no finite figure")
            found[float(match[1]), int(match[2])] = abs(value)
    expected = {(vtune, sample) for vtune in VTUNES for sample in range(1, count + 1)}
    if set(found) != expected:
        raise CheckError(f"{path}: {len(found)} imbalance samples, not {count} at each of {VTUNES} V")
    return found


def run(extracted, folder, limits=LIMITS):
    count = imbalance_row(limits)[0]["samples"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "commit.txt").write_text(commit() + "\n")
    rows = []
    for groups in GROUPS:
        netlist = folder / f"slant_vco_core_g{groups}.spice"
        convert(extracted, netlist, tank_wiring=True, bank_groups=groups)
        command = ["signoff", "sim", CONFIG, "osc", "--corner", "tt", "--at",
                   "vtune=" + ",".join(f"{vtune:g}" for vtune in VTUNES), "-D", f"merged={netlist}"]
        done = subprocess.run(command, capture_output=True, text=True)
        (folder / f"signoff_g{groups}.txt").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
        # signoff sim exits 1 when a row is missed, which the fewer groups are expected to do
        if done.returncode not in (0, 1) or not re.search(r"^row imbalance, (met|missed):", done.stdout, re.M):
            raise CheckError(f"{' '.join(command)} exited with {done.returncode} and judged no imbalance row")
        values = read_values("build/signoff/vco.sim.osc/spec/values.csv", count)
        rows += [(groups, vtune, sample, value) for (vtune, sample), value in sorted(values.items())]
        print(f"{groups} groups: worst {max(values.values()):.4g} %", flush=True)
    with open(folder / "samples.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["groups", "vtune_v", "sample", "imbalance_pct"])
        writer.writerows(rows)


def read_samples(path, fields):
    """Rows of a sample table, as numbers, keyed by the columns before the figure."""
    path = existing(path, "no such table")
    table = {}
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        if reader.fieldnames != fields:
            raise CheckError(f"{path}: columns {reader.fieldnames}, not {fields}")
        for row in reader:
            try:
                key = tuple(float(row[field]) for field in fields[:-1])
                value = float(row[fields[-1]])
            except (TypeError, ValueError):
                raise CheckError(f"{path}: line {reader.line_num} is not numbers") from None
            if not math.isfinite(value):
                raise CheckError(f"{path}: line {reader.line_num} holds no finite figure")
            table[key] = abs(value)
    if not table:
        raise CheckError(f"{path}: no sample")
    return table


def summary(values):
    """Worst, its sample and the root mean square of {sample: value}."""
    if not values:
        raise CheckError("no sample to sum up")
    worst = max(values, key=values.get)
    rms = math.sqrt(sum(value * value for value in values.values()) / len(values))
    return values[worst], int(worst), rms


def worst_vtune(by_vtune):
    """The VTUNE point whose root mean square imbalance is largest."""
    return max(by_vtune, key=lambda vtune: by_vtune[vtune][2])


def study(samples_path, vm_path):
    split = read_samples(samples_path, ["groups", "vtune_v", "sample", "imbalance_pct"])
    vm = read_samples(vm_path, ["vtune_v", "sample", "imbalance_pct"])
    results = defaultdict(dict)
    for groups in GROUPS:
        for vtune in VTUNES:
            values = {sample: value for (g, v, sample), value in split.items() if g == groups and v == vtune}
            results[groups][vtune] = summary(values)
    for vtune in VTUNES:
        results["vm"][vtune] = summary({sample: value for (v, sample), value in vm.items() if v == vtune})
    return results


def predicted(results, groups, vtune):
    """The rms at `groups` from the one-group and vm figures, with the banks' part falling as 1/sqrt(groups)."""
    one, vm = results[1][vtune][2], results["vm"][vtune][2]
    bank = max(one * one - vm * vm, 0.0) / (1 - 1 / FINGERS)
    return math.sqrt(vm * vm + bank * (1 / groups - 1 / FINGERS))


def table(results, run):
    lines = [".. generated by python -m slant.analysis.imbalance_study figures; do not edit", "",
             f"From {run}. Worst sample and root mean square (rms) of the magnitude over the samples, in %; "
             "'expected rms' is the one-group rms with the banks' part scaled by one over the square root of "
             "the group count toward the vm figure:", "",
             ".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - Groups per bank")
    for vtune in VTUNES:
        lines += [f"     - Worst at {vtune:g} V (sample)", f"     - rms at {vtune:g} V",
                  f"     - Expected rms at {vtune:g} V"]
    for groups in (*GROUPS, "vm"):
        label = f"{groups}" if groups != "vm" else f"vm ({FINGERS} draws, own check)"
        lines.append(f"   * - {label}")
        for vtune in VTUNES:
            worst, sample, rms = results[groups][vtune]
            expected = predicted(results, groups, vtune) if groups != "vm" else results["vm"][vtune][2]
            lines += [f"     - {worst:.3f} ({sample})", f"     - {rms:.3f}", f"     - {expected:.3f}"]
    return "\n".join(lines) + "\n"


def summary_csv(results):
    lines = ["groups,vtune_v,worst_pct,worst_sample,rms_pct"]
    for groups in (*GROUPS, "vm"):
        for vtune in VTUNES:
            worst, sample, rms = results[groups][vtune]
            lines.append(f"{groups},{vtune:g},{worst:.4f},{sample},{rms:.4f}")
    return "\n".join(lines) + "\n"


def plot(results, path, run):
    figure, axis = plt.subplots(figsize=(8, 4.2))
    counts = [*GROUPS, FINGERS]
    for vtune, colour in zip(VTUNES, ("C0", "C1", "C2")):
        axis.plot(counts, [results[g][vtune][2] for g in GROUPS] + [results["vm"][vtune][2]], "o-", color=colour,
                  label=f"rms, VTUNE {vtune:g} V")
        axis.plot(counts, [results[g][vtune][0] for g in GROUPS] + [results["vm"][vtune][0]], "^", color=colour,
                  alpha=0.6, label=f"worst, VTUNE {vtune:g} V")
        fine = [1, 2, 3, 5, 7, 10, 14, 17, 30, 60, 100, FINGERS]
        axis.plot(fine, [predicted(results, g, vtune) for g in fine], ":", color=colour)
    axis.axhline(2.0, color="k", linewidth=0.8)
    axis.text(1.1, 2.1, "imbalance row, at most 2 %", fontsize=7)
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_xlabel(f"mismatch draws per bank (groups; {FINGERS} is the own check's vm)")
    axis.set_ylabel("imbalance (%)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0))
    figure.text(0.01, 0.01, textwrap.fill(run + "; dotted: expected rms", 150), fontsize=6)
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    figure.savefig(path, dpi=90)
    plt.close(figure)


def describe_run(folder, checks):
    path = existing(Path(folder) / "commit.txt", "the study's run names no commit")
    return (f"`python -m slant.analysis.imbalance_study run` at commit {path.read_text().strip()} (`signoff sim "
            f"signoff/vco.toml osc --corner tt` on each split, at signoff's fixed seeds) and `python -m "
            f"slant.checks.imbalance` (vm) from {checks}, at commit {commit()}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    running = commands.add_parser("run")
    running.add_argument("extracted")
    running.add_argument("folder")
    drawing = commands.add_parser("figures")
    drawing.add_argument("folder")
    drawing.add_argument("checks")
    drawing.add_argument("doc")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "run":
            run(arguments.extracted, arguments.folder)
            return 0
        results = study(Path(arguments.folder) / "samples.csv", Path(arguments.checks) / "imbalance.csv")
        run_text = describe_run(arguments.folder, arguments.checks)
    except (CheckError, NetlistError, OSError) as error:
        print(f"imbalance_study: {error}", file=sys.stderr)
        return 1
    doc = Path(arguments.doc)
    doc.mkdir(parents=True, exist_ok=True)
    (doc / "imbalance_study.rst").write_text(table(results, run_text))
    (doc / "imbalance_study.csv").write_text(
        "# generated by python -m slant.analysis.imbalance_study figures; do not edit\n" + summary_csv(results))
    plot(results, doc / "imbalance_study.png", run_text)
    print(f"wrote {doc / 'imbalance_study.rst'}, imbalance_study.csv and imbalance_study.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
