"""The crossings run: every bench of the core at the corners that the specification's ranges allow.

    python -m slant.analysis.crossings run [-j CORES] build/crossings
    python -m slant.analysis.crossings table build/crossings doc/crossings_table.rst

`run` writes build/crossings/vco.toml, a copy of signoff/vco.toml with the
crossing corners added, and runs on it with `signoff sim` the osc, startup,
pushing and leeson benches at VTUNE 0, 0.6 and 1.2 V and the tuning bench,
which sweeps VTUNE itself. They run at every corner of the copy, and again at tt,
ss_hot and ff_cold with every inductor of the coil model at 0.92 and 1.08
times its value. Each of the four runs has its own folder and log.

`table` reads each run's spec/values.csv, which holds signoff's reading of
every figure that a row judges, and from the run folders the figures that
no row judges: the current source's headroom from the pushing runs and the
loaded tank's Q from the leeson runs. It writes one table of every figure
against its row, with each miss marked, a table of the worst point of each
row, and the phase noise and loaded Q at the worst corner of the
configuration beside the worst crossing. It exits non-zero when a point gave
no value for a figure.
"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from slant.measure.headroom import PRINTED

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/vco.toml"
VTUNE = (0.0, 0.6, 1.2)
LSCALE = (0.92, 1.08)
LSCALE_CORNERS = ("tt", "ss_hot", "ff_cold")
# a parameter at the deck's own value names the same point as one not given
DEFAULTS = {"lscale": 1.0}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str = ""

    def toml(self):
        lines = ["[[corner]]", f'name = "{self.name}"', f'process = "{self.process}"', f"vdd = {self.vdd}",
                 f"temp = {self.temp:g}"]
        if self.passives:
            lines += [f'res = "{self.passives}"', f'cap = "{self.passives}"']
        return "\n".join(lines)


# the crossings that the ranges allow and signoff/vco.toml does not hold; ss at -40 C and 1.14 V with res
# and cap high is its corner ss_cold, and ff_hot is the crossing that doc/vco_core.rst (Band) names so
CROSSINGS = (
    Corner("ff_hot", "ff", 1.14, 125, "high"),
    Corner("ff_hot_rc_low", "ff", 1.14, 125, "low"),
    Corner("ss_cold_rc_low", "ss", 1.14, -40, "low"),
    Corner("sf", "sf", 1.2, 27),
    Corner("fs", "fs", 1.2, 27),
)


@dataclass(frozen=True)
class Run:
    """One `signoff sim` of the crossings: its benches, corners and swept parameters."""
    name: str
    benches: tuple
    corners: tuple
    sweep: tuple

    def points(self):
        """Each point that the run covers, as (corner, its parameters sorted by name)."""
        combos = [{}]
        for key, values in self.sweep:
            combos = [dict(combo, **{key: float(value)}) for combo in combos for value in values]
        return [(corner, plain(combo.items())) for corner in self.corners for combo in combos]


def plain(params):
    """Parameters sorted by name, without those at the deck's own value."""
    return tuple(sorted((key, value) for key, value in params if DEFAULTS.get(key) != value))


def config_corners(config=CONFIG):
    """The corner names of a configuration, its included limits first."""
    data = tomllib.loads(Path(ROOT, config).read_text())
    names = []
    if "include" in data:
        names += [corner["name"] for corner in tomllib.loads(Path(ROOT, data["include"]).read_text()).get("corner", [])]
    return names + [corner["name"] for corner in data.get("corner", [])]


def runs(config=CONFIG):
    every = tuple(config_corners(config)) + tuple(corner.name for corner in CROSSINGS)
    steady = ("osc", "startup", "pushing", "leeson")
    # the coil-spread rows carry their own lscale, which the corners' tuning run sets back to 1
    return (
        Run("corners", steady, every, (("vtune", VTUNE),)),
        Run("corners_tuning", ("tuning",), every, (("lscale", (1.0,)),)),
        Run("lscale", steady, LSCALE_CORNERS, (("lscale", LSCALE), ("vtune", VTUNE))),
        Run("lscale_tuning", ("tuning",), LSCALE_CORNERS, (("lscale", LSCALE),)),
    )


def write_config(folder, config=CONFIG):
    """A copy of the configuration with the crossing corners added, in the folder."""
    text = Path(ROOT, config).read_text()
    known = set(config_corners(config))
    clash = [corner.name for corner in CROSSINGS if corner.name in known]
    if clash:
        raise SystemExit(f"crossings: {config} already has the corners {', '.join(clash)}")
    head = (f"# written by python -m slant.analysis.crossings from {config}, with the crossing corners added "
            f"at the end; do not edit\n")
    path = Path(folder, Path(config).name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(head + text.rstrip("\n") + "\n\n# the crossings\n" +
                    "\n\n".join(corner.toml() for corner in CROSSINGS) + "\n")
    return path


def command(run, config, folder, cores):
    words = ["signoff", "sim", str(config), *run.benches, "--corner", ",".join(run.corners), "--samples", "0",
             "-j", str(cores), "--out", str(Path(folder, run.name))]
    for key, values in run.sweep:
        words += ["--at", f"{key}=" + ",".join(f"{value:g}" for value in values)]
    return words


def commit():
    """The commit of the working tree, with a note when it differs from it."""
    def git(*words):
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        if done.returncode:
            raise SystemExit(f"crossings: git {' '.join(words)} failed: {done.stderr.strip()}")
        return done.stdout.strip()
    head = git("rev-parse", "--short", "HEAD")
    return head + (" with uncommitted changes" if git("status", "--porcelain", "--untracked-files=no") else "")


def run_all(folder, cores):
    folder = Path(folder).resolve()
    config = write_config(folder)
    (folder / "commit.txt").write_text(commit() + "\n")
    failed = []
    with open(folder / "times.csv", "w", newline="") as times:
        out = csv.writer(times)
        out.writerow(["run", "seconds", "cores", "exit"])
        for run in runs():
            words = command(run, config.relative_to(ROOT) if config.is_relative_to(ROOT) else config, folder, cores)
            print(" ".join(words), flush=True)
            start = time.monotonic()
            with open(folder / f"{run.name}.out", "w") as log:
                done = subprocess.run(words, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
            seconds = time.monotonic() - start
            out.writerow([run.name, f"{seconds:.0f}", cores, done.returncode])
            times.flush()
            print(f"{run.name}: {seconds:.0f} s, exit {done.returncode}", flush=True)
            # signoff sim exits non-zero when a row misses, which the table marks; a run that wrote no values
            # could not run at all
            if not Path(folder, run.name, "spec/values.csv").is_file():
                failed.append(run.name)
    if failed:
        print(f"crossings: signoff sim wrote no values in {', '.join(failed)} (logs in {folder})", file=sys.stderr)
        return 1
    return 0


# the table: the figures of each bench in the order of its columns, and the figures that no row judges, with
# the sense in which each is worse
COLUMNS = (
    ("osc.core_ma", "core current (mA)"),
    ("osc.swing_vpp", "swing (Vpp)"),
    ("startup.startup_ns", "start-up (ns)"),
    ("pushing.pushing_mhz_per_v", "pushing (MHz/V)"),
    ("pushing.headroom_v", "source V_SD - V_DSAT (V)"),
    ("osc.iref_v", "IREF (V)"),
    ("pushing.iref_v", "IREF at the lower supply (V)"),
    ("osc.device_v", "device_v (V)"),
    ("osc.forward_v", "forward_v (V)"),
    ("leeson.pn_1mhz_dbchz", "phase noise at 1 MHz (dBc/Hz)"),
    ("leeson.q_loaded", "loaded Q"),
    ("tuning.f_min_ghz", "lowest frequency (GHz)"),
    ("tuning.f_max_ghz", "highest frequency (GHz)"),
)
HEADROOM = ("pushing.vsd_v", "pushing.vdsat_v", "pushing.headroom_v")
# the figures that no row judges, read from the logs of each bench's run folders
LOGGED = {"pushing": HEADROOM, "leeson": ("leeson.q_loaded",)}
UNROWED = {"pushing.vsd_v": "min", "pushing.vdsat_v": "max", "pushing.headroom_v": "min", "leeson.q_loaded": "min"}
PHASE_NOISE = ("leeson.pn_1mhz_dbchz", "leeson.q_loaded")


class TableError(ValueError):
    """A run folder that the table cannot read."""


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float
    high: float
    corners: tuple
    at: tuple
    stretch: bool
    unit: str = ""
    samples: int = 0

    def applies(self, point):
        corner, params = point
        if self.corners and corner not in self.corners:
            return False
        given = dict(params)
        for key, values in self.at:
            if key in given and given[key] not in values or key not in given and key != "vtune":
                return False
        return True

    def meets(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def limit(self):
        return " and ".join(part for part in (f"at least {self.low:g}" if self.low is not None else "",
                                               f"at most {self.high:g}" if self.high is not None else "") if part)


DECK_VTUNE = re.compile(r"^\.param\s+vtune\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE | re.IGNORECASE)


def deck_vtune(deck):
    """The VTUNE that a deck runs at when no sweep sets it, or None for a deck that sweeps it itself."""
    text = Path(ROOT, deck).read_text()
    found = DECK_VTUNE.search(text)
    if not found or re.search(r"^\s*alterparam\s+vtune\b", text, re.MULTILINE | re.IGNORECASE):
        return None
    return float(found[1])


def read_rows(config=CONFIG, samples=False):
    """The rows of a configuration, without those of mismatch samples unless asked.

    A row that names no VTUNE is held at its deck's own, so a point of its bench at another VTUNE
    belongs to another row (phase_noise at 0.6 V, phase_noise_band_ends at 0 and 1.2 V).
    """
    data = tomllib.loads(Path(ROOT, config).read_text())
    specs = list(data.get("spec", []))
    benches = list(data.get("bench", []))
    if "include" in data:
        included = tomllib.loads(Path(ROOT, data["include"]).read_text())
        specs = included.get("spec", []) + specs
        benches = included.get("bench", []) + benches
    decks = {bench["name"]: bench["deck"] for bench in benches if "deck" in bench}
    rows = []
    for spec in specs:
        if spec.get("samples") and not samples:
            continue
        given = dict(spec.get("at", {}))
        bench = spec["figure"].split(".")[0]
        if "vtune" not in given and bench in decks and deck_vtune(decks[bench]) is not None:
            given["vtune"] = deck_vtune(decks[bench])
        at = tuple(sorted((key, tuple(float(v) for v in (value if isinstance(value, list) else [value])))
                          for key, value in given.items()))
        rows.append(Row(spec["name"], spec["figure"], spec.get("min"), spec.get("max"), tuple(spec.get("corners", ())),
                        at, bool(spec.get("stretch")), spec.get("unit", ""), int(spec.get("samples", 0))))
    return rows


def point_of(where):
    """A values.csv place, 'tt lscale=0.92 vtune=0.0', as (corner, sorted parameters)."""
    words = where.split()
    if not words:
        raise TableError(f"an empty place {where!r}")
    params = []
    for word in words[1:]:
        key, equals, value = word.partition("=")
        try:
            params.append((key, float(value)))
        except ValueError:
            raise TableError(f"cannot read the place {where!r}") from None
        if not equals or not key:
            raise TableError(f"cannot read the place {where!r}")
    return words[0], plain(params)


def folder_of(point):
    """The run folder that signoff names for a point: tt_lscale_0.92_vtune_0.0."""
    corner, params = point
    return "_".join([corner] + [f"{key}_{float(value)}" for key, value in params])


def describe(point):
    corner, params = point
    return " ".join([corner] + [f"{key}={value:g}" for key, value in params])


def worse(values, figure, rows, point):
    """The worse of several values of one figure at one point, by its rows there, else by any of its rows."""
    judges = [row for row in rows if row.figure == figure and row.applies(point)] or \
        [row for row in rows if row.figure == figure]
    if figure in UNROWED:
        sense = UNROWED[figure]
    elif judges:
        sense = "min" if judges[0].low is not None else "max"
    else:
        raise TableError(f"no row judges {figure}, and it has no sense in which it is worse")
    return min(values) if sense == "min" else max(values)


def value_lines(path, names, error=TableError):
    """(row, place, value) of each line of a values.csv whose row is one of names."""
    try:
        text = Path(path).read_text()
    except OSError as reason:
        raise error(f"{path}: {reason}") from None
    reader = csv.DictReader(text.splitlines())
    if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
        raise error(f"{path} has no row, where and value columns")
    found = []
    for number, line in enumerate(reader, 2):
        if line["row"] not in names:
            continue
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise error(f"{path}:{number}: cannot read the value {line['value']!r}") from None
        if not math.isfinite(value):
            raise error(f"{path}:{number}: the value {line['value']!r} is not a number")
        found.append((line["row"], line["where"], value))
    return found


def read_run(run, folder, rows):
    """Each (figure, point) of a run's folder to the list of its values: the rows' from values.csv, and the
    figures that no row judges from the logs of the benches' run folders."""
    folder = Path(folder)
    figures = {row.name: row.figure for row in rows}
    found = {}
    for name, where, value in value_lines(folder / "spec/values.csv", figures):
        found.setdefault((figures[name], point_of(where)), []).append(value)
    for bench in sorted(set(run.benches) & set(LOGGED)):
        for point in run.points():
            where = folder / "spec" / bench / folder_of(point)
            printed = {}
            for log in ("run.log", "post.log"):
                if (where / log).is_file():
                    for match in map(PRINTED.match, (where / log).read_text(errors="replace").split("\n")):
                        if match:
                            printed[f"{bench}.{match[1]}"] = float(match[2])
            for figure in LOGGED[bench]:
                if figure in printed:
                    found.setdefault((figure, point), []).append(printed[figure])
    return found


def collect(pairs, rows):
    """Every (figure, point) of the runs to its worse value, and the (figure, point) that gave none."""
    values, missing = {}, []
    for run, folder in pairs:
        for key, found in read_run(run, folder, rows).items():
            values.setdefault(key, []).extend(found)
        for point in run.points():
            for figure in [figure for figure, _ in COLUMNS] + list(HEADROOM):
                if figure.split(".")[0] in run.benches and (figure, point) not in values:
                    missing.append((figure, point))
    missing = sorted(set(missing) - set(values), key=lambda key: (describe(key[1]), key[0]))
    return {key: worse(found, key[0], rows, key[1]) for key, found in values.items()}, missing


def judged(figure, point, value, rows):
    """A cell: the value, with a miss marked, or in brackets where no row judges it."""
    judges = [row for row in rows if row.figure == figure and row.applies(point)]
    text = f"{value:.4g}"
    if not judges:
        return f"({text})"
    if all(row.meets(value) for row in judges):
        return text
    return f"**{text} miss**"


def headroom_cell(values, point):
    parts = [values.get((figure, point)) for figure in HEADROOM]
    if None in parts:
        return "**no value**"
    vsd, vdsat, room = parts
    return f"{vsd:.3f} - {vdsat:.3f} = {room:.3f}" + (" **triode**" if room < 0 else "")


def crossings_of(pairs):
    """Each crossing, a corner with its parameters other than VTUNE, in the order of the runs."""
    seen = []
    for run, _ in pairs:
        for corner, params in run.points():
            crossing = (corner, tuple(param for param in params if param[0] != "vtune"))
            if crossing not in seen:
                seen.append(crossing)
    return seen


def rst_table(header, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    out.append("")
    for line in [header] + lines:
        out.append(f"   * - {line[0]}".rstrip())
        out += [f"     - {cell}".rstrip() for cell in line[1:]]
    return out


def phase_noise_split(values, rows, corners):
    """The worst phase noise at a corner of the configuration with the model's own coil, and the worst at a
    crossing, each as (point, phase noise, loaded Q); a side with no point gives None."""
    figure, q = PHASE_NOISE
    judges = [row for row in rows if row.figure == figure]
    if not judges:
        raise TableError(f"no row judges {figure}")
    sign = 1 if judges[0].high is not None else -1
    sides = {True: [], False: []}
    for (name, point), value in values.items():
        if name == figure:
            sides[point[0] in corners and "lscale" not in dict(point[1])].append((value, point))
    picked = []
    for side in (True, False):
        if sides[side]:
            # the worst phase noise, and of equal ones the first place by its name
            value, point = min(sides[side], key=lambda item: (-sign * item[0], describe(item[1])))
            picked.append((point, value, values.get((q, point))))
        else:
            picked.append(None)
    return picked


def write_table(pairs, rows, note, corners=()):
    """The text of the table file, and each (figure, point) that gave no value."""
    values, missing = collect(pairs, rows)
    gone = set(missing)
    header = ["Crossing", "VTUNE (V)"] + [title for _, title in COLUMNS]
    lines = []
    for crossing in crossings_of(pairs):
        corner, params = crossing
        tunes = sorted({dict(p).get("vtune") for run, _ in pairs for c, p in run.points()
                        if (c, tuple(x for x in p if x[0] != "vtune")) == crossing and "vtune" in dict(p)})
        for index, tune in enumerate(tunes):
            point = (corner, tuple(sorted(params + (("vtune", tune),))))
            line = [describe(crossing) if index == 0 else "", f"{tune:g}"]
            for figure, _ in COLUMNS:
                bench = figure.split(".")[0]
                where = crossing if bench == "tuning" else point
                if bench == "tuning" and index:
                    line.append("")
                elif figure == "pushing.headroom_v":
                    line.append(headroom_cell(values, where))
                elif (figure, where) in gone:
                    line.append("**no value**")
                elif (figure, where) in values:
                    line.append(judged(figure, where, values[(figure, where)], rows))
                else:
                    line.append("")
            lines.append(line)

    # the worst point of each row over the points where it holds, and the least headroom
    worst = []
    for row in rows:
        held = [(value, point) for (figure, point), value in values.items() if figure == row.figure and row.applies(point)]
        if not held:
            continue
        value, point = (min if row.low is not None else max)(held, key=lambda item: item[0])
        worst.append([row.name + (" (stretch)" if row.stretch else ""), row.limit(), f"{value:.4g}", describe(point),
                      "met" if row.meets(value) else "**missed**"])
    room = [(value, point) for (figure, point), value in values.items() if figure == "pushing.headroom_v"]
    if room:
        value, point = min(room, key=lambda item: item[0])
        worst.append(["current source headroom (no row)", "V_SD above V_DSAT", f"{value:.4g}", describe(point),
                      "saturated" if value > 0 else "**triode**"])

    out = [f".. {note}", "", "Every figure at every crossing", "------------------------------", ""]
    out += rst_table(header, lines)
    out += ["", "The worst point of each row", "---------------------------", ""]
    out += rst_table(["Row", "Limit", "Worst", "At", "Status"], worst, [30, 22, 12, 26, 10])
    split = phase_noise_split(values, rows, corners)
    if any(split):
        lines = [[side, describe(found[0]), f"{found[1]:.4g}", "no value" if found[2] is None else f"{found[2]:.4g}"]
                 for side, found in zip(("worst corner of the configuration", "worst crossing"), split) if found]
        out += ["", "Phase noise at the worst corner and the worst crossing", "-" * 54, ""]
        out += rst_table(["", "At", "Phase noise at 1 MHz (dBc/Hz)", "Loaded Q"], lines, [30, 30, 24, 16])
    if missing:
        out += ["", "No value", "--------", ""]
        out += [f"- {figure} at {describe(point)}" for figure, point in missing]
    return "\n".join(out) + "\n", missing


def table_all(folder, target):
    folder = Path(folder)
    rows = read_rows()
    pairs = [(run, folder / run.name) for run in runs()]
    try:
        made = (folder / "commit.txt").read_text().strip()
        times = list(csv.DictReader((folder / "times.csv").read_text().splitlines()))
    except OSError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    seconds = sum(int(line["seconds"]) for line in times)
    cores = ", ".join(sorted({line["cores"] for line in times}))
    note = (f"written by python -m slant.analysis.crossings table {folder} {target} from the runs of make crossings "
            f"on commit {made}, which took {seconds} s on {cores} cores; do not edit")
    try:
        text, missing = write_table(pairs, rows, note, config_corners())
    except TableError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    Path(target).write_text(text)
    if missing:
        print(f"crossings: {len(missing)} figures gave no value, listed in {target}", file=sys.stderr)
        return 1
    return 0


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m slant.analysis.crossings")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run")
    run.add_argument("folder")
    run.add_argument("-j", type=int, default=os.cpu_count() or 1, dest="cores")
    table = commands.add_parser("table")
    table.add_argument("folder")
    table.add_argument("target")
    options = parser.parse_args(arguments)
    if options.command == "run":
        return run_all(options.folder, options.cores)
    return table_all(options.folder, options.target)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
