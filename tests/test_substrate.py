import math
from pathlib import Path

import klayout.db as db
import pytest

from slant import kit
from slant.analysis.substrate import (BIASES, EPSILON_SI, JUNCTIONS, KEYS, OHM_CM, PS2NW, RESISTIVITIES, Case,
                                      SubstrateError, area_perimeter, conductance_matrix, deck, junction_capacitance,
                                      junction_capacitances, junction_multipliers, junction_parameters, kit_path,
                                      mesh_resistance, read_s21, rectangle_integral, reduced_network, run_case,
                                      substrate_contacts, two_terminal, well_voltage)
from slant.checks.inputs import CheckError
from slant.checks.key_geometry import Geometry, read_geometry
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
    dnw = keys["slant_iso_dnw_tk"]
    assert dnw.ntap[0].x0 > dnw.well.x0 and dnw.ntap[1].x1 < dnw.well.x1
    assert dnw.pwell.x0 < dnw.ptap[0].x0 < dnw.receiver.x0
    assert keys["slant_iso_nwell_tk"].ntap is None


def test_missing_and_garbled_layouts_fail(tmp_path):
    with pytest.raises(CheckError, match="no such layout"):
        read_geometry(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage")
    with pytest.raises(CheckError, match="not a readable layout"):
        read_geometry(garbled)
    from slant.analysis.substrate import key_geometry
    with pytest.raises(SubstrateError, match="not a readable layout"):
        key_geometry(garbled)


def test_a_key_with_no_receiver_window_fails(isolation_layouts, tmp_path):
    layout = db.Layout()
    layout.read(str(isolation_layouts["slant_iso_nwell_tk"]))
    top = layout.top_cell()
    shapes = top.shapes(layout.layer(*LAYERS["tap"]))
    kept = db.Region(shapes) - db.Region(db.DBox(69, -1, 91, 21).to_itype(layout.dbu))
    shapes.clear()
    shapes.insert(kept)
    layout.write(str(tmp_path / "no_receiver.gds"))
    with pytest.raises(CheckError, match="no receiver window"):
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
        case = Case(name, 10.0, 1.2, "decoupled" if name == "slant_iso_dnw_tk" else "")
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
    floating = Case("slant_iso_dnw_tk", 10.0, None, "floating")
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


def test_cases_cover_every_key_bias_tie_and_resistivity():
    from slant.analysis.substrate import TIES, cases
    found = cases()
    assert len(found) == 3 * (2 * len(BIASES) + 1 + 3 * len(BIASES))
    assert sum(1 for case in found if case.bias is None) == 3
    for tie in TIES[1:]:
        assert {(case.resistivity, case.bias) for case in found if case.tie == tie} == {
            (resistivity, bias) for resistivity in RESISTIVITIES for bias in BIASES}
    assert len({case.name for case in found}) == len(found)
    assert Case("slant_iso_dnw_tk", 10.0, None, "floating").label == "deep n-well floating"
    assert Case("slant_iso_dnw_tk", 10.0, 1.2, "probe").label == "deep n-well at 1.2 V, 100 pF to VSS through 8.65 nH"


def test_a_case_of_a_tie_its_key_lacks_fails():
    for cell, bias, tie in (("slant_iso_nwell_tk", 1.2, "decoupled"), ("slant_iso_dnw_tk", 1.2, ""),
                            ("slant_iso_dnw_tk", 1.2, "floating"), ("slant_iso_dnw_tk", None, "choke"),
                            ("slant_iso_dnw_tk", 1.2, "bypassed")):
        with pytest.raises(SubstrateError, match="has no case of tie"):
            Case(cell, 10.0, bias, tie)


def test_probe_inductance_of_a_straight_needle_by_hand():
    # 10 mm of 0.25 mm wire: 2 x 1 cm x (ln(2 / 0.0125) - 3/4) nH
    from slant.analysis.substrate import PROBE, wire_inductance
    assert PROBE == pytest.approx(2 * (math.log(160) - 0.75) * 1e-9, rel=1e-12)
    assert PROBE == pytest.approx(8.65e-9, abs=0.01e-9)
    assert wire_inductance(2.0, 0.0125) > 2 * PROBE


def test_substrate_capacitance_sets_the_letters_cut_off(keys):
    # each branch's R and C give sigma / (2 pi epsilon), whatever its geometry
    from slant.analysis.substrate import network_lines
    lines = network_lines(keys["slant_iso_ring_tk"], 10.0, junction_multipliers(TT_NONFET))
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
    geometry = keys["slant_iso_dnw_tk"]
    case = Case("slant_iso_dnw_tk", 10.0, None, "floating")
    _, _, (frequency, s21) = run_case(case, geometry, tmp_path / "diodes")
    multipliers = junction_multipliers(TT_NONFET)
    parameters = {model: junction_parameters(kit_path("parasitics", model + ".model.spice"), multipliers)
                  for model in JUNCTIONS}
    lines = deck(kit.header("tt", "typ", 27), geometry, case, multipliers).split("\n")
    replaced = 0
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) == 6 and words[0].startswith("d") and words[3] in parameters:
            value = junction_capacitance(parameters[words[3]], float(words[4].split("=")[1]),
                                         float(words[5].split("=")[1]), 0.0)
            lines[index] = f"c{words[0]} {words[1]} {words[2]} {value:.6g}"
            replaced += 1
    assert replaced > 100
    kit.run("\n".join(lines), tmp_path / "capacitors")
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


# the wells as plates

SINGLE_NODE = CASES / "single_node_s21.csv"


def single_node_figures():
    import csv
    lines = [line for line in SINGLE_NODE.read_text().splitlines() if not line.startswith("#")]
    found = {}
    for row in csv.DictReader(lines):
        bias = None if row["bias_v"] == "" else float(row["bias_v"])
        found[row["cell"], float(row["resistivity_ohm_cm"]), bias, row["deep_nwell"]] = [
            float(row[name]) for name in ("s21_db_0.1ghz", "s21_db_1ghz", "s21_db_2.4ghz", "s21_db_10ghz")]
    return found


def test_wells_of_no_resistance_give_the_single_node_figures(keys, tmp_path):
    # every sheet at 1 mohm per square, against the figures of the network that held each well as one node
    from concurrent.futures import ThreadPoolExecutor
    from slant.analysis.wells import sheets
    tiny = {well: 1e-3 for well in sheets()}
    committed = single_node_figures()
    assert len(committed) == 30
    chosen = [Case(cell, resistivity, bias, tie or ("floating" if bias is None else ""))
              for cell, resistivity, bias, tie in committed]
    with ThreadPoolExecutor(max_workers=2) as pool:
        done = list(pool.map(lambda case: run_case(case, keys[case.cell], tmp_path / case.name, sheet=tiny)[1],
                             chosen))
    worst = max(abs(a - b) for case, points in zip(chosen, done)
                for a, b in zip(points, committed[case.cell, case.resistivity, case.bias, case.tie]))
    assert worst < 0.1, worst


def test_halving_the_pitch_moves_the_most_sensitive_case_less_than_half_a_db(keys, tmp_path):
    # the deep n-well decoupled at its tie, where the plate's resistance sets S21 above 1 GHz
    from slant.analysis.wells import PITCH
    for resistivity in (1.0, 10.0):
        case = Case("slant_iso_dnw_tk", resistivity, 1.2, "decoupled")
        coarse = run_case(case, keys[case.cell], tmp_path / "coarse" / case.name)[1]
        fine = run_case(case, keys[case.cell], tmp_path / "fine" / case.name, pitch=PITCH / 2)[1]
        assert max(abs(a - b) for a, b in zip(coarse, fine)) < 0.5


def test_a_decoupled_deep_nwell_is_no_longer_an_ideal_node(keys, tmp_path):
    # at 10 GHz, 1.2 V and 10 ohm cm the single node read -95.90 dB
    case = Case("slant_iso_dnw_tk", 10.0, 1.2, "decoupled")
    _, points, _ = run_case(case, keys[case.cell], tmp_path / "run")
    assert -70 < points[-1] < -50


def test_substrate_side_of_the_junction_by_hand(keys):
    # the well's node to VSS, in parallel with the way back through the source and its 50 ohm port
    from slant.analysis.substrate import seen_resistance
    geometry = keys["slant_iso_nwell_tk"]
    network = reduced_network(substrate_contacts(geometry), 10.0)
    parallel = lambda a, b: a * b / (a + b)
    hand = parallel(network["SUB", "VSS"], network["SRC", "SUB"] + parallel(network["SRC", "VSS"], 50.0))
    substrate, well = seen_resistance(geometry, 10.0)
    assert hand == pytest.approx(2217, abs=5)
    assert substrate == pytest.approx(hand, rel=1e-9)
    assert 50.0 < well < 50.1


def test_corner_of_a_first_order_high_pass():
    import numpy as np
    from slant.analysis.substrate import corner_of
    frequency = np.logspace(6, 10, 401)
    ratio = 20 * np.log10(np.abs(1j * frequency / 1e8 / (1 + 1j * frequency / 1e8)))
    assert corner_of(frequency, ratio) == pytest.approx(1e8, rel=0.01)


def test_corner_just_past_the_ends_of_the_sweep():
    from slant.analysis.substrate import corner_of
    assert corner_of([1e6, 1e7, 1e8], [-20.0, -10.0, -2.99]) > 1e7
    with pytest.raises(SubstrateError, match="above the sweep"):
        corner_of([1e6, 1e7, 1e8], [-20.0, -10.0, -3.01])
    with pytest.raises(SubstrateError, match="below the sweep"):
        corner_of([1e6, 1e7, 1e8], [-2.99, -1.0, -0.5])
    assert corner_of([1e6, 1e7, 1e8], [-3.01, -1.0, -0.5]) > 1e6


def test_corner_of_a_garbled_sweep_fails():
    from slant.analysis.substrate import corner_of
    with pytest.raises(SubstrateError, match="rising frequency sweep"):
        corner_of([1e7, 1e6, 1e8], [-20.0, -10.0, -1.0])
    with pytest.raises(SubstrateError, match="rising frequency sweep"):
        corner_of([1e6, 1e7], [-20.0])
    with pytest.raises(SubstrateError, match="rising frequency sweep"):
        corner_of([], [])


def corner_pair(keys, tmp_path, cell, bias, tie=""):
    from slant.analysis.substrate import junction_corner, sweep_corner
    geometry = keys[cell]
    capacitance = junction_capacitances(geometry, tmp_path / "junctions", (bias,))[bias]
    case = Case(cell, 10.0, bias, tie)
    return junction_corner(geometry, 10.0, capacitance), sweep_corner(case, geometry, tmp_path / "sweep")


@pytest.mark.parametrize("cell", ["slant_iso_nwell_tk", "slant_iso_ring_tk"])
@pytest.mark.parametrize("bias", [0.0, 1.2])
def test_junction_corner_against_the_sweep(keys, tmp_path, cell, bias):
    hand, swept = corner_pair(keys, tmp_path, cell, bias)
    assert hand == pytest.approx(swept, rel=0.15)


@pytest.mark.xfail(strict=True, reason="the deep n-well key's junction corner from its resistances, 446 MHz at 0 V "
                   "and 10 ohm cm, against 168 MHz from the sweep: the junctions' substrate side is one node, so "
                   "shorting them by 1 F also shorts the plate across (with the plate at 1 ohm per square the "
                   "sweep gives 479 MHz against 460 MHz)")
def test_deep_nwell_junction_corner_against_the_sweep(keys, tmp_path):
    hand, swept = corner_pair(keys, tmp_path, "slant_iso_dnw_tk", 0.0, "decoupled")
    assert hand == pytest.approx(swept, rel=0.15)


@pytest.mark.xfail(strict=True, reason="the guard-ring key at 20 ohm cm and 1.2 V: 1012 MHz from its resistances "
                   "against 1196 MHz from the sweep, 15.4 % apart; the substrate's capacitance is left out of R")
def test_guard_ring_junction_corner_at_20_ohm_cm_against_the_sweep(keys, tmp_path):
    from slant.analysis.substrate import junction_corner, sweep_corner
    geometry = keys["slant_iso_ring_tk"]
    capacitance = junction_capacitances(geometry, tmp_path / "junctions", (1.2,))[1.2]
    hand = junction_corner(geometry, 20.0, capacitance)
    swept = sweep_corner(Case("slant_iso_ring_tk", 20.0, 1.2), geometry, tmp_path / "sweep")
    assert hand == pytest.approx(swept, rel=0.15)
