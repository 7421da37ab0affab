import math
import os
import subprocess

import pytest

from conftest import ROOT
from slant.measure.startup import Unsettled, crossings, envelope, main, read, settled, startup_ns

F = 2.4e9
PERIOD_NS = 1 / F * 1e9


def ramp(top, start=1e-9, rise=100e-9):
    return lambda t: top * min(1.0, max(0.0, (t - start) / rise))


def write(path, amplitude, end=400e-9, step=5e-12):
    rows = [" time            vd"]
    for index in range(round(end / step) + 1):
        t = index * step
        rows.append(f" {t:.8e}  {amplitude(t) * math.sin(2 * math.pi * F * t):.8e}")
    path.write_text("\n".join(rows) + "\n")
    return path


def figure(path):
    times, values = read(path)
    return startup_ns(envelope(times, values, crossings(times, values)), 400.0)


def run(capsys, *arguments):
    code = main([str(argument) for argument in arguments])
    out, err = capsys.readouterr()
    return code, out, err


def test_healthy_run(tmp_path, capsys):
    # the period ending at t swings 2 A(t - T/2), which reaches 0.9 * 2.0 V at 91 ns + T/2; less the 1 ns step
    code, out, err = run(capsys, write(tmp_path / "startup.txt", ramp(1.0)))
    assert code == 0 and not err
    name, value = out.strip().split(" = ")
    assert name == "startup_ns" and abs(float(value) - (90 + PERIOD_NS / 2)) <= PERIOD_NS


@pytest.mark.parametrize("amplitude", [lambda t: 1e-3 * math.exp(-t / 20e-9), lambda t: 0.0])
def test_dead_run_prints_the_run_length(tmp_path, capsys, amplitude):
    code, out, err = run(capsys, write(tmp_path / "startup.txt", amplitude))
    assert code == 0 and out == "startup_ns = 400\n" and "printing the run length" in err


def test_growing_run_prints_the_run_length(tmp_path):
    # the windows' centres lie 10 periods, 4.2 ns, apart: exp(4.2 / 50) is 8.7 % of growth
    value, reason = figure(write(tmp_path / "startup.txt", lambda t: math.exp((t - 400e-9) / 50e-9)))
    assert value == 400 and "still moving" in reason


@pytest.mark.parametrize("swing, counts", [(0.59, False), (0.61, True)])
def test_settled_swing_against_its_floor(tmp_path, swing, counts):
    value, reason = figure(write(tmp_path / "startup.txt", ramp(swing / 2)))
    assert (value < 400 and reason is None) if counts else (value == 400 and "below 0.6 V" in reason)


@pytest.mark.parametrize("late, counts", [(1.021, False), (1.019, True)])
def test_windows_agree_within_two_percent(late, counts):
    # 0.021 / 1.0105 is 2.08 %, 0.019 / 1.0095 is 1.88 %
    swings = [0.2] * 5 + [1.0] * 10 + [late] * 10
    if counts:
        assert settled(swings) == pytest.approx((1.0 + late) / 2)
    else:
        with pytest.raises(Unsettled, match="still moving"):
            settled(swings)


def test_step_time_is_subtracted(tmp_path, capsys):
    path = write(tmp_path / "startup.txt", ramp(1.0))
    values = [float(run(capsys, path, "--step-ns", step)[1].split(" = ")[1]) for step in (1, 0)]
    assert values[1] - values[0] == pytest.approx(1.0, abs=1e-9)


def test_swing_before_the_step_fails(tmp_path, capsys):
    code, out, err = run(capsys, write(tmp_path / "startup.txt", lambda t: 1.0), "--step-ns", 5)
    assert code == 1 and not out and "before the IREF step" in err


ROWS = [f"{index * 1e-10:.1e} {math.sin(index):.4f}" for index in range(100)]


@pytest.mark.parametrize("lines, message", [
    (None, "no such file"), ([], "no header"), (ROWS, "no header"), (["time vd"] + ROWS[:41], "41 points"),
    (["time vd"] + ROWS[:50] + ["1e-8 abc"] + ROWS[51:], "not two finite"),
    (["time vd"] + ROWS[:50] + ["1e-8 nan"] + ROWS[51:], "not two finite"),
    (["time vd"] + [row.split()[0] for row in ROWS], "not two columns"),
    (["time vd"] + ROWS[:50] + [ROWS[50] + " 0.1"] + ROWS[51:], "not two columns"),
    (["time vd"] + ROWS[:50] + [ROWS[49]] + ROWS[51:], "does not rise"),
])
def test_missing_or_garbled_file_fails(tmp_path, capsys, lines, message):
    path = tmp_path / "startup.txt"
    if lines is not None:
        path.write_text("".join(line + "\n" for line in lines))
    code, out, err = run(capsys, path)
    assert code != 0 and "startup_ns" not in out and message in err


def test_sound_file_of_few_periods_prints_its_run_length(tmp_path, capsys):
    path = tmp_path / "startup.txt"
    path.write_text("".join(line + "\n" for line in ["time vd"] + ROWS))
    code, out, err = run(capsys, path)
    assert code == 0 and out == "startup_ns = 9.9\n" and "14 periods found" in err


def test_module_in_signoff_folder(tmp_path):
    write(tmp_path / "startup.txt", ramp(1.0))
    done = subprocess.run(["python3", "-m", "slant.measure.startup"], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0 and done.stdout.startswith("startup_ns = ")
    assert float(done.stdout.split(" = ")[1]) == pytest.approx(90 + PERIOD_NS / 2, abs=PERIOD_NS)
