from statistics import pstdev, mean

import pytest

from conftest import ROOT
from slant import kit
from slant.checks.imbalance import CheckError, deck, figure, judge, main, model_path, row, terminal_capacitors, with_vm
from test_merged_netlist import bank_deck, extraction, figures, merged_body, varactors

CAPACITORS = {"c0": 0.15e-15, "c1": 0.15e-15}


def test_kit_terminal_capacitors():
    assert terminal_capacitors() == pytest.approx(CAPACITORS)


def test_bank_takes_vm_and_its_terminal_capacitors():
    text = ("X1 OUTP VTUNE VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 m=170\n"
            "X2 VSS OUTP OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=12 mult=12\n"
            "Cw0 OUTP VSS 1e-15")
    changed = with_vm(text, CAPACITORS).split("\n")
    assert changed[0] == "X1 OUTP VTUNE VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=170"
    assert changed[1] == "CX1_c0 OUTP VSS 2.535e-14"
    assert changed[2] == "CX1_c1 VTUNE VSS 2.535e-14"
    assert changed[3:] == text.split("\n")[1:]


def test_model_without_terminal_capacitors_fails(tmp_path):
    text = model_path().read_text()
    path = tmp_path / "cap_var_lvt.model.spice"
    path.write_text("\n".join(line for line in text.split("\n") if not line.lower().startswith("c")))
    with pytest.raises(CheckError, match="no fixed capacitors"):
        terminal_capacitors(path)
    with pytest.raises(CheckError, match="no cap_var_lvt model"):
        terminal_capacitors(tmp_path / "absent.spice")


def test_two_banks_on_their_own_nets_are_taken():
    text = ("X0 OUTN__bank VTUNE VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 m=170\n"
            "X1 OUTP__bank VTUNE VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 m=170")
    assert with_vm(text, CAPACITORS).count("vm=170") == 2


def test_split_bank_is_refused():
    text = ("X1_1 OUTP VTUNE VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 m=85\n"
            "X1_2 OUTP VTUNE VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 m=85")
    with pytest.raises(CheckError, match="split into groups"):
        with_vm(text, CAPACITORS)


@pytest.mark.parametrize("vtune", [0.0, 0.6, 1.2])
def test_deck_at_each_vtune(tmp_path, vtune):
    corner = {"process": "tt", "temp": 27, "vdd": 1.2}
    text = deck(tmp_path / "core.spice", corner, 3, vtune, root=ROOT)
    assert text.count(f".param vtune={vtune:g}\n") == 1 and text.count(".param vtune=") == 1
    assert ".option seed=3" in text and "MC_MM_SWITCH=1" in text


def test_deck_without_one_vtune_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/osc.sp").write_text("* osc\n.param iref=100u\n.end\n")
    with pytest.raises(CheckError, match="0 times"):
        deck(tmp_path / "core.spice", {"process": "tt", "temp": 27, "vdd": 1.2}, 1, 0.0, root=tmp_path)


def test_netlist_without_bank_fails():
    with pytest.raises(CheckError, match="no merged cap_var_lvt"):
        with_vm("X2 D G S B sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=12", CAPACITORS)


def test_vm_bank_keeps_cs_q_and_mismatch_spread(tmp_path):
    """The form that this check runs, against repeated fingers: the second simulation of its figures."""
    repeated = varactors(20)
    body = with_vm(merged_body(extraction(repeated)), CAPACITORS)
    nominal, spread = {}, {}
    for form, text in (("repeated", repeated), ("vm", body)):
        log = kit.run(bank_deck(text, 1, 0.0), tmp_path / f"{form}_nominal")
        nominal[form] = (figures(log, "cs")[0], figures(log, "q")[0])
        values = figures(kit.run(bank_deck(text, 60, 0.0, mismatch=True, seed=7), tmp_path / form), "cs")
        assert len(values) == 60
        spread[form] = pstdev(values) / mean(values)
    assert nominal["vm"][0] == pytest.approx(nominal["repeated"][0], rel=0.005)
    assert nominal["vm"][1] == pytest.approx(nominal["repeated"][1], rel=0.005)
    assert spread["vm"] == pytest.approx(spread["repeated"], rel=0.2)


@pytest.mark.parametrize("values, sample", [([0.5, 1.9, 0.2], 2), ([1.9, 0.2, 0.5], 1), ([0.2, 0.5, 1.9], 3)])
def test_worst_sample_in_either_order(values, sample):
    worst, line = judge(values, 2.0, 0.6)
    assert worst == 1.9
    assert line.startswith("PASS imbalance at") and f"at sample {sample};" in line and "VTUNE 0.6 V" in line


def test_sample_just_past_the_limit_fails():
    worst, line = judge([1.0, 2.001, 0.3], 2.0, 0.0)
    assert worst == 2.001 and line.startswith("FAIL") and "1 over" in line
    assert judge([1.0, 2.0], 2.0, 0.0)[1].startswith("PASS")


def test_no_sample_fails():
    with pytest.raises(CheckError):
        judge([], 2.0, 0.0)


@pytest.mark.parametrize("log", ["", "imbalance_pct = nan\n", "imbalance_pct = 1.0\nimbalance_pct = 2.0\n",
                                 "imbalance_pct = 1,5\n"])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(CheckError):
        figure(log)


def test_figure_is_a_magnitude():
    assert figure("imbalance_pct = -1.5E-01\n") == pytest.approx(0.15)


def test_row_from_the_limits():
    spec, corner = row(ROOT / "signoff/vco.limits.toml")
    assert spec["max"] == 2 and spec["samples"] == 40 and corner["name"] == "tt"


@pytest.mark.parametrize("text", ["kind = [", "kind = 'analog'\n"])
def test_garbled_or_rowless_limits_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CheckError):
        row(path)


def test_missing_inputs_fail(tmp_path, capsys):
    assert main([str(tmp_path / "absent.toml"), str(tmp_path / "absent.spice")]) == 1
    assert main([str(ROOT / "signoff/vco.limits.toml"), str(tmp_path / "absent.spice")]) == 1
    assert capsys.readouterr().out.count("FAIL") == 2
