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


def rows(step, deep, floating=-60.0, ties=("decoupled", "probe", "choke")):
    """A run at 10 ohm cm whose S21 falls by `step` dB per bias step, the deep n-well at `deep` dB at every tie."""
    found = []
    keyed = [("slant_iso_nwell_tk", "", -60.0), ("slant_iso_ring_tk", "", -70.0)]
    keyed += [("slant_iso_dnw_tk", tie, deep) for tie in ties]
    for cell, tie, start in keyed:
        for index, bias in enumerate(BIASES):
            found.append(Row(cell, 10.0, bias, tie, bias, tuple(start - step * index for _ in FREQUENCIES)))
    found.append(Row("slant_iso_dnw_tk", 10.0, None, "floating", 0.0, tuple(floating for _ in FREQUENCIES)))
    return found


def verdicts(found):
    return {(trend, key): holds for trend, key, holds, _ in found}


def test_trends_that_hold_and_that_do_not():
    held = verdicts(trends(rows(1.0, -60.5, -60.5), 10.0))
    assert len(held) == 5 + 2 * 4
    assert all(held.values())
    failed = verdicts(trends(rows(-0.5, -50.0, -50.0), 10.0))
    assert not any(failed.values())


def test_comparisons_are_made_at_equal_bias():
    # the n-well falls 1 dB a step and the deep n-well 2 dB: 0.5 dB apart at 0 V, 2.5 dB at 1.2 V
    found = rows(1.0, -60.5)
    found = [Row(row.cell, row.resistivity, row.bias, row.deep_nwell, row.well_v,
                 tuple(value - (row.bias / 0.6 if row.cell == "slant_iso_dnw_tk" and row.bias else 0.0)
                       for value in row.s21)) for row in found]
    figures = {key: evidence for trend, key, _, evidence in trends(found, 10.0) if trend.startswith("Both")}
    assert "up to 2.50 dB" in figures["deep n-well, 100 pF at the tie"]
    assert "(at 1.2 V" in figures["deep n-well, 100 pF at the tie"]


def test_about_equal_just_past_its_bound():
    # the deep n-well 3.01 dB under the n-well at the same bias is no longer about equal
    for deep, expected in ((-63.01, False), (-62.99, True)):
        held = verdicts(trends(rows(0.0, deep, -60.0, ("decoupled",)) + [
            Row("slant_iso_dnw_tk", 10.0, bias, tie, bias, tuple(-60.0 for _ in FREQUENCIES))
            for tie in ("probe", "choke") for bias in BIASES], 10.0))
        assert held["Both isolate about equally from 1 to 10 GHz", "deep n-well, 100 pF at the tie"] is expected
        assert held["Both isolate about equally from 1 to 10 GHz", "deep n-well, choke alone"] is True


def test_a_bias_step_that_raises_s21_is_named():
    found = rows(1.0, -60.5)
    found = [row if not (row.cell == "slant_iso_ring_tk" and row.bias == 1.2) else
             Row(row.cell, 10.0, 1.2, "", 1.2, (-70.0, -70.0, -70.0, -70.5)) for row in found]
    figures = {key: (holds, evidence) for trend, key, holds, evidence in trends(found, 10.0)
               if trend.startswith("A larger")}
    holds, evidence = figures["guard ring"]
    assert not holds and "from 0.6 V one step up it rises by 1.00 dB at 0.1 GHz" in evidence
    assert figures["n-well"][0]


def test_refinement_picks_the_greatest_change_in_both_orders():
    from slant.analysis.isolation_figures import refinement, refinement_lines
    base = rows(1.0, -60.5)
    moved = [Row(row.cell, row.resistivity, row.bias, row.deep_nwell, row.well_v,
                 tuple(value + (0.3 if row.deep_nwell == "probe" and row.bias == 0.6 else 0.0) + 0.1 * index
                       for index, value in enumerate(row.s21))) for row in base]
    change, row, frequency = refinement(base, moved)
    assert change == pytest.approx(0.6) and row.deep_nwell == "probe" and frequency == FREQUENCIES[-1]
    change, row, _ = refinement(moved, base)
    assert change == pytest.approx(0.6) and row.deep_nwell == "probe"
    with pytest.raises(SubstrateError, match="holds 1 rows"):
        refinement(base, base[:1])


def test_refinement_just_past_its_bound_fails():
    from slant.analysis.isolation_figures import refinement_lines
    base = rows(1.0, -60.5)
    for shift, passes in ((0.49, True), (0.51, False)):
        moved = [Row(row.cell, row.resistivity, row.bias, row.deep_nwell, row.well_v,
                     tuple(value + (shift if row.cell == "slant_iso_ring_tk" else 0.0) for value in row.s21))
                 for row in base]
        if passes:
            assert "by more than 0.49 dB" in refinement_lines(base, moved, 2.0)[0]
        else:
            with pytest.raises(SubstrateError, match="moves a figure by 0.51 dB"):
                refinement_lines(base, moved, 2.0)
    assert "did not repeat" in refinement_lines(base, None, 2.0)[0]


def test_missing_and_garbled_corner_tables_fail(tmp_path):
    from slant.analysis.isolation_figures import read_corners
    with pytest.raises(SubstrateError, match="no such file"):
        read_corners(tmp_path)
    (tmp_path / "corners.csv").write_text("cell,resistivity_ohm_cm\n")
    with pytest.raises(SubstrateError, match="its header is not"):
        read_corners(tmp_path)
    from slant.analysis.substrate import CORNERS
    (tmp_path / "corners.csv").write_text(",".join(CORNERS) + "\nslant_iso_nwell_tk,10,0,,2216,50,about,8.9e8\n")
    with pytest.raises(SubstrateError, match="not a cell, its case and numbers"):
        read_corners(tmp_path)


def test_missing_and_garbled_results_fail(tmp_path):
    with pytest.raises(SubstrateError, match="no such file"):
        read_results(tmp_path)
    (tmp_path / "results.csv").write_text((CASES / "results_garbled.csv").read_text())
    with pytest.raises(SubstrateError, match="line 2 is not a cell"):
        read_results(tmp_path)
    lines = (CASES / "results_garbled.csv").read_text().splitlines()
    (tmp_path / "results.csv").write_text(lines[0] + "\nslant_iso_nwell_tk,10,1.2,decoupled,1.2,-66,-48,-45,-43\n")
    with pytest.raises(SubstrateError, match="line 2: slant_iso_nwell_tk has no case of tie decoupled"):
        read_results(tmp_path)
    with pytest.raises(SubstrateError, match="no record of the run"):
        made_by(tmp_path)
    (tmp_path / "run.txt").write_text("commit abc1234\nseconds 3\nworkers 4\n")
    with pytest.raises(SubstrateError, match="lacks the commit, the time, the workers, the pitch or the refinement"):
        made_by(tmp_path)


def test_key_pictures_refuse_a_garbled_layout(tmp_path):
    from slant.analysis.isolation_figures import write_keys
    (tmp_path / "slant_iso_nwell_tk.gds").write_bytes(b"not a layout")
    with pytest.raises(SubstrateError, match="not a readable layout"):
        write_keys(tmp_path, tmp_path, "a test")
    with pytest.raises(SubstrateError, match="no such layout"):
        write_keys(tmp_path / "absent", tmp_path, "a test")
