"""The table, trends and plots of the isolation study, from a run of slant.analysis.substrate.

    python -m slant.analysis.isolation_figures build/isolation doc [--layouts build/gds]
"""

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Polygon  # noqa: E402

from slant.analysis.crossings import rst_table  # noqa: E402
from slant.analysis.substrate import (BIASES, CORNERS, DECOUPLING, EPSILON_SI, FREQUENCIES, KEYS,  # noqa: E402
                                      OHM_CM, PROBE, RESISTIVITIES, RESULTS, TIES, Case, SubstrateError,
                                      read_key, read_s21)
from slant.tech import LAYERS  # noqa: E402

TIE = 0.05             # dB; keys this close to the best or the worst share the place
EQUAL = 3.0            # dB; "about equal" isolation
REFINED = 0.5          # dB; the most that halving the wells' mesh pitch may move a figure
TIE_NAMES = {"decoupled": f"{DECOUPLING * 1e12:g} pF at the tie", "probe": f"{DECOUPLING * 1e12:g} pF through "
             f"{PROBE * 1e9:.3g} nH", "choke": "choke alone", "floating": "floating"}
SHORT = {"slant_iso_nwell_tk": "n-well", "slant_iso_dnw_tk": "deep n-well", "slant_iso_ring_tk": "guard ring"}
PLOTTED = 10.0         # ohm cm of the plots in the form of the thesis's figures
LINES = ("-", "--", ":")
LOW = FREQUENCIES[0]
HIGH = tuple(f for f in FREQUENCIES if f >= 1e9)


@dataclass(frozen=True)
class Row:
    cell: str
    resistivity: float
    bias: float            # None where the deep n-well floats
    deep_nwell: str        # the deep n-well's tie, one of TIES, or ""
    well_v: float
    s21: tuple             # dB at FREQUENCIES

    @property
    def folder(self):
        return Case(self.cell, self.resistivity, self.bias, self.deep_nwell).name


def _table(folder, name, header):
    """The lines under the header of one table of the run, and its path."""
    path = Path(folder) / name
    if not path.is_file():
        raise SubstrateError(f"{path}: no such file; run python -m slant.analysis.substrate first")
    with open(path, newline="") as file:
        lines = list(csv.reader(file))
    if not lines or lines[0] != header:
        raise SubstrateError(f"{path}: its header is not {','.join(header)}")
    return lines[1:], path


def read_results(folder, name="results.csv"):
    lines, path = _table(folder, name, RESULTS)
    rows = []
    for number, line in enumerate(lines, 2):
        try:
            cell, resistivity, bias, state, well = line[:5]
            values = tuple(float(word) for word in line[5:])
            row = Row(cell, float(resistivity), None if bias == "" else float(bias), state, float(well), values)
        except ValueError:
            raise SubstrateError(f"{path}: line {number} is not a cell, its case and numbers") from None
        if cell not in KEYS or len(values) != len(FREQUENCIES) or not all(map(math.isfinite, values)):
            raise SubstrateError(f"{path}: line {number} names no isolation key or lacks a figure")
        try:
            row.folder
        except SubstrateError as error:
            raise SubstrateError(f"{path}: line {number}: {error}") from None
        rows.append(row)
    return rows


def find(rows, cell, resistivity, bias, deep_nwell=None):
    if deep_nwell is None:
        deep_nwell = "decoupled" if cell == "slant_iso_dnw_tk" else ""
    chosen = [row for row in rows if row.cell == cell and row.resistivity == resistivity and row.bias == bias
              and row.deep_nwell == deep_nwell]
    if len(chosen) != 1:
        raise SubstrateError(f"the run holds {len(chosen)} rows of {cell} at {resistivity:g} ohm cm, "
                             f"bias {bias}, deep n-well {deep_nwell or 'none'}")
    return chosen[0]


def picks(values, tie=TIE):
    """The best (lowest S21) and the worst keys of {key: dB}; keys within tie dB of either share it."""
    if not values:
        raise SubstrateError("no key to pick from")
    least, most = min(values.values()), max(values.values())
    best = [key for key, value in values.items() if value <= least + tie]
    worst = [key for key, value in values.items() if value >= most - tie]
    return best, worst


BIASED = TIES[1:]


def _fall(rows, cell, resistivity, tie=None):
    """S21 at each frequency and bias, and whether it falls with every step up in bias."""
    series = [find(rows, cell, resistivity, bias, tie).s21 for bias in BIASES]
    falls = all(later[i] < earlier[i] for earlier, later in zip(series, series[1:]) for i in range(len(FREQUENCIES)))
    return series, falls


def _below(margin):
    return f"{margin:.2f} dB below" if margin >= 0 else f"{-margin:.2f} dB above"


def trends(rows, resistivity):
    """(trend, case, holds, evidence) of each of the thesis's three trends at one resistivity.

    The bias trend is judged on each key and each biased tie of the deep
    n-well. The two comparisons between the keys are judged for each tie of
    the deep n-well against the n-well key at the same bias, the floating
    deep n-well against the n-well at 0 V.
    """
    found = []
    for cell, tie in [(cell, None) for cell in KEYS if cell != "slant_iso_dnw_tk"] + [
            ("slant_iso_dnw_tk", tie) for tie in BIASED]:
        series, falls = _fall(rows, cell, resistivity, tie)
        steps = [(earlier[i] - later[i], BIASES[step], FREQUENCIES[i]) for step, (earlier, later)
                 in enumerate(zip(series, series[1:])) for i in range(len(FREQUENCIES))]
        least = min(steps)
        evidence = (f"from 0 to 1.2 V S21 falls by {series[0][0] - series[-1][0]:.2f} dB at {LOW / 1e9:g} GHz and "
                    f"{series[0][-1] - series[-1][-1]:.2f} dB at {FREQUENCIES[-1] / 1e9:g} GHz")
        if not falls:
            evidence += (f"; from {least[1]:g} V one step up it rises by {-least[0]:.2f} dB at "
                         f"{least[2] / 1e9:g} GHz")
        found.append(("A larger reverse bias isolates better", SHORT[cell] + (f", {TIE_NAMES[tie]}" if tie else ""),
                      falls, evidence))

    low = FREQUENCIES.index(LOW)
    high = [FREQUENCIES.index(f) for f in HIGH]
    for tie in TIES:
        biases = (BIASES[0],) if tie == "floating" else BIASES
        pairs = [(bias, find(rows, "slant_iso_dnw_tk", resistivity, None if tie == "floating" else bias, tie),
                  find(rows, "slant_iso_nwell_tk", resistivity, bias)) for bias in biases]
        margins = [(bias, well.s21[low] - deep.s21[low]) for bias, deep, well in pairs]
        found.append(("The deep n-well isolates better below 1 GHz", f"deep n-well, {TIE_NAMES[tie]}",
                      all(margin > 0 for _, margin in margins),
                      f"at {LOW / 1e9:g} GHz the deep n-well is " + ", ".join(
                          f"{_below(margin)} the n-well at {bias:g} V" for bias, margin in margins)))
        gaps = [(abs(well.s21[i] - deep.s21[i]), bias, FREQUENCIES[i]) for bias, deep, well in pairs for i in high]
        worst = max(gaps)
        found.append(("Both isolate about equally from 1 to 10 GHz", f"deep n-well, {TIE_NAMES[tie]}",
                      worst[0] <= EQUAL,
                      f"at equal bias the keys differ by up to {worst[0]:.2f} dB from {HIGH[0] / 1e9:g} to "
                      f"{HIGH[-1] / 1e9:g} GHz (at {worst[1]:g} V and {worst[2] / 1e9:g} GHz), against {EQUAL:g} dB"))
    return found


def refinement(rows, refined):
    """(largest change in dB, the row and frequency where it lies) between a run and its run at half the pitch."""
    if len(rows) != len(refined):
        raise SubstrateError(f"the refined run holds {len(refined)} rows, the run {len(rows)}")
    worst = None
    for row in rows:
        other = find(refined, row.cell, row.resistivity, row.bias, row.deep_nwell)
        for index, frequency in enumerate(FREQUENCIES):
            change = abs(row.s21[index] - other.s21[index])
            if worst is None or change > worst[0]:
                worst = (change, row, frequency)
    if worst is None:
        raise SubstrateError("no figure to compare with the refined run")
    return worst


def read_corners(folder):
    lines, path = _table(folder, "corners.csv", CORNERS)
    found = {}
    try:
        for cell, resistivity, bias, tie, substrate, well, corner, swept in lines:
            found[cell, float(resistivity), float(bias)] = (tie, float(substrate), float(well), float(corner),
                                                           float(swept))
    except ValueError:
        raise SubstrateError(f"{path}: a line is not a cell, its case and numbers") from None
    return found


def read_network(folder):
    lines, path = _table(folder, "network.csv", ["cell", "resistivity_ohm_cm", "first", "second", "resistance_ohm"])
    try:
        return {(cell, float(rho), first, second): float(value) for cell, rho, first, second, value in lines}
    except ValueError:
        raise SubstrateError(f"{path}: a line is not a cell, two nodes and numbers") from None


def read_junctions(folder):
    lines, path = _table(folder, "junctions.csv", ["cell", "bias_v", "capacitance_ff"])
    try:
        return {(cell, float(bias)): float(value) * 1e-15 for cell, bias, value in lines}
    except ValueError:
        raise SubstrateError(f"{path}: a line is not a cell and numbers") from None


def cutoff(resistivity):
    """The substrate's own cut-off, sigma / (2 pi epsilon), in Hz (the letter, section III, equation 2)."""
    return 1 / (2 * math.pi * resistivity * OHM_CM * EPSILON_SI)


# writing

def _db(value):
    return f"{value:.2f}"


def _case(row):
    return "floating" if row.bias is None else f"{row.bias:g}"


def s21_lines(rows, resistivity):
    lines = []
    for cell in KEYS:
        chosen = [row for row in rows if row.cell == cell and row.resistivity == resistivity]
        order = {tie: index for index, tie in enumerate(("",) + TIES)}
        chosen.sort(key=lambda row: (order[row.deep_nwell], row.bias or 0.0))
        for row in chosen:
            lines.append([cell, TIE_NAMES.get(row.deep_nwell, ""), _case(row)] + [_db(value) for value in row.s21])
    return lines


def pick_lines(rows, resistivity, tie="decoupled"):
    lines = []
    for bias in BIASES:
        for index, frequency in enumerate(FREQUENCIES):
            values = {SHORT[cell]: find(rows, cell, resistivity, bias, tie if cell == "slant_iso_dnw_tk" else None)
                      .s21[index] for cell in KEYS}
            best, worst = picks(values)
            lines.append([f"{bias:g}", f"{frequency / 1e9:g}", " and ".join(best), " and ".join(worst)])
    return lines


def write_csv(rows, path):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["cell", "resistivity_ohm_cm", "bias_v", "deep_nwell"]
                        + [f"s21_db_{f / 1e9:g}ghz" for f in FREQUENCIES])
        for row in rows:
            writer.writerow([row.cell, f"{row.resistivity:g}", "" if row.bias is None else f"{row.bias:g}",
                             row.deep_nwell] + [_db(value) for value in row.s21])


def refinement_lines(rows, refined, pitch):
    if refined is None:
        return [f"This run did not repeat the cases at half the mesh pitch of {pitch:g} um (``make isolation`` "
                "does)."]
    change, row, frequency = refinement(rows, refined)
    line = (f"Halving the wells' mesh pitch from {pitch:g} um to {pitch / 2:g} um moves no figure of the tables above "
            f"by more than {change:.2f} dB (the most at {row.cell}, {row.resistivity:g} ohm cm, "
            f"{TIE_NAMES.get(row.deep_nwell, 'well') + ', ' if row.deep_nwell else ''}{_case(row)} V, "
            f"{frequency / 1e9:g} GHz), against {REFINED:g} dB.")
    if change > REFINED:
        raise SubstrateError(line.replace("moves no figure of the tables above by more than", "moves a figure by"))
    return [line]


def write_table(rows, network, junctions, corners, target, made, refined=None, pitch=None):
    frequencies = [f"{f / 1e9:g} GHz" for f in FREQUENCIES]
    out = [f".. written by python -m slant.analysis.isolation_figures from {made}; do not edit", ""]
    for resistivity in RESISTIVITIES:
        title = f"S21 in dB at {resistivity:g} ohm cm"
        out += [title, "-" * len(title), ""]
        out += rst_table(["Key", "Deep n-well tie", "Well or deep n-well (V)"] + frequencies,
                         s21_lines(rows, resistivity))
        out.append("")
    out += refinement_lines(rows, refined, pitch) + [""]
    out += ["Best and worst key", "------------------", "",
            f"The lowest and the highest S21 of the three keys at {PLOTTED:g} ohm cm, each at the same bias, the deep "
            f"n-well tied to its bias with {DECOUPLING * 1e12:g} pF to VSS; keys within {TIE:g} dB share a place.", ""]
    out += rst_table(["Bias (V)", "Frequency (GHz)", "Best", "Worst"], pick_lines(rows, PLOTTED))
    out += ["", "Trends of the thesis", "--------------------", ""]
    lines = []
    for resistivity in RESISTIVITIES:
        for trend, case, holds, evidence in trends(rows, resistivity):
            lines.append([trend, case, f"{resistivity:g}", "holds" if holds else "does not hold", evidence])
    out += rst_table(["Trend", "Key", "ohm cm", "Verdict", "Figures"], lines, widths=[18, 16, 7, 9, 50])
    out += ["", "Cut-off frequencies", "-------------------", ""]
    lines = []
    for resistivity in RESISTIVITIES:
        for cell in KEYS:
            found = [corners.get((cell, resistivity, bias)) for bias in (BIASES[0], BIASES[-1])]
            if None in found:
                raise SubstrateError(f"the corner table lacks {cell} at {resistivity:g} ohm cm")
            tie, substrate, well = found[0][:3]
            lines.append([cell, f"{resistivity:g}", f"{cutoff(resistivity) / 1e9:.3g}", f"{substrate:.4g}",
                          f"{well:.4g}", f"{junctions[cell, BIASES[0]] * 1e15:.4g}",
                          f"{junctions[cell, BIASES[-1]] * 1e15:.4g}"]
                         + [f"{value[index] / 1e6:.4g}" for index in (3, 4) for value in found])
    out += rst_table(["Key", "ohm cm", "Substrate cut-off (GHz)", "Substrate side (ohm)", "Well side (ohm)",
                      "Junction at 0 V (fF)", "Junction at 1.2 V (fF)", "Corner at 0 V (MHz)",
                      "Corner at 1.2 V (MHz)", "Sweep's corner at 0 V (MHz)", "Sweep's corner at 1.2 V (MHz)"],
                     lines)
    Path(target).write_text("\n".join(out) + "\n")


def _sweep(folder, row):
    return read_s21(Path(folder) / row.folder / "sweep.txt")


def _plot(axes, folder, rows, title):
    for row, label, *style in rows:
        frequency, s21 = _sweep(folder, row)
        axes.semilogx(frequency / 1e9, s21, label=label, **(style[0] if style else {}))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S21 (dB)")
    axes.set_title(title, fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)


def write_plots(folder, rows, target, made):
    rho = PLOTTED
    top = BIASES[-1]
    nwell = [(find(rows, "slant_iso_nwell_tk", rho, bias), f"n-well at {bias:g} V") for bias in BIASES]
    deep = [(find(rows, "slant_iso_dnw_tk", rho, bias), f"deep n-well at {bias:g} V, {TIE_NAMES['decoupled']}")
            for bias in BIASES]
    ties = {tie: (find(rows, "slant_iso_dnw_tk", rho, top, tie), f"deep n-well at {top:g} V, {TIE_NAMES[tie]}")
            for tie in BIASED}
    floating = (find(rows, "slant_iso_dnw_tk", rho, None, "floating"), "deep n-well floating")
    at_zero = [(find(rows, "slant_iso_dnw_tk", rho, BIASES[0], tie), f"deep n-well at 0 V, {TIE_NAMES[tie]}")
               for tie in BIASED]
    ring = [(find(rows, "slant_iso_ring_tk", rho, bias), f"guard ring, n-well at {bias:g} V") for bias in BIASES]
    figures = {
        "isolation_nwell.png": [(nwell, f"slant_iso_nwell_tk, {rho:g} ohm cm (the form of the thesis's Fig. 3.3)")],
        "isolation_dnw.png": [(deep + [ties["probe"], ties["choke"], floating],
                               f"slant_iso_dnw_tk, {rho:g} ohm cm (the form of Fig. 3.4)")],
        "isolation_compare.png": [
            ([nwell[0]] + at_zero + [floating], "both at 0 V (the comparison of Fig. 3.5 at equal bias)"),
            ([nwell[-1]] + list(ties.values()), f"both at {top:g} V (the form of Fig. 3.6)")],
        "isolation_ring.png": [(ring + [(nwell[-1][0], f"no guard ring, n-well at {top:g} V")],
                                f"slant_iso_ring_tk against slant_iso_nwell_tk, {rho:g} ohm cm")],
        "isolation_resistivity.png": [([(find(rows, cell, resistivity, top), f"{SHORT[cell]}, {resistivity:g} ohm cm",
                                         {"color": f"C{index}", "linestyle": LINES[step]})
                                        for index, cell in enumerate(KEYS)
                                        for step, resistivity in enumerate(RESISTIVITIES)],
                                       f"every key at {top:g} V over the substrate resistivity, the deep n-well "
                                       f"with {TIE_NAMES['decoupled']}")],
    }
    for name, panels in figures.items():
        figure, axes = plt.subplots(1, len(panels), figsize=(5.6 * len(panels), 4.0), dpi=110, squeeze=False)
        for panel, (chosen, title) in zip(axes[0], panels):
            _plot(panel, folder, chosen, title)
        figure.suptitle(f"from {made}", fontsize=7)
        figure.tight_layout()
        figure.savefig(Path(target) / name)
        plt.close(figure)


STYLE = [("dnwell", "#c9b3e6"), ("nwell", "#9fd49f"), ("substratecut", "#f2d16b"), ("ptap", "#d9822b"),
         ("ntap", "#3a7bd5"), ("met2", "#888888")]


def _key_regions(path):
    layout, top = read_key(path)
    region = lambda name: db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
    tap = region("tap")
    return layout.dbu, {"dnwell": region("dnwell"), "nwell": region("nwell"), "substratecut": region("substratecut"),
                        "ptap": tap & region("psdm"), "ntap": tap & region("nsdm"), "met2": region("met2")}


def write_keys(layouts, target, made):
    figure, axes = plt.subplots(len(KEYS), 1, figsize=(6.4, 2.6 * len(KEYS)), dpi=110)
    for panel, cell in zip(axes, KEYS):
        dbu, regions = _key_regions(Path(layouts) / f"{cell}.gds")
        for name, colour in STYLE:
            for polygon in regions[name].each():
                simple = polygon.to_simple_polygon()
                points = [(point.x * dbu, point.y * dbu) for point in simple.each_point()]
                panel.add_patch(Polygon(points, closed=True, facecolor=colour, edgecolor="none", alpha=0.8))
        panel.autoscale()
        panel.set_aspect("equal")
        panel.set_title(cell, fontsize=8)
        panel.set_xlabel("x (um)", fontsize=7)
        panel.tick_params(labelsize=7)
    handles = [plt.Rectangle((0, 0), 1, 1, facecolor=colour, alpha=0.8) for _, colour in STYLE]
    figure.legend(handles, ["deep n-well", "n-well", "substrate cut", "p+ tap", "n+ tap", "met2"], fontsize=7,
                  loc="lower center", ncol=6)
    figure.suptitle(f"drawn from {made}", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(Path(target) / "isolation_keys.png")
    plt.close(figure)


def made_by(folder):
    path = Path(folder) / "run.txt"
    if not path.is_file():
        raise SubstrateError(f"{path}: no record of the run")
    record = dict(line.split(" ", 1) for line in path.read_text().splitlines() if " " in line)
    if not {"commit", "seconds", "workers", "pitch", "refined"} <= set(record):
        raise SubstrateError(f"{path}: the record lacks the commit, the time, the workers, the pitch or the "
                             "refinement")
    return record


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder")
    parser.add_argument("target")
    parser.add_argument("--layouts", default="build/gds")
    options = parser.parse_args(arguments)
    target = Path(options.target)
    target.mkdir(parents=True, exist_ok=True)
    try:
        record = made_by(options.folder)
        rows = read_results(options.folder)
        write_csv(rows, target / "isolation_s21.csv")
        refined = read_results(options.folder, "refined.csv") if record["refined"] == "yes" else None
        write_table(rows, read_network(options.folder), read_junctions(options.folder),
                    read_corners(options.folder), target / "isolation_table.rst",
                    f"the run of python -m slant.analysis.substrate on commit {record['commit']}, "
                    f"{record['seconds']} s on {record['workers']} workers", refined, float(record["pitch"]))
        write_plots(options.folder, rows, target, f"the run on commit {record['commit']}")
        write_keys(options.layouts, target, f"the layouts of commit {record['commit']}")
    except (SubstrateError, OSError) as error:
        print(f"isolation_figures: {error}", file=sys.stderr)
        return 1
    print(f"isolation_figures: wrote the table and plots in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
