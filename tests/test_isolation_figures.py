from pathlib import Path

import pytest

from slant.analysis.isolation_figures import Row, made_by, picks, read_results, trends
from slant.analysis.substrate import BIASES, FREQUENCIES, SubstrateError

CASES = Path(__file__).parent / "cases" / "isolation"


def test_best_and_worst_with_unequal_values_in_both_orders():
    assert picks({"n-well": -50.0, "deep n-well": -95.0}) == (["deep n-well"], ["n-well"])
    assert picks({"deep n-well": -95.0, "n-well": -50.0}) == (["deep n-well"], ["n-well"])


def test_best_and_worst_on_a_tie():
    best, worst = picks({"n-well": -50.0, "guard ring": -50.02, "deep n-well": -40.0})
    assert sorted(best) == ["guard ring", "n-well"] and worst == ["deep n-well"]
    best, worst = picks({"n-well": -50.0, "guard ring": -49.9})
    assert (best, worst) == (["n-well"], ["guard ring"])
    assert picks({"a": -1.0, "b": -1.0}) == (["a", "b"], ["a", "b"])
    with pytest.raises(SubstrateError, match="no key"):
        picks({})


def rows(step, deep, floating=-60.0):
    """A run at 10 ohm cm whose S21 falls by `step` dB per bias step, the deep n-well at `deep` dB."""
    found = []
    for cell, start in (("slant_iso_nwell_tk", -60.0), ("slant_iso_ring_tk", -70.0), ("slant_iso_dnw_tk", deep)):
        for index, bias in enumerate(BIASES):
            state = "decoupled" if cell == "slant_iso_dnw_tk" else ""
            found.append(Row(cell, 10.0, bias, state, bias, tuple(start - step * index for _ in FREQUENCIES)))
    found.append(Row("slant_iso_dnw_tk", 10.0, None, "floating", 0.0, tuple(floating for _ in FREQUENCIES)))
    return found


def test_trends_that_hold_and_that_do_not():
    verdicts = {trend: holds for trend, holds, _ in trends(rows(1.0, -60.5), 10.0)}
    assert verdicts == {"A larger reverse bias isolates better": True,
                        "The deep n-well isolates better below 1 GHz": True,
                        "Both isolate about equally from 1 to 10 GHz": True}
    verdicts = {trend: holds for trend, holds, _ in trends(rows(-0.5, -50.0), 10.0)}
    assert verdicts == {"A larger reverse bias isolates better": False,
                        "The deep n-well isolates better below 1 GHz": False,
                        "Both isolate about equally from 1 to 10 GHz": False}


def test_about_equal_just_past_its_bound():
    # the deep n-well 3.01 dB under the n-well at 0 V is no longer about equal
    verdict = [holds for trend, holds, _ in trends(rows(0.0, -63.01), 10.0) if trend.startswith("Both")]
    assert verdict == [False]
    verdict = [holds for trend, holds, _ in trends(rows(0.0, -62.99), 10.0) if trend.startswith("Both")]
    assert verdict == [True]


def test_missing_and_garbled_results_fail(tmp_path):
    with pytest.raises(SubstrateError, match="no such file"):
        read_results(tmp_path)
    (tmp_path / "results.csv").write_text((CASES / "results_garbled.csv").read_text())
    with pytest.raises(SubstrateError, match="line 2 is not a cell"):
        read_results(tmp_path)
    with pytest.raises(SubstrateError, match="no record of the run"):
        made_by(tmp_path)
    (tmp_path / "run.txt").write_text("commit abc1234\n")
    with pytest.raises(SubstrateError, match="lacks the commit, the time or the workers"):
        made_by(tmp_path)


def test_key_pictures_refuse_a_garbled_layout(tmp_path):
    from slant.analysis.isolation_figures import write_keys
    (tmp_path / "slant_iso_nwell_tk.gds").write_bytes(b"not a layout")
    with pytest.raises(SubstrateError, match="not a readable layout"):
        write_keys(tmp_path, tmp_path, "a test")
    with pytest.raises(SubstrateError, match="no such layout"):
        write_keys(tmp_path / "absent", tmp_path, "a test")
