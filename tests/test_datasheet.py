"""The datasheet's tables: least, greatest and margin over signoff's values and the crossings, and inputs that fail."""

import csv
import hashlib
import json
from itertools import product

import pytest

from slant.analysis import crossings as cx
from slant.analysis import datasheet as ds

ROWS, TOP_ROWS = ds.read_rows()
CORNERS = cx.config_corners(ds.CONFIG)
# a figure well inside its row, for the rows that a case does not set
INSIDE = {"core_current": 2.5, "startup": 70.0, "tuning_low": 2.25, "tuning_high": 2.65, "swing": 1.5,
          "pushing": 20.0, "imbalance": 0.5, "device_v": 1.2, "forward_v": 0.01, "phase_noise": -124.0,
          "spur": -45.0, "phase_noise_band_ends": -124.0, "tuning_low_lmodel": 2.3, "tuning_high_lmodel": 2.6,
          "iref_pin": 0.5, "iref_pin_low_supply": 0.45, "area": 286644.4}
TUNES = (0.0, 0.3, 0.6, 0.9, 1.2)
CURVE = (2.25, 2.40, 2.55, 2.62, 2.65)


def places(row):
    """signoff's places of a row: its corners, each sample, and its own parameters; a row held at its deck's
    one VTUNE names none."""
    if row.samples:
        return [f"tt sample {index}" for index in range(1, 4)]
    corners = row.corners or CORNERS
    swept = [(key, values) for key, values in row.at if not (key == "vtune" and len(values) == 1)]
    found = []
    for corner in corners:
        for combo in product(*[[(key, value) for value in values] for key, values in swept]):
            found.append(" ".join([corner] + [f"{key}={value}" for key, value in combo]))
    return found


def write_values(folder, rows, values=None, drop=()):
    values = values or {}
    spec = folder / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    with open(spec / "values.csv", "w", newline="") as out:
        table = csv.writer(out)
        table.writerow(["row", "where", "value", "unit", "netlist"])
        for row in rows:
            if row.name in drop:
                continue
            if row.name == "area":
                table.writerow([row.name, "the bounding box of slant_vco", values.get("area", INSIDE["area"]),
                                "um2", "layout"])
                continue
            for where in places(row):
                value = values.get((row.name, where), values.get(row.name, INSIDE[row.name]))
                table.writerow([row.name, where, value, row.unit, "layout"])


def write_report(folder, verdict="OPEN", items=(), inputs=None):
    checks = {"spec": {"status": "pass", "items": [{"name": "swing", "status": "pass", "text": "met"}]}}
    for check, name, reason in items:
        checks.setdefault(check, {"status": "open", "items": []})["items"].append(
            {"name": name, "status": "fail", "text": "printed", "pending": reason})
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps({"verdict": verdict, "checks": checks, "inputs": inputs or {}}))


def write_tuning(folder, curve=CURVE):
    where = folder / "spec/tuning/tt"
    where.mkdir(parents=True, exist_ok=True)
    (where / "run.sp").write_text("* tuning\n.control\nforeach tune " + " ".join(f"{t:g}" for t in TUNES) + "\nend\n")
    table = "\n".join(f"{index}\t{value:.10e}\t" for index, value in enumerate(curve))
    (where / "run.log").write_text("Index   f_points        \n" + "-" * 40 + "\n" + table +
                                   f"\nf_min_ghz = {min(curve):.10e}\nf_max_ghz = {max(curve):.10e}\n")


def signoff_folder(tmp_path, values=None, drop=(), curve=CURVE):
    folder = tmp_path / "signoff"
    values = dict(values or {})
    values.setdefault(("tuning_low", "tt"), min(curve))
    values.setdefault(("tuning_high", "tt"), max(curve))
    write_values(folder / "vco", ROWS, values, drop)
    write_report(folder / "vco", items=[("drc", "slant_vco_core/licon.16", "tool: licon.16 on the varactor gates")])
    write_tuning(folder / "vco", curve)
    write_values(folder / "vco_top", TOP_ROWS, values, drop)
    write_report(folder / "vco_top")
    write_report(folder / "spiral")
    return folder


HEADER = [title for _, title in cx.COLUMNS]


def crossings_text(cells=None):
    """A crossings table of one crossing, ff_hot, at three VTUNE points, and tt at VTUNE 0."""
    cells = cells or {}
    lines = [".. written by python -m slant.analysis.crossings table on commit abc1234, which took 1 s; do not edit",
             "", ds.EVERY_FIGURE, "-" * len(ds.EVERY_FIGURE), "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Crossing", "     - VTUNE (V)"] + [f"     - {title}" for title in HEADER]
    inside = {"osc.core_ma": "2.5", "osc.swing_vpp": "1.5", "startup.startup_ns": "70",
              "pushing.pushing_mhz_per_v": "20", "pushing.headroom_v": "0.450 - 0.130 = 0.320", "osc.iref_v": "0.5", "pushing.iref_v": "0.45",
              "osc.device_v": "1.2", "osc.forward_v": "0.01", "leeson.pn_1mhz_dbchz": "-124",
              "leeson.q_loaded": "(7.7)", "tuning.f_min_ghz": "(2.2)", "tuning.f_max_ghz": "(2.7)"}
    for crossing, tune in (("tt", 0.0), ("ff_hot", 0.0), ("ff_hot", 0.6), ("ff_hot", 1.2)):
        first = crossing == "tt" or tune == 0.0
        lines.append(f"   * - {crossing if first else ''}".rstrip())
        lines.append(f"     - {tune:g}")
        for figure, _ in cx.COLUMNS:
            text = cells.get((figure, crossing, tune), inside[figure])
            if figure.startswith("tuning.") and not first:
                text = ""
            lines.append(f"     - {text}".rstrip())
    return "\n".join(lines + ["", "The worst point of each row", "---------------------------", ""]) + "\n"


TEMPLATE = "Sheet\n=====\n\n" + "\n\n".join(f"@{name}@" for name in (
    "made", "conditions", "spec", "misses", "frequency", "typical", "imbalance", "area", "verdicts", "open")) + "\n"


def make_page(tmp_path, values=None, cells=None, drop=(), curve=CURVE, pending="slant:stretch:spur  unmet; why\n"):
    folder = signoff_folder(tmp_path, values, drop, curve)
    (tmp_path / "pending").write_text(pending)
    return ds.page(folder, "abc1234", crossings_text(cells), tmp_path / "pending", TEMPLATE)


def summary_line(text, name):
    """The cells of a row of the specification table."""
    lines = text.split("\n")
    start = next(index for index, line in enumerate(lines) if line in (f"   * - {name}", f"   * - {name} (stretch)"))
    return [line.split("- ", 1)[1] for line in lines[start + 1:start + 7]]


# the worst figure, from a corner and from a crossing

def test_worst_from_a_corner(tmp_path):
    text = make_page(tmp_path, {("swing", "ss_hot vtune=0.0"): 0.99})
    limit, least, greatest, margin, points, status = summary_line(text, "swing")
    assert least == "0.99 at ss_hot, VTUNE 0 V"
    assert margin == "0.39" and status == "met"
    assert points == "12 + 3"


def test_worst_from_a_crossing(tmp_path):
    text = make_page(tmp_path, cells={("osc.swing_vpp", "ff_hot", 0.0): "0.7914"})
    limit, least, greatest, margin, points, status = summary_line(text, "swing")
    assert least == "0.7914 at ff_hot, VTUNE 0 V (crossing)"
    assert margin == "0.191"


def test_row_past_its_limit_at_a_crossing_is_missed(tmp_path):
    text = make_page(tmp_path, cells={("osc.core_ma", "ff_hot", 0.6): "**3.001 miss**"})
    limit, least, greatest, margin, points, status = summary_line(text, "core_current")
    assert greatest == "3.001 at ff_hot, VTUNE 0.6 V (crossing)"
    assert margin == "-0.001" and status == "**missed**"


def test_row_just_inside_its_limit_is_met(tmp_path):
    text = make_page(tmp_path, {("core_current", "ss_cold vtune=1.2"): 2.999})
    assert summary_line(text, "core_current")[-1] == "met"


def test_unjudged_crossing_values_are_left_out(tmp_path):
    # a tuning row is held at tt only, so the bracketed band at ff_hot is not its figure
    text = make_page(tmp_path)
    limit, least, greatest, margin, points, status = summary_line(text, "tuning_low")
    assert least == greatest == "2.25 at tt" and points == "1"


def test_phase_noise_points_go_to_their_own_rows(tmp_path):
    text = make_page(tmp_path, cells={("leeson.pn_1mhz_dbchz", "ff_hot", 0.0): "**-114.5 miss**",
                                      ("leeson.pn_1mhz_dbchz", "ff_hot", 0.6): "-118.3"})
    assert summary_line(text, "phase_noise")[2] == "-118.3 at ff_hot (crossing)"
    assert summary_line(text, "phase_noise")[-1] == "met"
    assert summary_line(text, "phase_noise_band_ends")[2] == "-114.5 at ff_hot, VTUNE 0 V (crossing)"
    assert summary_line(text, "phase_noise_band_ends")[-1] == "**missed**"


# least and greatest of unequal figures, in both orders

@pytest.mark.parametrize("order", ["low first", "high first"])
def test_least_and_greatest_in_both_orders(order):
    figures = [ds.Figure(2.41, "tt", (("vtune", 0.0),)), ds.Figure(2.37, "ss_hot", (("vtune", 0.0),))]
    if order == "high first":
        figures.reverse()
    row = next(row for row in ROWS if row.name == "core_current")
    summary = ds.summarise(row, figures, {})
    assert (summary.least.value, summary.least.corner) == (2.37, "ss_hot")
    assert (summary.greatest.value, summary.greatest.corner) == (2.41, "tt")
    assert summary.worst is summary.greatest


@pytest.mark.parametrize("corner, crossing", [(0.85, 0.80), (0.75, 0.90)], ids=["crossing worse", "corner worse"])
def test_least_over_a_corner_and_a_crossing(corner, crossing):
    row = next(row for row in ROWS if row.name == "swing")
    summary = ds.summarise(row, [ds.Figure(corner, "ss_hot", (("vtune", 0.0),))],
                           {("osc.swing_vpp", ("ff_hot", (("vtune", 0.0),))): crossing})
    assert summary.worst.value == min(corner, crossing)
    assert summary.worst.crossing == (crossing < corner)
    assert summary.greatest.value == max(corner, crossing)


def test_margin_against_a_hand_figure(tmp_path):
    # pushing at most 60 MHz/V, worst 39.895 MHz/V: 60 - 39.895 = 20.105, printed to three digits
    text = make_page(tmp_path, {("pushing", "ff_cold vtune=0.6"): 39.895})
    assert summary_line(text, "pushing")[3] == "20.1"
    # the IREF pin at least 0.25 V, worst 0.27868 V: 0.27868 - 0.25 = 0.02868
    text = make_page(tmp_path / "again", {("iref_pin_low_supply", "ss_cold vtune=1.2"): 0.27868})
    assert summary_line(text, "iref_pin_low_supply")[3] == "0.0287"


def test_frequency_table_and_its_gain(tmp_path):
    text = make_page(tmp_path)
    # 2.40 - 2.25 GHz over 0.3 V is 500 MHz/V
    assert "     - 2.4000\n     - 500" in text


# inputs that must fail

def test_missing_values_file_fails(tmp_path):
    folder = signoff_folder(tmp_path)
    (folder / "vco/spec/values.csv").unlink()
    (tmp_path / "pending").write_text("")
    with pytest.raises(ds.DatasheetError, match="values.csv"):
        ds.page(folder, "abc1234", crossings_text(), tmp_path / "pending", TEMPLATE)


@pytest.mark.parametrize("row", ["swing", "area"])
def test_row_with_no_value_fails(tmp_path, row):
    with pytest.raises(ds.DatasheetError, match=f"holds no value of the rows {row}"):
        make_page(tmp_path, drop=(row,))


@pytest.mark.parametrize("value", ["abc", "nan"])
def test_garbled_value_fails(tmp_path, value):
    with pytest.raises(ds.DatasheetError, match="value"):
        make_page(tmp_path, {("swing", "tt vtune=0.0"): value})


@pytest.mark.parametrize("cell, says", [("**no value**", "no value"), ("2.5x", "cannot read")],
                         ids=["no value", "garbled"])
def test_garbled_crossings_cell_fails(tmp_path, cell, says):
    with pytest.raises(ds.DatasheetError, match=says):
        make_page(tmp_path, cells={("osc.core_ma", "ff_hot", 0.6): cell})


def test_crossings_table_from_an_older_design_fails(tmp_path):
    # tt at VTUNE 0 is a point of signoff's run too, and the two must agree
    with pytest.raises(ds.DatasheetError, match="renew it with make crossings"):
        make_page(tmp_path, cells={("osc.core_ma", "tt", 0.0): "2.6"})


def test_crossings_table_without_its_section_fails(tmp_path):
    folder = signoff_folder(tmp_path)
    (tmp_path / "pending").write_text("")
    text = crossings_text().replace(ds.EVERY_FIGURE, "Some other section")
    with pytest.raises(ds.DatasheetError, match="has no section"):
        ds.page(folder, "abc1234", text, tmp_path / "pending", TEMPLATE)


def test_stale_run_fails(tmp_path):
    folder = signoff_folder(tmp_path)
    write_report(folder / "vco", inputs={"signoff/vco.toml": hashlib.sha256(b"an older file").hexdigest()})
    (tmp_path / "pending").write_text("")
    with pytest.raises(ds.DatasheetError, match="has changed since the run"):
        ds.page(folder, "abc1234", crossings_text(), tmp_path / "pending", TEMPLATE)


def test_missing_report_fails(tmp_path):
    folder = signoff_folder(tmp_path)
    (folder / "spiral/report.json").unlink()
    (tmp_path / "pending").write_text("")
    with pytest.raises(ds.DatasheetError, match="report.json"):
        ds.page(folder, "abc1234", crossings_text(), tmp_path / "pending", TEMPLATE)


def test_tuning_log_that_disagrees_with_its_row_fails(tmp_path):
    with pytest.raises(ds.DatasheetError, match="do not give its tuning_low"):
        make_page(tmp_path, {("tuning_low", "tt"): 2.2})


def test_tuning_log_with_a_garbled_line_fails(tmp_path):
    folder = signoff_folder(tmp_path)
    log = folder / "vco/spec/tuning/tt/run.log"
    log.write_text(log.read_text().replace("2\t", "7\t", 1))
    (tmp_path / "pending").write_text("")
    with pytest.raises(ds.DatasheetError, match="f_points"):
        ds.page(folder, "abc1234", crossings_text(), tmp_path / "pending", TEMPLATE)


def test_template_with_an_unknown_block_fails(tmp_path):
    folder = signoff_folder(tmp_path)
    (tmp_path / "pending").write_text("")
    with pytest.raises(ds.DatasheetError, match="unknown block"):
        ds.page(folder, "abc1234", crossings_text(), tmp_path / "pending", TEMPLATE + "@nothing@\n")


# the open items and the committed page

def test_open_items_and_own_rows_are_listed(tmp_path):
    text = make_page(tmp_path, pending="slant:stretch:spur  unmet at tt; the bank lowers the gain\n"
                                       "slant:budget:ci_time  timed\n")
    assert "vco:drc:slant_vco_core/licon.16" in text and "tool: licon.16 on the varactor gates" in text
    assert "     - unmet at tt\n" in text and "ci_time" not in text


def test_first_clause_keeps_a_quoted_semicolon():
    reason = "tool: signoff printed 'a; b', and more; the rest"
    assert ds.first_clause(reason) == "tool: signoff printed 'a; b', and more"


def test_check_passes_on_an_equal_page_and_fails_on_another(tmp_path):
    folder = signoff_folder(tmp_path)
    (tmp_path / "pending").write_text("")
    (tmp_path / "crossings.rst").write_text(crossings_text())
    template = tmp_path / "template.rst"
    template.write_text(TEMPLATE)
    page = tmp_path / "datasheet.rst"
    page.write_text(ds.page(folder, "abc1234", crossings_text(), tmp_path / "pending", TEMPLATE))
    inputs = dict(crossings=tmp_path / "crossings.rst", pending=tmp_path / "pending", template=template)
    ds.check(folder, page, **inputs)
    page.write_text(page.read_text().replace("2.25 at tt", "2.26 at tt"))
    with pytest.raises(ds.DatasheetError, match="renew it with make datasheet"):
        ds.check(folder, page, **inputs)


def test_check_of_a_page_that_names_no_commit_fails(tmp_path):
    folder = signoff_folder(tmp_path)
    page = tmp_path / "datasheet.rst"
    page.write_text("Sheet\n=====\n")
    with pytest.raises(ds.DatasheetError, match="names no commit"):
        ds.check(folder, page)


def test_misses_name_each_row_past_its_limit(tmp_path):
    text = " ".join(make_page(tmp_path, {("spur", "tt"): -28.78, ("pushing", "ss_hot vtune=0.6"): 61.0}).split())
    assert "Rows that miss their limit remain." in text
    assert "pushing at ss_hot, VTUNE 0.6 V; spur (stretch) at tt." in text
    text = " ".join(make_page(tmp_path / "met").split())
    assert "Every row is met at every point." in text
