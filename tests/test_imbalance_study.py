import csv
import math
import re

import pytest

from conftest import ROOT
from slant.analysis.imbalance_study import (FINGERS, GROUPS, CheckError, VTUNES, main, predicted, read_samples,
                                            read_values, summary, worst_vtune)

HEADER = "row,where,value,unit,netlist\n"
SAMPLE_FIELDS = ["vtune_v", "sample", "imbalance_pct"]


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(lines))
    return path


def complete(count):
    return [f"imbalance,tt vtune={vtune:g} sample {sample},{0.1 * sample - 0.05},%,layout\n"
            for vtune in VTUNES for sample in range(1, count + 1)]


def test_values_read_as_magnitudes(tmp_path):
    lines = complete(2) + ["core_current,tt vtune=0.0,2.1,mA,layout\n"]
    found = read_values(values_file(tmp_path, lines), 2)
    assert len(found) == 6
    assert found[0.0, 1] == pytest.approx(0.05) and found[1.2, 2] == pytest.approx(0.15)


@pytest.mark.parametrize("change", [
    lambda lines: lines[:-1],
    lambda lines: lines + ["imbalance,tt vtune=0.6,0.3,%,layout\n"],
    lambda lines: lines[:-1] + ["imbalance,tt vtune=1.2 sample 2,n/a,%,layout\n"],
    lambda lines: lines[:-1] + ["imbalance,tt vtune=1.2 sample 2,nan,%,layout\n"],
    lambda lines: lines[:-1] + ["imbalance,tt vtune=1.2 sample 3,0.1,%,layout\n"],
], ids=["sample_missing", "nominal_point", "garbled_value", "not_finite", "wrong_sample"])
def test_incomplete_or_garbled_values_fail(tmp_path, change):
    with pytest.raises(CheckError):
        read_values(values_file(tmp_path, change(complete(2))), 2)


def test_missing_values_fail(tmp_path):
    with pytest.raises(CheckError, match="no values"):
        read_values(tmp_path / "values.csv", 40)


def sample_file(tmp_path, text):
    path = tmp_path / "samples.csv"
    path.write_text(text)
    return path


@pytest.mark.parametrize("text", ["vtune,sample,imbalance_pct\n0,1,0.5\n", "vtune_v,sample,imbalance_pct\n0,1,x\n",
                                  "vtune_v,sample,imbalance_pct\n0,1,nan\n", "vtune_v,sample,imbalance_pct\n"])
def test_garbled_sample_table_fails(tmp_path, text):
    with pytest.raises(CheckError):
        read_samples(sample_file(tmp_path, text), SAMPLE_FIELDS)


def test_figures_without_runs_fail(tmp_path, capsys):
    assert main(["figures", str(tmp_path), str(tmp_path), str(tmp_path / "doc")]) == 1
    assert "samples.csv" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_missing_sample_table_fails(tmp_path):
    with pytest.raises(CheckError):
        read_samples(tmp_path / "absent.csv", SAMPLE_FIELDS)


@pytest.mark.parametrize("values, sample", [({1: 3.0, 2: -4.0}, 2), ({1: 4.0, 2: 3.0}, 1)])
def test_summary_worst_in_either_order_and_rms_by_hand(values, sample):
    worst, found, rms = summary({key: abs(value) for key, value in values.items()})
    assert worst == 4.0 and found == sample
    assert rms == pytest.approx(math.sqrt((9 + 16) / 2))


def test_summary_of_nothing_fails():
    with pytest.raises(CheckError):
        summary({})


@pytest.mark.parametrize("order", [(0.0, 0.6, 1.2), (1.2, 0.6, 0.0)])
def test_worst_vtune_in_either_order(order):
    by_vtune = {vtune: (1.0, 1, rms) for vtune, rms in zip(order, (3.0, 1.0, 0.5))}
    assert worst_vtune(by_vtune) == order[0]


def test_expected_rms_by_hand():
    results = {1: {0.6: (0, 0, 2.0)}, "vm": {0.6: (0, 0, 0.3)}}
    assert predicted(results, 1, 0.6) == pytest.approx(2.0)
    assert FINGERS == 270
    assert predicted(results, 270, 0.6) == pytest.approx(0.3)
    # banks' part 2**2 - 0.3**2 = 3.91 over 1 - 1/270, times 1/10 - 1/270, plus 0.09
    assert predicted(results, 10, 0.6) == pytest.approx(math.sqrt(0.09 + 3.91 / (269 / 270) * (0.1 - 1 / 270)))


def bank_groups():
    found = re.search(r"^BANK_GROUPS := (\d+)$", (ROOT / "Makefile").read_text(), re.M)
    assert found, "the Makefile sets no BANK_GROUPS"
    return int(found[1])


def study_rows():
    path = ROOT / "doc/imbalance_study.csv"
    assert path.is_file(), f"{path} is missing: run the imbalance study"
    with open(path, newline="") as file:
        rows = list(csv.DictReader(line for line in file if not line.startswith("#")))
    return {(row["groups"], float(row["vtune_v"])): (float(row["worst_pct"]), int(row["worst_sample"]),
                                                      float(row["rms_pct"])) for row in rows}


def test_split_runs_and_own_check_agree_on_the_worst_vtune():
    """The study's split runs, at the count the Makefile uses, against this build's own check with vm."""
    rows = study_rows()
    split = {vtune: rows[str(bank_groups()), vtune] for vtune in VTUNES}
    path = ROOT / "build/checks/imbalance/imbalance.csv"
    assert path.is_file(), f"{path} is missing: run make check first"
    vm = read_samples(path, SAMPLE_FIELDS)
    own = {vtune: summary({sample: value for (v, sample), value in vm.items() if v == vtune}) for vtune in VTUNES}
    assert worst_vtune(split) == worst_vtune(own)
    # the study's vm rows are this check's figures at the commit that made them
    assert {vtune: rows["vm", vtune][2] for vtune in VTUNES} == pytest.approx(
        {vtune: own[vtune][2] for vtune in VTUNES}, rel=0.02)


def test_worst_falls_about_as_one_over_root_groups():
    """The committed study: each split's worst within a factor 1.6 of the one-group worst over sqrt(groups)."""
    rows = study_rows()
    for vtune in VTUNES:
        one = rows["1", vtune][0]
        for groups in GROUPS[1:]:
            ratio = rows[str(groups), vtune][0] / (one / math.sqrt(groups))
            assert 1 / 1.6 < ratio < 1.6, (groups, vtune, ratio)
        assert rows["vm", vtune][0] < rows["17", vtune][0]
