import math

import pytest

from conftest import ROOT
from slant.checks.coil import CheckError, judge, main, rows

SPECS = [dict(name="inductance", figure="coil.l_low_nh", min=3.8, max=4.2),
         dict(name="quality", figure="coil.q", min=6.8)]


@pytest.mark.parametrize("l_low_nh, q, failed", [
    (4.0, 7.0, []),
    (3.7999, 7.0, ["inductance"]),
    (4.2001, 7.0, ["inductance"]),
    (4.0, 6.7999, ["quality"]),
    (4.2001, 6.7999, ["inductance", "quality"]),
    (3.8, 6.8, []),
])
def test_limits(l_low_nh, q, failed):
    lines = judge({"l_low_nh": l_low_nh, "q": q}, SPECS, "tt")
    assert [line.split()[1] for line in lines if line.startswith("FAIL")] == failed
    assert len(lines) == 2


@pytest.mark.parametrize("figures", [{"q": 7.0}, {"l_low_nh": math.nan, "q": 7.0}, {"l_low_nh": None, "q": 7.0}])
def test_missing_or_garbled_figure_fails(figures):
    lines = judge(figures, SPECS, "ss_hot")
    assert lines[0].startswith("FAIL inductance at ss_hot: the bench gave no value")


def test_rows_of_the_configuration():
    corners, specs = rows(ROOT / "signoff/spiral.toml")
    assert [corner["name"] for corner in corners] == ["tt", "ss_hot", "ff_cold"]
    assert {row["name"] for row in specs} == {"inductance", "quality", "resonance"}


def test_missing_garbled_and_empty_configurations_fail(tmp_path):
    with pytest.raises(CheckError, match="no such configuration"):
        rows(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = ")
    with pytest.raises(CheckError, match="not TOML"):
        rows(garbled)
    empty = tmp_path / "empty.toml"
    empty.write_text('[[corner]]\nname = "tt"\n')
    with pytest.raises(CheckError, match="no corner or no row"):
        rows(empty)
    unbounded = tmp_path / "unbounded.toml"
    unbounded.write_text('[[corner]]\nname = "tt"\n[[spec]]\nname = "q"\nfigure = "coil.q"\n')
    with pytest.raises(CheckError, match="no limit"):
        rows(unbounded)


def test_main_fails_on_a_missing_model(tmp_path):
    assert main([str(ROOT / "signoff/spiral.toml"), str(tmp_path / "absent.spice")], runs=tmp_path) == 1
    assert main([]) == 2
