"""The datasheet of slant_vco, written from signoff's runs and the crossings table.

    python -m slant.analysis.datasheet sweep build/datasheet/sweep
    python -m slant.analysis.datasheet write build/signoff build/datasheet/sweep doc
    python -m slant.analysis.datasheet check build/signoff doc/datasheet.rst

`write` renews doc/datasheet.rst and its plots. `check` writes the page's text again from the runs in
build/signoff and fails unless it equals the committed page.
"""

import argparse
import hashlib
import json
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

from slant.analysis import crossings as cx
from slant.analysis.crossings import commit, rst_table
from slant.measure.headroom import PRINTED

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = Path(__file__).with_name("datasheet_page.rst")
CONFIG = "signoff/vco.toml"
# the assembly's rows that the page holds; its swing row gives no value (an open item of its own)
TOP_CONFIG = "signoff/vco_top.toml"
TOP_ROWS = ("area",)
# the configurations whose open items the page lists, and the project's own pending rows that bear on slant_vco
REPORTS = ("vco", "vco_top", "spiral")
OWN_PENDING = ("slant:model:", "slant:stretch:")
CROSSINGS_TABLE = "doc/crossings_table.rst"
EVERY_FIGURE = "Every figure at every crossing"
PENDING = "signoff/pending"
SWEEP_VTUNE = tuple(round(0.1 * step, 1) for step in range(13))
# a crossings table prints four significant digits
AGREEMENT = 1e-3
TT = "tt"


class DatasheetError(ValueError):
    """A run, table or page that the datasheet cannot be written from."""


@dataclass(frozen=True)
class Figure:
    value: float
    corner: str
    params: tuple
    crossing: bool = False

    def place(self):
        words = [self.corner]
        for key, value in self.params:
            if key == "vtune":
                words.append(f"VTUNE {value:g} V")
            elif key == "sample":
                words.append(f"sample {value:g}")
            else:
                words.append(f"{key} {value:g}")
        return ", ".join(words) + (" (crossing)" if self.crossing else "")


@dataclass(frozen=True)
class Summary:
    row: cx.Row
    least: Figure
    greatest: Figure
    corners: int
    crossings: int

    @property
    def worst(self):
        return self.least if self.row.low is not None else self.greatest

    @property
    def margin(self):
        """How far the worst figure lies inside the limit, in the row's unit; negative when it misses."""
        if self.row.low is not None:
            return self.worst.value - self.row.low
        return self.row.high - self.worst.value

    @property
    def met(self):
        return self.row.meets(self.worst.value)


# signoff's runs

def read_report(folder):
    """A run's report.json, refused when a file that the run read has changed since."""
    path = Path(folder, "report.json")
    try:
        report = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(report, dict) or not {"verdict", "checks", "inputs"} <= set(report):
        raise DatasheetError(f"{path} has no verdict, checks and inputs")
    for name, digest in report["inputs"].items():
        try:
            now = hashlib.sha256(Path(ROOT, name).read_bytes()).hexdigest()
        except OSError:
            now = None
        if now != digest:
            raise DatasheetError(f"{path}: {name} has changed since the run, so its figures are stale; "
                                 "run signoff again")
    return report


def open_items(name, report):
    """Each item of a report that did not pass, as (key, what signoff printed, pending reason)."""
    found = []
    for check, result in report["checks"].items():
        for item in result.get("items", []):
            if item.get("status") in ("pass", "n/a"):
                continue
            found.append((f"{name}:{check}:{item['name']}", item.get("text", ""), item.get("pending")))
    return found


def parse_where(where):
    """signoff's place of a value: 'tt vtune=0.6', 'tt lscale=0.92' or 'tt sample 3'."""
    words = where.split()
    if not words:
        raise DatasheetError(f"an empty place {where!r}")
    if len(words) == 3 and words[1] == "sample" and words[2].isdigit():
        return words[0], (("sample", float(words[2])),)
    try:
        return cx.point_of(where)
    except cx.TableError as error:
        raise DatasheetError(str(error)) from None


def read_values(folder, rows):
    """Each row's values in a run's spec/values.csv, as Figures; every row must have one."""
    path = Path(folder, "spec/values.csv")
    found = {}
    for name, where, value in cx.value_lines(path, {row.name for row in rows}, DatasheetError):
        bounds = re.fullmatch(r"the bounding box of (\w+)", where)
        corner, params = (f"{bounds[1]}'s bounding box", ()) if bounds else parse_where(where)
        found.setdefault(name, []).append(Figure(value, corner, params))
    empty = [row.name for row in rows if row.name not in found]
    if empty:
        raise DatasheetError(f"{path} holds no value of the rows {', '.join(empty)}")
    return found


def tuning_curve(folder):
    """VTUNE points and frequencies in GHz of the tuning bench's run at tt, from its deck and log."""
    where = Path(folder, "spec/tuning", TT)
    try:
        deck, log = (where / "run.sp").read_text(), (where / "run.log").read_text()
    except OSError as error:
        raise DatasheetError(f"the tuning run at {TT}: {error}") from None
    sweep = re.search(r"^\s*foreach\s+tune\s+(.+)$", deck, re.MULTILINE)
    if not sweep:
        raise DatasheetError(f"{where / 'run.sp'} has no foreach over tune")
    try:
        tunes = [float(word) for word in sweep[1].split()]
    except ValueError:
        raise DatasheetError(f"{where / 'run.sp'}: cannot read the VTUNE points {sweep[1]!r}") from None
    lines = log.split("\n")
    heads = [index for index, line in enumerate(lines) if re.match(r"^\s*Index\s+f_points\s*$", line)]
    if len(heads) != 1:
        raise DatasheetError(f"{where / 'run.log'} prints the f_points table {len(heads)} times")
    frequencies = []
    # the table ends at the first line that is not one of its rows, and a row out of order is garbled
    for line in lines[heads[0] + 1:]:
        if not frequencies and (not line.strip() or set(line.strip()) == {"-"}):
            continue
        match = re.match(r"^\s*(\d+)\s+([-+0-9.eE]+)\s*$", line)
        if not match:
            break
        if int(match[1]) != len(frequencies):
            raise DatasheetError(f"{where / 'run.log'}: cannot read the f_points line {line!r}")
        frequencies.append(float(match[2]))
    if len(frequencies) != len(tunes):
        raise DatasheetError(f"{where / 'run.log'}: {len(frequencies)} frequencies for {len(tunes)} VTUNE points")
    return tunes, frequencies


# the crossings table

def cell_value(text, where):
    """A cell of the crossings table: a judged value, or None where it is empty or judges nothing."""
    text = text.strip()
    if not text or text.startswith("("):
        return None
    if text == "**no value**":
        raise DatasheetError(f"{CROSSINGS_TABLE}: no value at {where}")
    miss = re.fullmatch(r"\*\*(\S+) miss\*\*", text)
    try:
        value = float(miss[1] if miss else text)
    except ValueError:
        raise DatasheetError(f"{CROSSINGS_TABLE}: cannot read {text!r} at {where}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{CROSSINGS_TABLE}: {text!r} at {where} is not a number")
    return value


def list_table(lines, start):
    """The rows of the list-table that follows a heading, each a list of its cells."""
    rows, index = [], start
    while index < len(lines) and not lines[index].startswith(".. list-table::"):
        index += 1
    if index == len(lines):
        raise DatasheetError(f"{CROSSINGS_TABLE}: no table after '{lines[start]}'")
    for line in lines[index + 1:]:
        if line.startswith("   * - ") or line == "   * -":
            rows.append([line[7:]])
        elif line.startswith("     - ") or line == "     -":
            if not rows:
                raise DatasheetError(f"{CROSSINGS_TABLE}: a cell before the first row: {line!r}")
            rows[-1].append(line[7:])
        elif line.startswith("   :") or not line.strip() and not rows:
            continue
        elif not line.strip():
            break
        else:
            raise DatasheetError(f"{CROSSINGS_TABLE}: cannot read the table line {line!r}")
    return rows


def read_crossings(text):
    """The commit of the crossings run and each judged (figure, point) of its table to its value."""
    lines = text.split("\n")
    made = re.search(r"on commit (.+?), which took", lines[0]) if lines else None
    if not made:
        raise DatasheetError(f"{CROSSINGS_TABLE} names no commit in its first line")
    if EVERY_FIGURE not in lines:
        raise DatasheetError(f"{CROSSINGS_TABLE} has no section '{EVERY_FIGURE}'")
    table = list_table(lines, lines.index(EVERY_FIGURE))
    if len(table) < 2:
        raise DatasheetError(f"{CROSSINGS_TABLE}: the table holds no crossing")
    titles = {title: figure for figure, title in cx.COLUMNS}
    header = table[0]
    if header[:2] != ["Crossing", "VTUNE (V)"] or any(title not in titles for title in header[2:]):
        raise DatasheetError(f"{CROSSINGS_TABLE}: unknown columns {header}")
    figures = [titles[title] for title in header[2:]]
    values, crossing = {}, None
    for cells in table[1:]:
        if len(cells) != len(header):
            raise DatasheetError(f"{CROSSINGS_TABLE}: a row of {len(cells)} cells under {len(header)} columns")
        if cells[0].strip():
            try:
                crossing = cx.point_of(cells[0].strip())
            except cx.TableError as error:
                raise DatasheetError(f"{CROSSINGS_TABLE}: {error}") from None
        elif crossing is None:
            raise DatasheetError(f"{CROSSINGS_TABLE}: the first row names no crossing")
        try:
            tune = float(cells[1])
        except ValueError:
            raise DatasheetError(f"{CROSSINGS_TABLE}: cannot read the VTUNE {cells[1]!r}") from None
        corner, params = crossing
        point = (corner, cx.plain(params + (("vtune", tune),)))
        for figure, cell in zip(figures, cells[2:]):
            if figure == "pushing.headroom_v":
                continue
            where = crossing if figure.startswith("tuning.") else point
            value = cell_value(cell, cx.describe(where))
            if value is not None:
                values[(figure, where)] = value
    return made[1], values


# the rows

def own_point(row, point):
    """A point as a row names it, without the VTUNE that its deck runs at anyway."""
    corner, params = point
    fixed = dict(row.at).get("vtune")
    if fixed and len(fixed) == 1:
        params = tuple(param for param in params if param != ("vtune", fixed[0]))
    return corner, params


def summarise(row, figures, crossing_values):
    """A row's least and greatest figure over signoff's values and the crossings where it holds.

    A point that both hold is taken from signoff's run, and the two must agree to the table's precision.
    """
    held = {own_point(row, (figure.corner, figure.params)): figure for figure in figures}
    taken = list(figures)
    for (figure, point), value in crossing_values.items():
        if figure != row.figure or not row.applies(point):
            continue
        key = own_point(row, point)
        if key in held:
            ours = held[key].value
            if abs(ours - value) > AGREEMENT * abs(ours) + 1e-6:
                raise DatasheetError(f"{CROSSINGS_TABLE} gives {row.name} {value:g} at {cx.describe(point)}, "
                                     f"against {ours:g} in signoff's run: renew it with make crossings")
            continue
        taken.append(Figure(value, key[0], key[1], crossing=True))
    if not taken:
        raise DatasheetError(f"{row.name} has no value")
    order = sorted(taken, key=lambda figure: figure.place())
    least = min(order, key=lambda figure: figure.value)
    greatest = max(order, key=lambda figure: figure.value)
    return Summary(row, least, greatest, len(figures), len(taken) - len(figures))


def read_rows():
    rows = cx.read_rows(CONFIG, samples=True)
    top = [row for row in cx.read_rows(TOP_CONFIG, samples=True) if row.name in TOP_ROWS]
    if len(top) != len(TOP_ROWS):
        raise DatasheetError(f"{TOP_CONFIG} lacks a row of {', '.join(TOP_ROWS)}")
    return rows, top


# the page's tables

def number(value, digits=4):
    return f"{value:,.0f}" if abs(value) >= 1e4 else f"{value:.{digits}g}"


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    return " and ".join(part for part in (f"at least {row.low:g}{unit}" if row.low is not None else "",
                                           f"at most {row.high:g}{unit}" if row.high is not None else "") if part)


def spec_table(summaries):
    lines = []
    for summary in summaries:
        row = summary.row
        status = "met" if summary.met else "**missed**"
        points = f"{summary.corners}" + (f" + {summary.crossings}" if summary.crossings else "")
        lines.append([row.name + (" (stretch)" if row.stretch else ""), limit_text(row),
                      f"{number(summary.least.value)} at {summary.least.place()}",
                      f"{number(summary.greatest.value)} at {summary.greatest.place()}",
                      number(summary.margin, 3), points, status])
    return rst_table(["Row", "Limit", "Least", "Greatest", "Margin", "Points", "Status"], lines,
                     [16, 14, 22, 22, 8, 8, 10])


def at_tt(values, rows, name, tune):
    """A row's one value at tt and a VTUNE, where a row held at its deck's own VTUNE names none."""
    fixed = dict(rows[name].at).get("vtune", ())
    found = [figure.value for figure in values.get(name, []) if figure.corner == TT and
             dict(figure.params).get("vtune", fixed[0] if len(fixed) == 1 else None) == tune]
    if len(found) != 1:
        raise DatasheetError(f"{len(found)} values of {name} at {TT} and VTUNE {tune:g} V")
    return found[0]


TYPICAL = (("core_current", "current (mA)"), ("swing", "swing (Vpp)"), ("startup", "start-up (ns)"),
           ("pushing", "pushing (MHz/V)"), ("device_v", "device_v (V)"), ("forward_v", "forward_v (V)"),
           ("iref_pin", "IREF (V)"), ("iref_pin_low_supply", "IREF at VDD - 50 mV (V)"))


def typical_table(values, rows):
    rows = {row.name: row for row in rows}
    lines = []
    for tune in (0.0, 0.6, 1.2):
        noise = at_tt(values, rows, "phase_noise" if tune == 0.6 else "phase_noise_band_ends", tune)
        lines.append([f"{tune:g}"] + [number(at_tt(values, rows, name, tune)) for name, _ in TYPICAL] +
                     [number(noise)])
    return rst_table(["VTUNE (V)"] + [title for _, title in TYPICAL] + ["phase noise at 1 MHz (dBc/Hz)"], lines)


def frequency_table(tunes, frequencies, values):
    for name, pick in (("tuning_low", min), ("tuning_high", max)):
        ours = [figure.value for figure in values[name] if figure.corner == TT and not figure.params]
        if len(ours) != 1 or abs(pick(frequencies) - ours[0]) > 1e-9 * ours[0]:
            raise DatasheetError(f"the tuning run's frequencies do not give its {name} value {ours}")
    lines = []
    for index, (tune, frequency) in enumerate(zip(tunes, frequencies)):
        gain = "" if index == 0 else \
            f"{1000 * (frequency - frequencies[index - 1]) / (tune - tunes[index - 1]):.0f}"
        lines.append([f"{tune:g}", f"{frequency:.4f}", gain])
    return rst_table(["VTUNE (V)", "f (GHz)", "tuning gain from the point before (MHz/V)"], lines)


def misses(summaries):
    missed = [summary for summary in summaries if not summary.met]
    binding = [summary for summary in missed if not summary.row.stretch]
    if not missed:
        return "Every row is met at every point."
    named = "; ".join(f"{summary.row.name}{' (stretch)' if summary.row.stretch else ''} at "
                      f"{summary.worst.place()}" for summary in missed)
    head = "Every binding row is met at every point." if not binding else "Rows that miss their limit remain."
    return f"{head} The rows that miss are {named}."


def first_clause(reason):
    """A pending reason up to its first semicolon outside quotes."""
    quoted = False
    for index, letter in enumerate(reason):
        if letter == "'" and (index == 0 or not reason[index - 1].isalpha() or quoted):
            quoted = not quoted
        elif letter == ";" and not quoted:
            return reason[:index]
    return reason


def read_pending(path):
    rows = {}
    for line in Path(path).read_text().split("\n"):
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows[key] = reason.strip()
    return rows


def open_table(reports, pending):
    lines = []
    for name in REPORTS:
        for key, printed, reason in open_items(name, reports[name]):
            lines.append([key, first_clause(reason) if reason else f"not on the pending list: {printed}"])
    for key, reason in pending.items():
        if key.startswith(OWN_PENDING):
            lines.append([key, first_clause(reason)])
    return rst_table(["Item", "Reason (to its first semicolon, as signoff/pending gives it)"], lines, [30, 70])


def verdict_table(reports):
    lines = []
    for name in REPORTS:
        count = len(open_items(name, reports[name]))
        lines.append([f"signoff/{name}.toml", f"SIGNOFF {reports[name]['verdict']}", str(count)])
    return rst_table(["Configuration", "Verdict", "Open items"], lines)


def conditions_table(rows):
    corners = cx.config_corners(CONFIG)
    data = tomllib.loads(Path(ROOT, CONFIG).read_text())
    included = tomllib.loads(Path(ROOT, data["include"]).read_text())
    every = included.get("corner", []) + data.get("corner", [])
    if [corner["name"] for corner in every] != corners:
        raise DatasheetError(f"cannot read the corners of {CONFIG}")
    typical = next((corner for corner in every if corner["name"] == TT), None)
    if typical is None:
        raise DatasheetError(f"{CONFIG} has no corner {TT}")
    supplies = sorted({corner["vdd"] for corner in every})
    temps = sorted({corner["temp"] for corner in every})
    tunes = sorted({value for row in rows for key, values in row.at if key == "vtune" for value in values})
    lines = [["VDD", f"{supplies[0]:g} V", f"{typical['vdd']:g} V", f"{supplies[-1]:g} V"],
             ["VTUNE", f"{tunes[0]:g} V", "", f"{tunes[-1]:g} V"],
             ["IREF, sunk from the pin", "", "100 uA", ""],
             ["temperature", f"{temps[0]:g} C", f"{typical['temp']:g} C", f"{temps[-1]:g} C"],
             ["process corners", "", ", ".join(corners), ""]]
    return rst_table(["Condition", "Least", "Typical", "Greatest"], lines, [28, 24, 24, 24])


def page(signoff_folder, made, crossings_text, pending_path, template):
    """The page's text from the runs in signoff_folder, as written on commit `made`."""
    rows, top_rows = read_rows()
    reports = {name: read_report(Path(signoff_folder, name)) for name in REPORTS}
    values = read_values(Path(signoff_folder, "vco"), rows)
    top_values = read_values(Path(signoff_folder, "vco_top"), top_rows)
    crossings_commit, crossing_values = read_crossings(crossings_text)
    summaries = [summarise(row, values[row.name], crossing_values) for row in rows]
    summaries += [summarise(row, top_values[row.name], {}) for row in top_rows]
    tunes, frequencies = tuning_curve(Path(signoff_folder, "vco"))
    imbalance = [figure.value for figure in values["imbalance"]]
    area = top_values["area"][0].value

    blocks = {
        "made": [f"The tables were written by ``make datasheet`` on commit {made} from ``signoff run`` of "
                 f"signoff/vco.toml, signoff/vco_top.toml and signoff/spiral.toml, and from the crossings table "
                 f"of ``make crossings`` on commit {crossings_commit}."],
        "conditions": conditions_table(rows),
        "spec": spec_table(summaries),
        "misses": [misses(summaries)],
        "frequency": frequency_table(tunes, frequencies, values),
        "typical": typical_table(values, rows),
        "imbalance": [f"The imbalance over the 40 mismatch samples at tt and VTUNE = 0.6 V is "
                      f"{number(max(imbalance))} % at most and {number(sum(imbalance) / len(imbalance))} % on "
                      f"average. The spur bench gives {number(values['spur'][0].value)} dBc at tt and "
                      f"VTUNE = 0.3 V."],
        "area": [f"slant_vco covers {area:,.0f} um2 ({area / 1e6:.3f} mm2), its bounding box in "
                 "``signoff run signoff/vco_top.toml``."],
        "verdicts": verdict_table(reports),
        "open": open_table(reports, read_pending(pending_path)),
    }
    for name, block in blocks.items():
        if len(block) == 1:
            blocks[name] = textwrap.wrap(block[0], 76, break_on_hyphens=False)
    out = []
    for line in template.split("\n"):
        marker = re.fullmatch(r"@(\w+)@", line.strip())
        if marker:
            if marker[1] not in blocks:
                raise DatasheetError(f"the template names an unknown block @{marker[1]}@")
            out += blocks.pop(marker[1])
        else:
            out.append(line)
    if blocks:
        raise DatasheetError(f"the template lacks the blocks {', '.join(sorted(blocks))}")
    return "\n".join(out).rstrip("\n") + "\n"


# the plots, each from a named run

def printed_figures(log):
    found = {}
    for match in map(PRINTED.match, log.split("\n")):
        if match:
            found[match[1]] = float(match[2])
    return found


def sweep_points(folder, corners):
    """f_ghz and swing_vpp of the sweep's osc runs, for each corner a list over SWEEP_VTUNE."""
    curves = {}
    for corner in corners:
        curve = []
        for tune in SWEEP_VTUNE:
            log = Path(folder, "spec/osc", cx.folder_of((corner, (("vtune", tune),))), "run.log")
            try:
                figures = printed_figures(log.read_text())
            except OSError as error:
                raise DatasheetError(f"the sweep: {error}") from None
            if "f_ghz" not in figures or "swing_vpp" not in figures:
                raise DatasheetError(f"{log} prints no f_ghz or swing_vpp")
            curve.append((figures["f_ghz"], figures["swing_vpp"]))
        curves[corner] = curve
    return curves


def plot_tuning(sweep, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    curves = sweep_points(sweep, cx.config_corners(CONFIG))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    for corner, curve in curves.items():
        upper.plot(SWEEP_VTUNE, [f for f, _ in curve], marker="o", markersize=3, label=corner)
        lower.plot(SWEEP_VTUNE, [swing for _, swing in curve], marker="o", markersize=3, label=corner)
    upper.axhspan(2.35, 2.55, color="0.9", label="2.35 to 2.55 GHz")
    lower.axhline(0.6, color="tab:red", linewidth=0.8, label="swing row, 0.6 Vpp")
    upper.set_ylabel("frequency (GHz)")
    lower.set_ylabel("differential swing (Vpp)")
    lower.set_xlabel("VTUNE (V)")
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def plot_startup(signoff_folder, values, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from slant.measure import startup

    slowest = max(sorted(values["startup"], key=Figure.place), key=lambda figure: figure.value)
    tune = dict(slowest.params)["vtune"]
    picked = [figure for figure in values["startup"] if figure.corner == TT and dict(figure.params)["vtune"] == tune]
    if len(picked) != 1:
        raise DatasheetError(f"no startup run at {TT} and VTUNE {tune:g} V")
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for run in (picked[0], slowest) if slowest.corner != TT else (picked[0],):
        path = Path(signoff_folder, "vco/spec/startup", cx.folder_of((run.corner, run.params)), "startup.txt")
        try:
            times, vd = startup.read(path)
        except startup.WaveformError as error:
            raise DatasheetError(str(error)) from None
        periods = startup.envelope(times, vd, startup.crossings(times, vd))
        axes.plot([end * 1e9 for end, _ in periods], [swing for _, swing in periods], linewidth=1,
                  label=f"{run.corner}, start-up {run.value:.1f} ns")
        axes.axvline(run.value + startup.STEP_NS, color=axes.lines[-1].get_color(), linewidth=0.6, linestyle="--")
    axes.axhline(0.6, color="tab:red", linewidth=0.8, label="swing row, 0.6 Vpp")
    axes.set_xlabel("time (ns), IREF steps at 1 ns")
    axes.set_ylabel("peak-to-peak vd of each period (V)")
    axes.set_title(f"startup bench at VTUNE = {tune:g} V", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def plot_spectrum(signoff_folder, out, top_hz=10e9):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    from slant.measure import spur

    try:
        times, vd, start, stop, _ = spur.measure(Path(signoff_folder, "vco/spec/spur", TT))
        frequencies, power = spur.spectrum(*spur.samples(times, vd, start, stop))
    except spur.SpurError as error:
        raise DatasheetError(str(error)) from None
    carrier = int(np.argmax(power[1:])) + 1
    shown = frequencies <= top_hz
    relative = 10 * np.log10(np.maximum(power[shown], 1e-300) / power[carrier])
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.plot(frequencies[shown] / 1e9, relative, linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("bin power against the carrier's bin (dB)")
    axes.set_ylim(-160, 5)
    axes.set_title(f"vd at tt, VTUNE = 0.3 V, carrier {frequencies[carrier] / 1e9:.4f} GHz "
                   f"(spur bench, 800 ns, Blackman-Harris)", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


# the commands

def sweep(folder, cores):
    words = ["signoff", "sim", CONFIG, "osc", "--corner", ",".join(cx.config_corners(CONFIG)), "--samples", "0",
             "-j", str(cores), "--out", str(folder), "--at", "vtune=" + ",".join(f"{tune:g}" for tune in SWEEP_VTUNE)]
    print(" ".join(words), flush=True)
    return subprocess.run(words, cwd=ROOT).returncode


def inputs(crossings=None, pending=None, template=None):
    """The crossings table's text, the pending list's path and the template's text."""
    try:
        return (Path(crossings or Path(ROOT, CROSSINGS_TABLE)).read_text(), Path(pending or Path(ROOT, PENDING)),
                Path(template or TEMPLATE).read_text())
    except OSError as error:
        raise DatasheetError(str(error)) from None


def write(signoff_folder, sweep_folder, doc):
    doc = Path(doc)
    text = page(signoff_folder, commit(), *inputs())
    rows, _ = read_rows()
    values = read_values(Path(signoff_folder, "vco"), rows)
    plot_tuning(sweep_folder, doc / "datasheet_tuning.png")
    plot_startup(signoff_folder, values, doc / "datasheet_startup.png")
    plot_spectrum(signoff_folder, doc / "datasheet_spectrum.png")
    (doc / "datasheet.rst").write_text(text)
    print(f"wrote {doc / 'datasheet.rst'} and its plots")


def check(signoff_folder, committed, crossings=None, pending=None, template=None):
    try:
        text = Path(committed).read_text()
    except OSError as error:
        raise DatasheetError(str(error)) from None
    made = re.search(r"by ``make datasheet`` on commit (.+?) from ``signoff run``", text.replace("\n", " "))
    if not made:
        raise DatasheetError(f"{committed} names no commit that it was written on")
    ours = page(signoff_folder, made[1], *inputs(crossings, pending, template))
    if ours != text:
        theirs, mine = text.split("\n") + [""], ours.split("\n") + [""]
        differ = next(index for index, (a, b) in enumerate(zip(theirs, mine)) if a != b)
        raise DatasheetError(f"{committed} differs from the page that this run gives, first at line {differ + 1}: "
                             f"{theirs[differ]!r} against {mine[differ]!r}; renew it with make datasheet")
    print(f"{committed} equals the page that this run gives")


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m slant.analysis.datasheet")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("sweep")
    run.add_argument("folder")
    run.add_argument("-j", type=int, default=6, dest="cores")
    writing = commands.add_parser("write")
    writing.add_argument("signoff")
    writing.add_argument("sweep")
    writing.add_argument("doc")
    checking = commands.add_parser("check")
    checking.add_argument("signoff")
    checking.add_argument("page")
    options = parser.parse_args(arguments)
    try:
        if options.command == "sweep":
            return sweep(options.folder, options.cores)
        if options.command == "write":
            write(options.signoff, options.sweep, options.doc)
        else:
            check(options.signoff, options.page)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
