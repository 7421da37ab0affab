import math
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from slant import kit
from slant.analysis.substrate import (BIASES, EPSILON_SI, KEYS, OHM_CM, PS2NW, Case, Geometry, SubstrateError,
                                      area_perimeter, conductance_matrix, deck, junction_capacitance,
                                      junction_capacitances, junction_multipliers, junction_parameters, kit_path,
                                      mesh_resistance, read_geometry, read_s21, rectangle_integral, reduced_network,
                                      run_case, substrate_contacts, two_terminal, well_voltage)
from slant.layout.draw import Box
from slant.tech import LAYERS

CASES = Path(__file__).parent / "cases" / "isolation"
TT_NONFET = kit_path("corners", "tt", "nonfet.spice")
PS2NW_MODEL = kit_path("parasitics", PS2NW + ".model.spice")


@pytest.fixture(scope="module")
def keys(isolation_layouts):
    return {name: read_geometry(path) for name, path in isolation_layouts.items()}


# the keys as read from their layout

def test_geometry_of_the_keys(keys):
    for name in KEYS:
        geometry = keys[name]
        assert geometry.source == Box(0.0, 0.0, 20.0, 20.0)
        assert geometry.receiver.x0 - geometry.source.x1 == pytest.approx(50.0)
        assert (geometry.receiver.width, geometry.receiver.height) == (20.0, 20.0)
    assert keys["slant_iso_nwell_tk"].kind == "nwell"
    assert keys["slant_iso_ring_tk"].kind == "ring"
    assert keys["slant_iso_dnw_tk"].kind == "dnw"
    assert keys["slant_iso_nwell_tk"].well == Box(69.82, -0.18, 90.18, 20.18)


def test_missing_and_garbled_layouts_fail(tmp_path):
    with pytest.raises(SubstrateError, match="no such layout"):
        read_geometry(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage")
    with pytest.raises(SubstrateError, match="not a readable layout"):
        read_geometry(garbled)


def test_a_key_with_no_receiver_window_fails(isolation_layouts, tmp_path):
    layout = db.Layout()
    layout.read(str(isolation_layouts["slant_iso_nwell_tk"]))
    top = layout.top_cell()
    shapes = top.shapes(layout.layer(*LAYERS["tap"]))
    kept = db.Region(shapes) - db.Region(db.DBox(69, -1, 91, 21).to_itype(layout.dbu))
    shapes.clear()
    shapes.insert(kept)
    layout.write(str(tmp_path / "no_receiver.gds"))
    with pytest.raises(SubstrateError, match="no receiver window"):
        read_geometry(tmp_path / "no_receiver.gds")


# the closed form

def test_rectangle_integral_of_a_unit_square():
    exact = 4 * (math.log(1 + math.sqrt(2)) + (1 - math.sqrt(2)) / 3)
    assert rectangle_integral((0, 0, 1, 1), (0, 0, 1, 1)) == pytest.approx(exact, rel=1e-12)


def test_rectangle_integral_of_far_rectangles_is_their_areas_over_the_distance():
    assert rectangle_integral((0, 0, 2, 1), (300, 0, 301, 3)) == pytest.approx(2 * 3 / 299.5, rel=1e-4)
    assert rectangle_integral((300, 0, 301, 3), (0, 0, 2, 1)) == pytest.approx(2 * 3 / 299.5, rel=1e-4)


def test_spreading_and_coupling_of_two_windows_against_the_disc_formulas():
    # a disc of the window's area: rho / (4 a); two points 70 um apart: rho / (2 pi d)
    rho = 10 * OHM_CM
    names, g = conductance_matrix({"a": [Box(0, 0, 20, 20)], "b": [Box(70, 0, 90, 20)]}, 10)
    resistance = __import__("numpy").linalg.inv(g)
    disc = rho / (4 * math.sqrt(400 / math.pi))
    assert disc == pytest.approx(2216, abs=1)
    assert resistance[0, 0] == pytest.approx(disc, rel=0.05)
    assert resistance[0, 1] == pytest.approx(rho / (2 * math.pi * 70), rel=0.05)


def test_two_resistivities_scale_every_resistance(keys):
    for name in KEYS:
        contacts = substrate_contacts(keys[name])
        one, two = reduced_network(contacts, 1.0), reduced_network(contacts, 2.0)
        assert one.keys() == two.keys()
        for pair in one:
            assert two[pair] == pytest.approx(2 * one[pair], rel=1e-9)


def test_a_resistivity_must_be_positive(keys):
    with pytest.raises(SubstrateError, match="must be positive"):
        reduced_network(substrate_contacts(keys["slant_iso_nwell_tk"]), 0.0)


def test_closed_form_against_the_mesh(keys):
    geometry = keys["slant_iso_nwell_tk"]
    closed = two_terminal(geometry.source, geometry.well, 10.0)
    meshed = mesh_resistance(geometry.source, geometry.well, 10.0)
    assert abs(closed - meshed) <= 0.2 * meshed, (closed, meshed)


def test_mesh_that_cannot_converge_fails():
    with pytest.raises(SubstrateError, match="did not converge in 3 iterations"):
        mesh_resistance(Box(0, 0, 20, 20), Box(70, 0, 90, 20), 10.0, pitch=5.0, margin=20.0, depth=40.0,
                        iterations=3)


def test_substrate_cut_off_of_the_letter():
    # equation 2: sigma / (2 pi epsilon_Si), about 15 GHz at 10 ohm cm
    from slant.analysis.isolation_figures import cutoff
    assert cutoff(10.0) == pytest.approx(1 / (2 * math.pi * 0.1 * 11.7 * 8.854e-12), rel=1e-6)
    assert 15e9 < cutoff(10.0) < 16e9
    assert cutoff(20.0) == pytest.approx(cutoff(10.0) / 2)


# the kit's junctions

def test_junction_parameters_of_ps2nw_at_tt():
    parameters = junction_parameters(PS2NW_MODEL, junction_multipliers(TT_NONFET))
    assert parameters["cj"] == pytest.approx(9.155e-5 * 1e-12 * 0.98286)
    assert parameters["cjsw"] == pytest.approx(5.822e-10 * 1e-6 * 0.98954)
    assert (parameters["mj"], parameters["pb"]) == (0.4509, 0.5348)


def test_a_model_without_junction_parameters_fails():
    with pytest.raises(SubstrateError, match="no junction parameters cj, mj, pb, cjsw, mjsw, php"):
        junction_parameters(CASES / "ps2nw_no_junction.model.spice", junction_multipliers(TT_NONFET))


def test_a_corner_without_the_multipliers_fails(tmp_path):
    with pytest.raises(SubstrateError, match="no area and perimeter junction multipliers"):
        junction_multipliers(CASES / "nonfet_without_ps2nw.spice")
    with pytest.raises(SubstrateError, match="no such corner file"):
        junction_multipliers(tmp_path / "absent.spice")


def test_nwell_junction_by_hand_and_in_ngspice(tmp_path):
    # a 20 um x 20 um well: 82.1 fF at 0 V and 55.8 fF at 1.2 V at tt
    parameters = junction_parameters(PS2NW_MODEL, junction_multipliers(TT_NONFET))
    well = Box(0, 0, 20, 20)
    area, perimeter = area_perimeter(well)
    hand = {bias: junction_capacitance(parameters, area, perimeter, bias) for bias in (0.0, 1.2)}
    assert hand[0.0] == pytest.approx(82.1e-15, abs=0.05e-15)
    assert hand[1.2] == pytest.approx(55.8e-15, abs=0.05e-15)
    geometry = Geometry("well20", Box(-70, 0, -50, 20), Box(0.18, 0.18, 19.82, 19.82), "n", well, ())
    simulated = junction_capacitances(geometry, tmp_path, (0.0, 1.2))
    for bias in hand:
        assert simulated[bias] == pytest.approx(hand[bias], rel=0.05)


# the bench

def test_s21_at_100_mhz_by_hand(keys, tmp_path):
    # the network's three resistors and the junction between two 50 ohm ports, in complex arithmetic
    geometry = keys["slant_iso_nwell_tk"]
    case = Case("slant_iso_nwell_tk", 10.0, 1.2)
    _, points, _ = run_case(case, geometry, tmp_path / "run")
    network = reduced_network(substrate_contacts(geometry), 10.0)
    parameters = junction_parameters(PS2NW_MODEL, junction_multipliers(TT_NONFET))
    junction = junction_capacitance(parameters, *area_perimeter(geometry.well), 1.2)
    omega = 2 * math.pi * 0.1e9
    z0 = 50.0
    parallel = lambda *impedances: 1 / sum(1 / value for value in impedances)
    receiver = 1 / (1j * omega * junction) + z0
    node = parallel(network["SUB", "VSS"], receiver)
    load = parallel(network["SRC", "VSS"], network["SRC", "SUB"] + node)
    v_source = load / (z0 + load)                                      # per volt of the port's open-circuit 2 V
    v_node = v_source * node / (network["SRC", "SUB"] + node)
    v_receiver = v_node * z0 / receiver
    hand = 20 * math.log10(abs(2 * v_receiver))
    assert -70 < hand < -60
    assert points[0] == pytest.approx(hand, abs=1.0)


def test_biased_well_sits_at_its_bias(keys, tmp_path):
    for name in ("slant_iso_nwell_tk", "slant_iso_dnw_tk"):
        case = Case(name, 10.0, 1.2, name == "slant_iso_dnw_tk")
        well, _, _ = run_case(case, keys[name], tmp_path / name)
        assert well == pytest.approx(1.2, abs=1e-3)


def test_a_well_fed_through_the_port_fails_the_bench(keys, tmp_path):
    # the port at 0 V DC and the bias through a choke and 50 ohm, as a bias tee without its blocking capacitor
    geometry = keys["slant_iso_nwell_tk"]
    case = Case("slant_iso_nwell_tk", 10.0, 1.2)
    text = deck(kit.header("tt", "typ", 27), geometry, case, junction_multipliers(TT_NONFET))
    text = text.replace("vrcv RCV 0 dc 1.2 ", "vrcv RCV 0 dc 0 ")
    feed = "vfeed FEED 0 dc 1.2\nrfeed FEED CHOKE 50\nlfeed CHOKE RCV 1"
    text = text.replace("vvss VSS 0 dc 0", "vvss VSS 0 dc 0\n" + feed)
    log = kit.run(text, tmp_path / "fed")
    with pytest.raises(SubstrateError, match="the well sits at 0.6 V, not at its bias of 1.2 V"):
        well_voltage(log, case)


def test_well_voltage_of_printed_logs():
    case = Case("slant_iso_nwell_tk", 10.0, 0.6)
    assert well_voltage("well_v = 0.6000001\n", case) == pytest.approx(0.6)
    with pytest.raises(SubstrateError, match="not at its bias of 0.6 V"):
        well_voltage("well_v = 0.602\n", case)
    with pytest.raises(SubstrateError, match="printed no operating point"):
        well_voltage("well_v = about half\n", case)
    with pytest.raises(SubstrateError, match="printed no operating point"):
        well_voltage("", case)
    floating = Case("slant_iso_dnw_tk", 10.0)
    assert well_voltage("well_v = 3e-15\n", floating) == pytest.approx(3e-15)


def test_read_s21_refuses_bad_files(tmp_path):
    with pytest.raises(SubstrateError, match="no such data file"):
        read_s21(tmp_path / "absent.txt")
    path = tmp_path / "s21.txt"
    path.write_text("frequency s_1_1 s_1_1\n1e8 0.5 0\n")
    with pytest.raises(SubstrateError, match="no header"):
        read_s21(path)
    path.write_text("frequency s_2_1 s_2_1\n1e8 0.5 zero\n")
    with pytest.raises(SubstrateError, match="line 2 is not numbers"):
        read_s21(path)
    path.write_text("frequency s_2_1 s_2_1\n1e8 0.001 0\n")
    frequency, s21 = read_s21(path)
    assert s21[0] == pytest.approx(-60.0)


def test_cases_cover_every_key_bias_and_resistivity():
    from slant.analysis.substrate import cases
    found = cases()
    assert len(found) == 3 * (3 * len(BIASES) + 1)
    assert sum(1 for case in found if case.bias is None) == 3
    assert all(case.decoupled for case in found if case.cell == "slant_iso_dnw_tk" and case.bias is not None)
    assert replace(found[0], bias=None).label == "deep n-well floating"


def test_substrate_capacitance_sets_the_letters_cut_off(keys):
    # each branch's R and C give sigma / (2 pi epsilon), whatever its geometry
    from slant.analysis.substrate import network_lines
    lines = network_lines(keys["slant_iso_ring_tk"], 10.0)
    values = {line.split()[0]: float(line.split()[3]) for line in lines if line.startswith(("rsub", "csub"))}
    for name in [name for name in values if name.startswith("rsub")]:
        product = values[name] * values["c" + name[1:]]
        assert product == pytest.approx(10.0 * OHM_CM * EPSILON_SI, rel=1e-5)


def test_parasitic_deep_nwell_junctions_equal_the_combined_library(tmp_path):
    # the bench takes ps2dn and pw2dn from the kit's parasitic models; the combined library's subcircuits
    # of the same names must give the same capacitance at tt
    from slant.analysis.substrate import PS2DN, PW2DN, kit_lines
    lines = ["* deep n-well junctions of two model families", kit.header("tt", "typ", 27),
             *kit_lines(junction_multipliers(TT_NONFET))]
    for index, model in enumerate((PS2DN, PW2DN)):
        lines += [f"d{index} 0 n{index} {model} area=400 pj=80", f"vd{index} n{index} 0 dc 0 ac 1",
                  f"x{index} 0 m{index} {model} area=400 perim=80", f"vx{index} m{index} 0 dc 0 ac 1"]
    lines += [".control", "foreach bias 0 1.2", "alter vd0 dc = $bias", "alter vx0 dc = $bias",
              "alter vd1 dc = $bias", "alter vx1 dc = $bias", "ac lin 1 1e6 1e6"]
    lines += [f"print imag(i(vd{index}))/imag(i(vx{index}))" for index in (0, 1)]
    lines += ["end", ".endc", ".end", ""]
    log = kit.run("\n".join(lines), tmp_path)
    ratios = [float(line.split("=")[1]) for line in log.splitlines() if line.startswith("imag(i(vd")]
    assert len(ratios) == 4
    assert all(ratio == pytest.approx(1.0, abs=0.01) for ratio in ratios)


def test_floating_deep_nwell_against_its_junctions_as_capacitors(keys, tmp_path):
    # a second simulation: the three junctions replaced by their capacitance at 0 V from the model's own
    # parameters, over the whole sweep
    from slant.analysis.substrate import PS2DN, PW2DN, junction_lines
    geometry = keys["slant_iso_dnw_tk"]
    case = Case("slant_iso_dnw_tk", 10.0)
    _, _, (frequency, s21) = run_case(case, geometry, tmp_path / "diodes")
    multipliers = junction_multipliers(TT_NONFET)
    parameters = {model: junction_parameters(kit_path("parasitics", model + ".model.spice"), multipliers)
                  for model in (PS2NW, PS2DN, PW2DN)}
    text = deck(kit.header("tt", "typ", 27), geometry, case, multipliers)
    for line in junction_lines(geometry):
        name, first, second, model, area, perimeter = line.split()
        value = junction_capacitance(parameters[model], float(area.split("=")[1]), float(perimeter.split("=")[1]), 0.0)
        text = text.replace(line, f"c{name} {first} {second} {value:.6g}")
    kit.run(text, tmp_path / "capacitors")
    frequency_c, s21_c = read_s21(tmp_path / "capacitors" / "sweep.txt")
    assert list(frequency_c) == list(frequency)
    assert max(abs(s21 - s21_c)) < 0.1


def test_bench_refuses_an_extraction_with_other_ports(monkeypatch, tmp_path, capsys):
    from slant.analysis.substrate import bench, extracted_ports
    netlist = CASES / "extracted_dnw_without_port.spice"
    assert extracted_ports(netlist, "slant_iso_dnw_tk") == ["SRC", "RCV", "VSS"]
    with pytest.raises(SubstrateError, match="no subcircuit slant_iso_nwell_tk"):
        extracted_ports(netlist, "slant_iso_nwell_tk")
    with pytest.raises(SubstrateError, match="no such netlist"):
        extracted_ports(tmp_path / "absent.spice", "slant_iso_dnw_tk")
    assert bench("slant_iso_dnw_tk") == 2
    for name, value in (("SIGNOFF_HEADER", str(tmp_path / "header.spice")), ("SIGNOFF_NETLIST", str(netlist)),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_PROCESS", "tt")):
        monkeypatch.setenv(name, value)
    assert bench("slant_iso_dnw_tk") == 1
    assert "has ports SRC RCV VSS, not SRC RCV DNW VSS" in capsys.readouterr().err
