import re

import pytest

from slant import kit
from slant.layout.core import TANK_STRAP, vco_core
from slant.netlist import Instance, main
from slant.wiring import Resistor, WiringError, materials, path_ohms, placed, tank_resistors

# the kit takes 2 x 0.045 um off a drawn met4 width at its high corner
MET4_WIDTH = TANK_STRAP - 0.09


@pytest.fixture(scope="module")
def resistors():
    return tank_resistors()


def by_name(resistors):
    return {resistor.name: resistor for resistor in resistors}


def test_kit_values_at_the_high_corner():
    found = materials()
    # parameters_res_high.spice: 0.046 + 0.007 ohm/sq on met4, 3.41 + 3.213 ohm a via3 cut
    assert found["met4"].ohms == pytest.approx(0.053)
    assert found["via3"].ohms == pytest.approx(6.623)
    assert found["met4"].tc1 == pytest.approx(3.424e-3)
    assert found["met4"].narrowing == pytest.approx(0.09)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(WiringError, match="no kit file"):
        materials(tmp_path)


def test_garbled_kit_value_fails(tmp_path):
    folder = tmp_path / "sky130A/libs.tech/combined/continuous"
    folder.mkdir(parents=True)
    (folder / "parameters_res_high.spice").write_text(".param sw_m1_dw = {rm1 * 2}\n")
    (folder / "models_resistors.spice").write_text("+ m1_dw = -0.039u\n")
    with pytest.raises(WiringError, match="cannot read"):
        materials(tmp_path)


def test_trunk_against_hand_calculation(layout, resistors):
    _, plan = vco_core(layout)
    plate, strap, spine = (plan.tank["OUTP"][name] for name in ("plate", "strap", "spine"))
    # the strap from the middle of its top band to the middle of the band at the bank's spine
    length = (plate.y1 - TANK_STRAP / 2) - (spine.y0 + TANK_STRAP / 2)
    assert 100 < length < 120
    assert by_name(resistors)["Rwoutp_strap3"].ohms == pytest.approx(0.053 * length / MET4_WIDTH, rel=1e-4)


def test_each_side_ends_at_its_bank_and_pair(resistors):
    ends = {resistor.end for resistor in resistors}
    assert {"OUTP__bank", "OUTP__pair", "OUTN__bank", "OUTN__pair"} <= ends
    for net in ("OUTP", "OUTN"):
        side = [resistor for resistor in resistors if resistor.start.startswith(net)]
        assert all(resistor.ohms > 0 for resistor in side)
        assert 1 < sum(resistor.ohms for resistor in side) < 4


def test_strap_against_the_kit_resistor(tmp_path, resistors):
    """A second simulation: the strap's R line against the kit's met4 resistor model at two temperatures."""
    strap = by_name(resistors)["Rwoutp_strap3"]
    length = strap.ohms / 0.053 * MET4_WIDTH
    for temperature in (27, 125):
        deck = "\n".join([
            "* strap", kit.header("tt", "high", temperature),
            f"r1 a 0 sky130_fd_pr__res_generic_m4 w={TANK_STRAP:g} l={length:.4f}",
            f"r2 b 0 {strap.ohms:.6g} tc1={strap.tc1} tc2={strap.tc2}",
            "ia 0 a 1", "ib 0 b 1", ".control", "op", "print v(a) v(b)", ".endc", ".end"])
        log = kit.run(deck, tmp_path / str(temperature))
        kit_ohms, line_ohms = (float(value) for value in re.findall(r"v\([ab]\) = (\S+)", log))
        assert line_ohms == pytest.approx(kit_ohms, rel=0.002)


def test_bank_and_pair_move_to_their_strap_ends(resistors):
    instances = [
        Instance("X1", ("OUTP", "VTUNE", "VSS"), "sky130_fd_pr__cap_var_lvt", {}),
        Instance("X2", ("VSS", "OUTN", "OUTP", "VSS"), "sky130_fd_pr__nfet_01v8_lvt", {}),
        Instance("X3", ("OUTP", "VSS"), "sky130_fd_pr__cap_mim_m3_1", {}),
    ]
    moved = {instance.name: instance.nets for instance in placed(instances, resistors)}
    assert moved["X1"] == ("OUTP__bank", "VTUNE", "VSS")
    assert moved["X2"] == ("VSS", "OUTN__pair", "OUTP__pair", "VSS")
    assert moved["X3"] == ("OUTP", "VSS")


def test_missing_strap_end_fails(resistors):
    bank = Instance("X1", ("OUTP", "VTUNE", "VSS"), "sky130_fd_pr__cap_var_lvt", {})
    with pytest.raises(WiringError, match="no strap ends at OUTP__bank"):
        placed([bank], [resistor for resistor in resistors if resistor.end != "OUTP__bank"])


def test_command_places_the_straps(tmp_path):
    body = "\n".join([
        "X0 OUTP VTUNE VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25",
        "X1 OUTN VTUNE VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25",
        "X2 VSS OUTN OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15",
        "X3 VSS OUTP OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15",
        "Cw0 OUTP VSS 1e-15",
    ])
    source = tmp_path / "extracted.spice"
    source.write_text(f".subckt core OUTP OUTN VTUNE VSS\n{body}\n.ends core\n")
    assert main([str(source), str(tmp_path / "merged.spice"), "--tank-wiring"]) == 0
    text = (tmp_path / "merged.spice").read_text()
    assert "X0 OUTP__bank VTUNE VSS" in text and "X2 VSS OUTN__pair OUTP__pair VSS" in text
    assert "Rwoutp_strap1 OUTP OUTP__strap1" in text and "Cw0 OUTP VSS 1e-15" in text


def test_path_against_hand_sum():
    chain = [Resistor("R1", "A", "A1", 1.0, 4e-3, 0.0), Resistor("R2", "A1", "A__bank", 2.0, 0.0, -1e-5),
             Resistor("R3", "A1", "A__pair", 0.5, 0.0, 0.0)]
    assert path_ohms(chain, "A", "A__bank") == pytest.approx(3.0)
    # 98 C above ngspice's 27 C: 1 x (1 + 0.392) + 2 x (1 - 0.09604)
    assert path_ohms(chain, "A", "A__bank", 125) == pytest.approx(1.392 + 2 * (1 - 1e-5 * 98 ** 2))
    assert path_ohms(list(reversed(chain)), "A", "A__pair") == pytest.approx(1.5)
    with pytest.raises(WiringError, match="no strap runs from A to A__nowhere"):
        path_ohms(chain, "A", "A__nowhere")


def test_each_side_at_27_and_125_c(resistors):
    for net in ("OUTP", "OUTN"):
        for kind in ("bank", "pair"):
            cold, hot = (path_ohms(resistors, net, f"{net}__{kind}", temperature) for temperature in (27, 125))
            assert 1 < cold < hot < 1.5 * cold
