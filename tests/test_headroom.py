"""The current source's headroom, on a run of the pushing bench and on small decks of known values."""

import pytest

from conftest import ROOT
from slant.measure import headroom as hr

CASE = ROOT / "tests/cases/headroom/ss_cold_vtune_0.6"
NETS = ("ct", "iref", "vdd")

# two current-source halves and a diode, as a deck names them
DECK = """* two halves of a current source and its diode
.subckt core vdd ct iref
x1 ct iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1
x2 ct iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1
x3 iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1
.ends
xdut vdd ct iref core
.end
"""
COLUMNS = ("m.xdut.x1.msky130_fd_", "m.xdut.x2.msky130_fd_", "m.xdut.x3.msky130_fd_")


def show(columns, vdsat, extra=""):
    rows = [" BSIM4v5: Berkeley Short Channel IGFET Model-4",
            "     device " + " ".join(columns),
            "      model " + " ".join("xdut.x:plowvt_model" for _ in columns),
            "      vdsat " + " ".join(f"{value:g}" for value in vdsat)]
    return "\n".join(rows) + extra + "\n\n"


def folder(tmp_path, deck=DECK, log=None, vsd="vsd_v = 4.5e-01\n"):
    where = tmp_path / "run"
    where.mkdir()
    (where / "run.sp").write_text(deck)
    text = vsd + (show(COLUMNS, (0.12, 0.14, 0.13)) if log is None else log)
    (where / "run.log").write_text(text)
    return where


def run(where, capsys):
    code = hr.main([str(where), "--drain", "ct", "--gate", "iref", "--source", "vdd"])
    out, err = capsys.readouterr()
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.split("\n") if " = " in line}
    return code, figures, out + err


# the run at ss_cold, VTUNE 0.6 V and the lower supply of 1.09 V

def test_case_gives_headroom_of_the_source(capsys):
    code, figures, text = run(CASE, capsys)
    assert code == 0, text
    assert figures["vdsat_v"] == pytest.approx(0.131383, abs=1e-6)
    assert figures["headroom_v"] == pytest.approx(0.45116 - 0.131383, abs=1e-5)
    assert "xdut.x10 (sky130_fd_pr__pfet_01v8_lvt" in text


def test_case_headroom_against_hand_calculation():
    """The source's VSG less its threshold, from the same operating point, is its square-law saturation voltage."""
    log = (CASE / "run.log").read_text()
    source = hr.show_tables(log)["m.xdut.x10.msky130_fd"]
    vsd = hr.printed(log, "vsd_v")
    by_hand = vsd - (source["vgs"] - source["vth"])
    assert by_hand == pytest.approx(0.45116 - (0.810666 - 0.688594), abs=1e-5)
    _, vdsat, device, _ = hr.measure(CASE, *NETS)
    assert device.name == "xdut.x10"
    # BSIM4 adds about two thermal voltages of the channel to the square law; a factor of 2 or a swapped sense
    # (vdsat less vsd) would be 0.1 V or more away
    assert vsd - vdsat == pytest.approx(by_hand, abs=0.03)
    assert vdsat == pytest.approx(source["vgs"] - source["vth"], abs=0.03)


# the greatest saturation voltage of the source's halves is kept, whichever column comes first

@pytest.mark.parametrize("vdsat, greatest", [((0.12, 0.16, 0.30), 0.16), ((0.16, 0.12, 0.30), 0.16)],
                         ids=["second", "first"])
def test_greatest_saturation_of_the_halves(tmp_path, capsys, vdsat, greatest):
    code, figures, text = run(folder(tmp_path, log=show(COLUMNS, vdsat)), capsys)
    assert code == 0, text
    assert figures["vdsat_v"] == pytest.approx(greatest)
    assert figures["headroom_v"] == pytest.approx(0.45 - greatest)


def test_source_in_triode_gives_negative_headroom(tmp_path, capsys):
    code, figures, text = run(folder(tmp_path, vsd="vsd_v = 1.0e-01\n"), capsys)
    assert code == 0, text
    assert figures["headroom_v"] == pytest.approx(0.1 - 0.14)


def test_drain_and_source_either_way_round(tmp_path, capsys):
    deck = DECK.replace("x2 ct iref vdd vdd", "x2 vdd iref ct vdd")
    code, figures, text = run(folder(tmp_path, deck=deck), capsys)
    assert code == 0, text
    assert figures["vdsat_v"] == pytest.approx(0.14)


# inputs that cannot give the headroom fail

def test_missing_log_fails(tmp_path, capsys):
    where = folder(tmp_path)
    (where / "run.log").unlink()
    code, _, text = run(where, capsys)
    assert code == 1 and "run.log" in text


def test_missing_deck_fails(tmp_path, capsys):
    where = folder(tmp_path)
    (where / "run.sp").unlink()
    code, _, text = run(where, capsys)
    assert code == 1 and "no such netlist" in text


@pytest.mark.parametrize("vsd, says", [("", "prints no vsd_v"), ("vsd_v = 0.45\nvsd_v = 0.46\n", "2 times")],
                         ids=["missing", "twice"])
def test_vsd_missing_or_twice_fails(tmp_path, capsys, vsd, says):
    code, _, text = run(folder(tmp_path, vsd=vsd), capsys)
    assert code == 1 and says in text


def test_no_show_table_fails(tmp_path, capsys):
    code, _, text = run(folder(tmp_path, log="Note: Simulation executed from .control section\n"), capsys)
    assert code == 1 and "no show table" in text


@pytest.mark.parametrize("extra", ["\n        vgs 0.8 0.8", "\n        vgs 0.8 0.8 nan?"], ids=["short", "garbled"])
def test_garbled_show_row_fails(tmp_path, capsys, extra):
    code, _, text = run(folder(tmp_path, log=show(COLUMNS, (0.12, 0.14, 0.13), extra)), capsys)
    assert code == 1 and "not a row of the show table" in text


def test_no_source_on_those_nets_fails(tmp_path, capsys):
    code = hr.main([str(folder(tmp_path)), "--drain", "ct", "--gate", "vbias", "--source", "vdd"])
    assert code == 1 and "no transistor has its gate on vbias" in capsys.readouterr().err


def test_source_missing_from_show_table_fails(tmp_path, capsys):
    log = show(COLUMNS[::2], (0.12, 0.13))
    code, _, text = run(folder(tmp_path, log=log), capsys)
    assert code == 1 and "no column for xdut.x2" in text


def test_column_cut_short_of_two_devices_fails(tmp_path, capsys):
    deck = DECK.replace("x2 ct iref", "x10 ct iref").replace("x3 iref", "x1000 iref")
    log = show(("m.xdut.x1", "m.xdut.x10.msky130_fd", "m.xdut.x1000.msky130"), (0.12, 0.14, 0.13))
    code, _, text = run(folder(tmp_path, deck=deck, log=log), capsys)
    assert code == 1 and "may belong to any of" in text


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert hr.main(["--drain", "ct", "--gate", "iref", "--source", "vdd"]) == 2

