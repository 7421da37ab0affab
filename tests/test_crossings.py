"""The crossings table: each row just inside and just past its limit, points with no value, and repeated runs."""

import csv
from dataclasses import replace

import pytest

from slant.analysis import crossings as cx

ROWS = cx.read_rows()
STEADY = ("osc", "startup", "pushing", "leeson")
# a figure well inside its row at every point, for the figures that a case does not set
INSIDE = {"osc.core_ma": 2.5, "osc.swing_vpp": 1.0, "startup.startup_ns": 80, "pushing.pushing_mhz_per_v": 30,
          "osc.iref_v": 0.4, "pushing.iref_v": 0.35, "osc.device_v": 1.4, "osc.forward_v": 0.05,
          "tuning.f_min_ghz": 2.25, "tuning.f_max_ghz": 2.65, "leeson.pn_1mhz_dbchz": -124}
HEADROOM = {"vsd_v": 0.45, "vdsat_v": 0.13, "headroom_v": 0.32}
Q_LOADED = 7.75


def write_run(folder, run, values=None, headroom=None, drop=(), q_loaded=Q_LOADED):
    """A run folder as signoff sim leaves it: spec/values.csv, and the pushing and leeson runs' logs."""
    values = values or {}
    spec = folder / "spec"
    spec.mkdir(parents=True)
    with open(spec / "values.csv", "w", newline="") as out:
        table = csv.writer(out)
        table.writerow(["row", "where", "value", "unit", "netlist"])
        for point in run.points():
            for row in ROWS:
                # signoff sim's --corner stands in place of each row's corners
                if row.figure.split(".")[0] in run.benches and replace(row, corners=()).applies(point):
                    if (row.name, point) in drop or row.name in drop:
                        continue
                    value = values.get(row.figure, INSIDE[row.figure])
                    table.writerow([row.name, cx.describe(point), value, "", "layout"])
    if "pushing" in run.benches:
        for point in run.points():
            where = spec / "pushing" / cx.folder_of(point)
            where.mkdir(parents=True)
            given = dict(HEADROOM, **(headroom or {}))
            if "headroom" not in drop:
                (where / "run.log").write_text(f"pushing_mhz_per_v = 3.0e+01\nvsd_v = {given['vsd_v']:.6e}\n")
                (where / "post.log").write_text(f"vdsat_v = {given['vdsat_v']}\nheadroom_v = {given['headroom_v']}\n")
    if "leeson" in run.benches:
        for point in run.points():
            where = spec / "leeson" / cx.folder_of(point)
            where.mkdir(parents=True)
            if "q_loaded" not in drop:
                (where / "post.log").write_text(f"q_loaded = {q_loaded}\nrp_ohm = 507\n")
    return folder


def one_crossing(tmp_path, corner="tt", lscale=None, values=None, drop=()):
    sweep = ((("lscale", (lscale,)),) if lscale else ())
    steady = cx.Run("steady", STEADY, (corner,), sweep + (("vtune", (0.0, 0.6, 1.2)),))
    tuning = cx.Run("tuning", ("tuning",), (corner,), sweep)
    return [(steady, write_run(tmp_path / "steady", steady, values, drop=drop)),
            (tuning, write_run(tmp_path / "tuning", tuning, values, drop=drop))]


def worst_status(text, name):
    lines = text.split("\n")
    start = lines.index(f"   * - {name}")
    return lines[start + 4].split("- ", 1)[1]


# every row just inside and just past its limit, at a point where it holds

CASES = [(row, step) for row in ROWS if row.figure in INSIDE for step in ("inside", "past")]


@pytest.mark.parametrize("row, step", CASES, ids=[f"{row.name}-{step}" for row, step in CASES])
def test_row_inside_and_past_its_limit(tmp_path, row, step):
    limit, sense = (row.low, -1) if row.low is not None else (row.high, 1)
    value = limit + sense * (1e-3 if step == "past" else -1e-3)
    lscale = dict(row.at).get("lscale", (None,))[0]
    corner = row.corners[0] if row.corners else "ss_hot"
    text, missing = cx.write_table(one_crossing(tmp_path, corner, lscale, {row.figure: value}), ROWS, "a case")
    assert not missing
    marked = f"**{value:.4g} miss**"
    assert (marked in text) == (step == "past")
    status = worst_status(text, row.name + (" (stretch)" if row.stretch else ""))
    assert status == ("**missed**" if step == "past" else "met")


def test_tuning_row_is_not_judged_where_it_does_not_hold(tmp_path):
    text, _ = cx.write_table(one_crossing(tmp_path, "ss_hot", values={"tuning.f_min_ghz": 2.4}), ROWS, "a case")
    assert "(2.4)" in text and "2.4 miss" not in text


def test_headroom_below_zero_is_marked_triode(tmp_path):
    pairs = one_crossing(tmp_path)
    steady, folder = pairs[0]
    log = folder / "spec/pushing" / cx.folder_of(("tt", (("vtune", 0.6),))) / "post.log"
    log.write_text("vdsat_v = 0.2\nheadroom_v = -0.05\n")
    text, _ = cx.write_table(pairs, ROWS, "a case")
    assert "0.450 - 0.200 = -0.050 **triode**" in text
    assert "**triode**" in worst_status(text, "current source headroom (no row)")


# a point with no value

@pytest.mark.parametrize("drop", [("swing",), ("tuning_low",), ("headroom",), ("q_loaded",)],
                         ids=["swing", "band", "headroom", "loaded_q"])
def test_point_with_no_value_is_listed(tmp_path, drop):
    text, missing = cx.write_table(one_crossing(tmp_path, drop=drop), ROWS, "a case")
    assert missing and "**no value**" in text and "No value" in text


def test_table_command_fails_on_no_value(tmp_path, monkeypatch, capsys):
    pairs = one_crossing(tmp_path, drop=("swing",))
    monkeypatch.setattr(cx, "runs", lambda: [run for run, _ in pairs])
    (tmp_path / "commit.txt").write_text("abc1234\n")
    (tmp_path / "times.csv").write_text("run,seconds,cores,exit\nsteady,10,8,0\ntuning,5,8,0\n")
    target = tmp_path / "table.rst"
    assert cx.table_all(tmp_path, target) == 1
    assert "gave no value" in capsys.readouterr().err and target.is_file()


def test_table_command_writes_a_whole_table(tmp_path, monkeypatch):
    pairs = one_crossing(tmp_path)
    monkeypatch.setattr(cx, "runs", lambda: [run for run, _ in pairs])
    (tmp_path / "commit.txt").write_text("abc1234\n")
    (tmp_path / "times.csv").write_text("run,seconds,cores,exit\nsteady,10,8,0\ntuning,5,8,0\n")
    target = tmp_path / "table.rst"
    assert cx.table_all(tmp_path, target) == 0
    assert "on commit abc1234, which took 15 s on 8 cores" in target.read_text()


@pytest.mark.parametrize("line, says", [("swing,tt vtune=0.0,abc,V,layout", "cannot read the value"),
                                        ("swing,tt vtune=,0.8,V,layout", "cannot read the place"),
                                        ("swing,tt vtune=0.0,nan,V,layout", "not a number")],
                         ids=["value", "place", "nan"])
def test_garbled_values_fail(tmp_path, line, says):
    pairs = one_crossing(tmp_path)
    with open(pairs[0][1] / "spec/values.csv", "a") as out:
        out.write(line + "\n")
    with pytest.raises(cx.TableError, match=says):
        cx.write_table(pairs, ROWS, "a case")


def test_run_that_wrote_only_the_header_gives_no_value(tmp_path):
    pairs = one_crossing(tmp_path)
    (pairs[1][1] / "spec/values.csv").write_text("row,where,value,unit,netlist\n")
    _, missing = cx.write_table(pairs, ROWS, "a case")
    assert {figure for figure, _ in missing} == {"tuning.f_min_ghz", "tuning.f_max_ghz"}


def test_missing_values_file_fails(tmp_path):
    pairs = one_crossing(tmp_path)
    (pairs[0][1] / "spec/values.csv").unlink()
    with pytest.raises(cx.TableError, match="values.csv"):
        cx.write_table(pairs, ROWS, "a case")


# two runs of one crossing: the worse value is kept, whichever run comes first

@pytest.mark.parametrize("first", ["better", "worse"])
def test_two_runs_of_one_crossing_keep_the_worse(tmp_path, first):
    run = cx.Run("a", STEADY, ("ff_hot",), (("vtune", (0.0,)),))
    better = write_run(tmp_path / "better", run, {"osc.swing_vpp": 0.8, "osc.core_ma": 2.5},
                       {"vsd_v": 0.45, "vdsat_v": 0.13, "headroom_v": 0.32})
    worse = write_run(tmp_path / "worse", run, {"osc.swing_vpp": 0.7, "osc.core_ma": 2.6},
                      {"vsd_v": 0.40, "vdsat_v": 0.15, "headroom_v": 0.25})
    pairs = [(run, better), (run, worse)] if first == "better" else [(run, worse), (run, better)]
    values, missing = cx.collect(pairs, ROWS)
    point = ("ff_hot", (("vtune", 0.0),))
    assert not missing
    assert values[("osc.swing_vpp", point)] == 0.7
    assert values[("osc.core_ma", point)] == 2.6
    assert values[("pushing.headroom_v", point)] == 0.25
    assert values[("pushing.vdsat_v", point)] == 0.15


# the phase noise: a point just past its limit, and the worst of two crossings in both orders

def phase_noise_table(text):
    lines = text.split("\n")
    start = lines.index("Phase noise at the worst corner and the worst crossing")
    return "\n".join(lines[start:])


def test_phase_noise_just_past_its_limit_is_marked(tmp_path):
    # -115 dBc/Hz is the limit of the phase_noise row and of the band-ends row
    pairs = one_crossing(tmp_path, "ff_hot", values={"leeson.pn_1mhz_dbchz": -114.999})
    text, missing = cx.write_table(pairs, ROWS, "a case", ("tt", "ss_hot", "ff_cold", "ss_cold"))
    assert not missing
    assert text.count("**-115 miss**") == 3
    assert worst_status(text, "phase_noise (stretch)") == "**missed**"
    assert worst_status(text, "phase_noise_band_ends (stretch)") == "**missed**"
    assert "ff_hot vtune=0" in phase_noise_table(text)


def test_phase_noise_just_inside_its_limit_is_met(tmp_path):
    pairs = one_crossing(tmp_path, "ff_hot", values={"leeson.pn_1mhz_dbchz": -115.001})
    text, _ = cx.write_table(pairs, ROWS, "a case", ("tt",))
    assert "miss**" not in text and worst_status(text, "phase_noise (stretch)") == "met"


@pytest.mark.parametrize("missed_at", [0.0, 0.6])
def test_phase_noise_rows_hold_only_their_own_vtune(tmp_path, missed_at):
    # the phase_noise row runs at the leeson deck's 0.6 V, the band-ends row at 0 and 1.2 V
    pairs = one_crossing(tmp_path, "ff_hot")
    lines = (pairs[0][1] / "spec/values.csv").read_text().split("\n")
    mended = [line.replace(",-124,", ",-114.5,") if line.startswith(("phase_noise,", "phase_noise_band_ends,"))
              and f"vtune={missed_at:g}," in line else line for line in lines]
    (pairs[0][1] / "spec/values.csv").write_text("\n".join(mended))
    text, missing = cx.write_table(pairs, ROWS, "a case")
    assert not missing and text.count("**-114.5 miss**") == 1
    assert worst_status(text, "phase_noise (stretch)") == ("**missed**" if missed_at == 0.6 else "met")
    assert worst_status(text, "phase_noise_band_ends (stretch)") == ("**missed**" if missed_at == 0.0 else "met")


def two_crossings(tmp_path, first):
    """ff_hot at -118 dBc/Hz with Q 5, and sf at -121 dBc/Hz with Q 6, in the order given."""
    made = {}
    for corner, noise, q in (("ff_hot", -118.0, 5.0), ("sf", -121.0, 6.0)):
        run = cx.Run(corner, STEADY, (corner,), (("vtune", (0.0, 0.6, 1.2)),))
        made[corner] = (run, write_run(tmp_path / corner, run, {"leeson.pn_1mhz_dbchz": noise}, q_loaded=q))
    order = ("ff_hot", "sf") if first == "ff_hot" else ("sf", "ff_hot")
    return [made[corner] for corner in order]


@pytest.mark.parametrize("first", ["ff_hot", "sf"])
def test_worse_of_two_crossings_is_picked_in_either_order(tmp_path, first):
    text, missing = cx.write_table(two_crossings(tmp_path, first), ROWS, "a case", ("tt",))
    assert not missing
    values, _ = cx.collect(two_crossings(tmp_path / "again", first), ROWS)
    corner_side, crossing_side = cx.phase_noise_split(values, ROWS, ("tt",))
    assert corner_side is None
    assert crossing_side[0][0] == "ff_hot" and crossing_side[1:] == (-118.0, 5.0)
    table = phase_noise_table(text)
    assert "ff_hot vtune=0" in table and "-118" in table and "- 5" in table and "sf" not in table
    assert "ff_hot vtune=0" in text.split("   * - phase_noise (stretch)")[1].split("* -")[0]


@pytest.mark.parametrize("first", ["tt", "ff_hot"])
def test_corner_and_crossing_are_kept_apart(tmp_path, first):
    made = {}
    for corner, noise in (("tt", -124.0), ("ff_hot", -120.0)):
        run = cx.Run(corner, STEADY, (corner,), (("vtune", (0.6,)),))
        made[corner] = (run, write_run(tmp_path / corner, run, {"leeson.pn_1mhz_dbchz": noise}))
    pairs = [made[first], made["ff_hot" if first == "tt" else "tt"]]
    values, _ = cx.collect(pairs, ROWS)
    corner_side, crossing_side = cx.phase_noise_split(values, ROWS, ("tt", "ss_hot"))
    assert corner_side[:2] == (("tt", (("vtune", 0.6),)), -124.0)
    assert crossing_side[:2] == (("ff_hot", (("vtune", 0.6),)), -120.0)


def test_coil_spread_at_a_corner_counts_as_a_crossing(tmp_path):
    pairs = one_crossing(tmp_path, "tt", lscale=0.92, values={"leeson.pn_1mhz_dbchz": -120.0})
    values, _ = cx.collect(pairs, ROWS)
    corner_side, crossing_side = cx.phase_noise_split(values, ROWS, ("tt",))
    assert corner_side is None and crossing_side[0][0] == "tt"


def test_equal_phase_noise_picks_the_first_place_by_name(tmp_path):
    values, _ = cx.collect(two_crossings(tmp_path, "sf"), ROWS)
    values = {key: (-119.0 if key[0] == "leeson.pn_1mhz_dbchz" else value) for key, value in values.items()}
    _, crossing_side = cx.phase_noise_split(values, ROWS, ("tt",))
    assert crossing_side[0] == ("ff_hot", (("vtune", 0.0),))


# the copy of the configuration and the runs

def test_config_copy_adds_each_crossing(tmp_path):
    import tomllib
    path = cx.write_config(tmp_path)
    corners = [corner["name"] for corner in tomllib.loads(path.read_text())["corner"]]
    assert corners == ["ss_cold"] + [corner.name for corner in cx.CROSSINGS]
    added = {corner["name"]: corner for corner in tomllib.loads(path.read_text())["corner"]}
    assert added["ff_hot"] == {"name": "ff_hot", "process": "ff", "vdd": 1.14, "temp": 125, "res": "high",
                               "cap": "high"}
    assert added["ff_hot_rc_low"]["res"] == "low"
    assert "res" not in added["sf"]


def test_runs_cover_every_corner_and_the_coil_spread():
    corners, tuning, lscale, lscale_tuning = cx.runs()
    assert set(corners.corners) == {"tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot", "ff_hot_rc_low",
                                    "ss_cold_rc_low", "sf", "fs"}
    assert len(corners.points()) == 27 and len(tuning.points()) == 9
    assert len(lscale.points()) == 18 and len(lscale_tuning.points()) == 6
    assert cx.command(lscale, "c.toml", "out", 4)[-4:] == ["--at", "lscale=0.92,1.08", "--at", "vtune=0,0.6,1.2"]
    assert cx.command(tuning, "c.toml", "out", 4)[-2:] == ["--at", "lscale=1"]
    assert "leeson" in corners.benches and "leeson" in lscale.benches
    assert cx.command(corners, "c.toml", "out", 4)[3:7] == ["osc", "startup", "pushing", "leeson"]
    assert cx.point_of("tt lscale=1.0") == ("tt", ()) and tuning.points()[0] == ("tt", ())
