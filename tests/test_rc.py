import math
import re

import numpy as np
import pytest
import skrf

from conftest import ROOT
from slant import kit
from slant.analysis import rc

CASES = ROOT / "tests/cases"
BANK = ROOT / "build/extracted/slant_varbank_tk.spice"


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    path = tmp_path_factory.mktemp("header") / "header.spice"
    path.write_text(kit.header("tt", "typ", 27, 1.2))
    return path


def chain(header, folder, dut, opened, biases=(0.0, 1.2)):
    """ngspice to Rs, Cs and Q through the same decks and reader as the bench, at two well biases."""
    return rc.measure(header, CASES / dut, "series_rc", folder, CASES / opened, biases)


def test_known_series_rc(header, tmp_path):
    points = chain(header, tmp_path, "series_rc.spice", "series_rc_open.spice")
    assert len(points) == 2 * rc.SWEEP[2]
    for point in points:
        assert point.rs == pytest.approx(5.0, rel=0.005)
        assert point.cs == pytest.approx(1e-12, rel=0.005)
        assert point.q == pytest.approx(1 / (2 * math.pi * point.frequency * 1e-12 * 5.0), rel=0.005)


def test_open_subtraction_removes_a_parallel_capacitor_exactly(header, tmp_path):
    points = chain(header, tmp_path, "series_rc_parallel.spice", "series_rc_parallel_open.spice")
    for point in points:
        assert point.rs == pytest.approx(5.0, rel=1e-5)
        assert point.cs == pytest.approx(1e-12, rel=1e-5)


def test_without_the_open_the_parallel_capacitor_stays(header, tmp_path):
    points = chain(header, tmp_path, "series_rc_parallel.spice", "series_rc_open.spice")
    at_low = rc.at_frequency(points, 0.1e9)[0]
    assert at_low.cs == pytest.approx(1.3e-12, rel=0.005)


def test_swapped_ports_fail(header, tmp_path):
    with pytest.raises(rc.RcError, match="swapped"):
        chain(header, tmp_path, "series_rc_swapped.spice", "series_rc_swapped_open.spice")


def test_inductive_impedance_fails(header, tmp_path):
    with pytest.raises(rc.RcError, match="inductive"):
        chain(header, tmp_path, "series_rl.spice", "series_rc_open.spice")


def test_s_to_y_against_the_thesis_equations():
    s11, s21, s12, s22 = 0.62 - 0.31j, 0.18 + 0.22j, 0.18 + 0.22j, 0.71 - 0.12j
    s = np.array([[[s11, s12], [s21, s22]]])
    network = skrf.Network(frequency=skrf.Frequency.from_f([2.5e9], unit="hz"), s=s, z0=50)
    y0 = 1 / 50
    delta = (1 + s11) * (1 + s22) - s12 * s21
    hand = np.array([[((1 - s11) * (1 + s22) + s12 * s21) / delta * y0, -2 * s12 / delta * y0],
                     [-2 * s21 / delta * y0, ((1 + s11) * (1 - s22) + s12 * s21) / delta * y0]])
    assert np.allclose(rc.admittance(network)[0], hand, rtol=1e-12, atol=0)


def test_series_rc_at_one_point_by_hand():
    omega = 2 * math.pi * 2.5e9
    z = 4.0 - 1j / (omega * 0.9e-12)
    point, = rc.series_rc(np.array([[[1 / z, 0], [0, 1 / z]]]), np.array([2.5e9]), 0.3)
    assert point.rs == pytest.approx(4.0, rel=1e-9)
    assert point.cs == pytest.approx(0.9e-12, rel=1e-9)
    assert point.q == pytest.approx(1 / (omega * 0.9e-12 * 4.0), rel=1e-9)


def test_negative_resistance_fails():
    z = -1.0 - 70j
    with pytest.raises(rc.RcError, match="positive"):
        rc.series_rc(np.array([[[1 / z, 0], [0, 1 / z]]]), np.array([2.5e9]))


@pytest.mark.parametrize("values, expected", [([3.0, 5.0, 7.0], (3.0, 0.0)),
                                              ([7.0, 5.0, 3.0], (3.0, 1.2)),
                                              ([7.0, 3.0, 5.0], (3.0, 0.6)),
                                              ([5.0, 3.0, 3.0], (3.0, 0.6))])
def test_least_q_and_its_bias(values, expected):
    assert rc.least(values, [0.0, 0.6, 1.2]) == expected


def test_summary_picks_each_figure():
    points = [rc.Point(0.0, 2.5e9, 4.0, 0.9e-12, 17.0), rc.Point(0.6, 2.5e9, 8.0, 0.4e-12, 19.0),
              rc.Point(1.2, 2.5e9, 1.6, 0.3e-12, 130.0), rc.Point(0.6, 5e9, 99.0, 9e-12, 1.0)]
    figures = rc.summary(points)
    assert figures == pytest.approx({"cs_max_pf": 0.9, "cs_min_pf": 0.3, "cs_ratio": 3.0, "q_min": 17.0,
                                     "q_min_bias_v": 0.0, "rs_max_ohm": 8.0})


def test_summary_without_the_report_frequency_fails():
    with pytest.raises(rc.RcError, match="2.5 GHz"):
        rc.summary([rc.Point(0.0, 2.4e9, 4.0, 0.9e-12, 17.0)])


def write_data(path, rows, header=" ".join(rc.COLUMNS)):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")
    return path


GOOD = [[1e8, 0.99, -0.06, 0.004, 0.06, 0.004, 0.06, 0.99, -0.06],
        [2e8, 0.98, -0.12, 0.015, 0.12, 0.015, 0.12, 0.98, -0.12]]


def test_reads_its_own_data(tmp_path):
    network = rc.read_sparameters(write_data(tmp_path / "data.txt", GOOD))
    assert list(network.f) == [1e8, 2e8] and network.s[1, 1, 0] == pytest.approx(0.015 + 0.12j)


def test_missing_data_fails(tmp_path):
    with pytest.raises(rc.RcError, match="no such data file"):
        rc.read_sparameters(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, match", [
    ("frequency s_1_1 s_1_1\n1e8 0.9 0.1\n2e8 0.9 0.1\n", "no header"),
    (" ".join(rc.COLUMNS) + "\n1e8 0.9 0.1 0.0 0.0 0.0 0.0 0.9 x\n2e8 " + "0.5 " * 8 + "\n", "not numbers"),
    (" ".join(rc.COLUMNS) + "\n1e8 0.9 0.1 0.0 0.0 0.0 0.0 0.9\n2e8 " + "0.5 " * 8 + "\n", "finite numbers"),
    (" ".join(rc.COLUMNS) + "\n1e8 " + "nan " * 8 + "\n2e8 " + "0.5 " * 8 + "\n", "finite numbers"),
    (" ".join(rc.COLUMNS) + "\n2e8 " + "0.5 " * 8 + "\n1e8 " + "0.5 " * 8 + "\n", "rising"),
    (" ".join(rc.COLUMNS) + "\n1e8 " + "0.5 " * 8 + "\n", "fewer than two"),
    ("", "no header"),
])
def test_garbled_data_fails(tmp_path, text, match):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(rc.RcError, match=match):
        rc.read_sparameters(path)


def test_open_structure_removes_every_varactor_and_keeps_the_rest():
    text = (".subckt key C0 C1 VSS\nX0 C0 C1 VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25\n"
            "X1 C0 C1 VSS sky130_fd_pr__cap_var_hvt\n+ w=2 l=0.25\nCw0 C0 C1 8.1e-14\n.ends key\n")
    opened = rc.open_structure(text)
    assert "cap_var" not in opened and "Cw0 C0 C1 8.1e-14" in opened and "w=2" not in opened


def test_open_structure_of_a_netlist_without_varactors_fails():
    with pytest.raises(rc.RcError, match="no cap_var"):
        rc.open_structure(".subckt key C0 C1 VSS\nCw0 C0 C1 1f\n.ends key\n")


def test_a_key_without_the_three_ports_fails():
    with pytest.raises(rc.RcError, match="not C0, C1 and VSS"):
        rc.subcircuit_ports(".subckt key C0 C1\n.ends key\n", "key")
    with pytest.raises(rc.RcError, match="not C0, C1 and VSS"):
        rc.subcircuit_ports(".subckt key C0 C0 C1 VSS\n.ends key\n", "key")
    with pytest.raises(rc.RcError, match="continuation"):
        rc.subcircuit_ports("+ w=2\n.subckt key C0 C1 VSS\n.ends key\n", "key")
    with pytest.raises(rc.RcError, match="no subcircuit"):
        rc.subcircuit_ports(".subckt other C0 C1 VSS\n.ends other\n", "key")


def bank_cv(header, folder):
    """The bank_range row's bench on the same extraction: Cp and Q of Y at the gates, well held at 0 and 1.2 V."""
    deck = (ROOT / "benches/bank_cv.sp").read_text()
    deck = deck.replace(".param vcm", f".include {header}\n.include {BANK}\n.param vcm", 1)
    log = kit.run(deck, folder)
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}


def test_cs_range_holds_against_the_bank_range_row(header, tmp_path):
    """Cs = Cp (1 + 1/Q^2) at both ends of the well bias, at 2.45 GHz."""
    if not BANK.is_file():
        pytest.fail(f"{BANK} is missing; make extracted writes it")
    parallel = bank_cv(header, tmp_path / "bank_cv")
    points = rc.measure(header, BANK, "slant_varbank_tk", tmp_path / "rc")
    ends = {point.bias: point.cs for point in rc.at_frequency(points, 2.45e9)}
    cs_range = (ends[0.0] - ends[1.2]) * 1e12
    converted = (parallel["cmax_pf"] * (1 + parallel["q_accumulation"] ** -2)
                 - parallel["cmin_pf"] * (1 + parallel["q_depletion"] ** -2))
    assert cs_range == pytest.approx(converted, rel=0.005)
    assert parallel["delta_pf"] == pytest.approx(parallel["cmax_pf"] - parallel["cmin_pf"], rel=1e-6)


def write_table(path, rows):
    path.write_text("well_v,frequency_ghz,rs_ohm,cs_pf,q\n" + "".join(",".join(map(str, row)) + "\n" for row in rows))
    return path


def test_figures_table_reads_and_picks_the_ends(tmp_path):
    from slant.analysis import varactor_figures as figures
    rows = [(bias, f, 4.0 - bias, 0.9 - 0.5 * bias, 17.0 + bias) for f in (0.1, 2.5, 5, 10) for bias in (1.2, 0.0, 0.6)]
    tables = figures.read_table(write_table(tmp_path / "rc.csv", rows))
    found = figures.row_of(tables[2500000000])
    assert found["rs_low"] == 4.0 and found["q_high"] == pytest.approx(18.2)
    assert found["cs_max"] == pytest.approx(0.9e-12) and found["cs_min"] == pytest.approx(0.3e-12)


@pytest.mark.parametrize("text, match", [(None, "no such table"), ("a,b\n1,2\n", "not a table"),
                                         ("well_v,frequency_ghz,rs_ohm,cs_pf,q\n0,2.5,x,1,1\n", "not numbers"),
                                         ("well_v,frequency_ghz,rs_ohm,cs_pf,q\n0,2.5,1,1,1\n", "four frequencies")])
def test_figures_table_refuses_a_missing_or_garbled_file(tmp_path, text, match):
    from slant.analysis import varactor_figures as figures
    path = tmp_path / "rc.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(rc.RcError, match=match):
        figures.read_table(path)
