import re
from statistics import mean, pstdev

import pytest

from conftest import ROOT
from slant import kit
from slant.netlist import NetlistError, convert, groups, main, merge, number, read, split_banks, write

FREQUENCY = 2.45e9


def extraction(body, ports="C0 C1 VSS", name="key"):
    return f"* {name}, extracted by Magic\n.subckt {name} {ports}\n{body}\n.ends {name}\n"


def varactors(count, c0="C0", c1="C1"):
    return "\n".join(f"X{index} {c0} {c1} VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25" for index in range(count))


def merged_body(text):
    """The instance and element lines of a netlist, without its subckt frame."""
    lines = write(*(lambda extracted: (extracted, merge(extracted)))(read(text))).split("\n")
    return "\n".join(line for line in lines if line and not line.startswith(("*", ".subckt", ".ends")))


def test_fingers_merge_with_source_and_drain_swapped():
    body = "\n".join([
        "X0 VSS G OUT VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=2 ps=6 w=5 l=0.15",
        "X1 OUT G VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=3 pd=8 as=1 ps=4 w=5 l=0.15",
        "Cw0 OUT VSS 1e-15",
    ])
    extracted = read(extraction(body, "OUT G VSS"))
    merged = merge(extracted)
    assert len(merged) == 1
    device = merged[0]
    assert device.nets == ("VSS", "G", "OUT", "VSS")
    assert device.params["m"] == 2 and device.params["mult"] == 2
    # X1 turned round: its drain area (3) is on VSS's side, the source side of X0
    assert device.params["ad"] == pytest.approx((1 + 1) / 2)
    assert device.params["as"] == pytest.approx((2 + 3) / 2)
    assert "Cw0 OUT VSS 1e-15" in write(extracted, merged)


@pytest.mark.parametrize("first, second", [("w=5 l=0.15", "w=4 l=0.15"), ("w=4 l=0.15", "w=5 l=0.15"),
                                           ("w=5 l=0.15", "w=5 l=0.2")])
def test_unequal_fingers_stay_apart(first, second):
    body = (f"X0 D G VSS VSS sky130_fd_pr__nfet_01v8_lvt {first}\n"
            f"X1 D G VSS VSS sky130_fd_pr__nfet_01v8_lvt {second}")
    assert len(merge(read(extraction(body, "D G VSS")))) == 2


def test_gate_on_another_net_stays_apart():
    body = ("X0 D G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15\n"
            "X1 D H VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15")
    assert len(merge(read(extraction(body, "D G H VSS")))) == 2


def test_varactors_take_m_alone():
    merged = merge(read(extraction(varactors(170))))
    assert len(merged) == 1
    assert merged[0].params == {"w": 2.0, "l": 0.25, "m": 170}


def test_mim_takes_mult():
    body = "X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10\nX1 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=10 l=10"
    merged = merge(read(extraction(body, "TOP BOT")))
    # a MIM is polar, so a turned plate is another device
    assert len(merged) == 2
    body = "X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10\nX1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10"
    assert merge(read(extraction(body, "TOP BOT")))[0].params["mult"] == 2


@pytest.mark.parametrize("text, value", [("1.97752k", 1977.52), ("2.3f", 2.3e-15), ("4meg", 4e6), ("5M", 5e-3),
                                         ("-1.5e-3", -1.5e-3), ("0.75", 0.75), ("10u", 1e-5)])
def test_numbers_with_scale(text, value):
    assert number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["k", "1.5x", "1..5", "", "1e", "two"])
def test_garbled_number_fails(text):
    with pytest.raises(NetlistError):
        number(text)


def test_magic_area_with_scale_merges():
    body = ("X0 D G VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.5 pd=10.3 as=35.95 ps=1.97752k w=10 l=1\n"
            "X1 D G VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.5 pd=10.3 as=0.05 ps=2.48k w=10 l=1")
    (device,) = merge(read(extraction(body, "D G VSS")))
    assert device.params["ps"] == pytest.approx((1977.52 + 2480) / 2)
    assert device.params["as"] == pytest.approx(18.0)


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit"),
    (".subckt key A\nX0 A A A sky130_fd_pr__cap_var_lvt w=2 l=0.25\n", "no .ends"),
    (extraction("X0 C0 C1 VSS sky130_fd_pr__cap_var_lvt w=two l=0.25"), "no numeric parameter"),
    (extraction("X0 C0 C1 VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 m=4"), "already multiplied"),
    (extraction("X0 sky130_fd_pr__cap_var_lvt"), "not an instance line"),
    (extraction("Cw0 C0 VSS"), "unexpected line"),
    (extraction("La C0 C1 1n"), "unexpected line"),
    (extraction("Cw0 C0 VSS 1e-15"), "holds no device"),
    (extraction("X0 C0 C1 VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25") * 2, "second subcircuit"),
    (extraction("X0 D G VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15", "D G VSS"), "needs d g s b"),
])
def test_garbled_extraction_fails(text, message):
    with pytest.raises(NetlistError, match=message):
        merge(read(text))


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.spice"), str(tmp_path / "merged.spice")]) == 1
    assert "absent.spice" in capsys.readouterr().err
    assert not (tmp_path / "merged.spice").exists()


def test_command_writes_merged_netlist(tmp_path):
    source = tmp_path / "key.spice"
    source.write_text(extraction(varactors(4) + "\nCw0 C0 VSS 2e-15"))
    convert(source, tmp_path / "out" / "key.spice")
    text = (tmp_path / "out" / "key.spice").read_text()
    assert "merged by slant/netlist.py" in text
    assert "4 instances merged into 1" in text and "Cw0 C0 VSS 2e-15" in text


# banks split into groups

@pytest.mark.parametrize("count, number, sizes", [
    (170, 10, [17] * 10), (170, 7, [25, 25] + [24] * 5), (170, 1, [170]), (1, 10, [1]), (3, 5, [1, 1, 1])])
def test_groups_add_up_to_the_fingers(count, number, sizes):
    assert groups(count, number) == sizes
    assert sum(sizes) == count


@pytest.mark.parametrize("count, number", [(0, 10), (170, 0)])
def test_no_groups_fails(count, number):
    with pytest.raises(NetlistError):
        groups(count, number)


def split_lines(text, number):
    return [instance.line() for instance in split_banks(merge(read(text)), number)]


@pytest.mark.parametrize("number, sizes", [(10, [17] * 10), (7, [25, 25, 24, 24, 24, 24, 24])])
def test_bank_split_into_instances_whose_m_add_up(number, sizes):
    body = varactors(170) + "\nX900 D G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15\n" \
        "X901 D G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15"
    lines = split_lines(extraction(body, "C0 C1 D G VSS"), number)
    banks = [line for line in lines if "cap_var_lvt" in line]
    assert [int(re.search(r"\bm=(\d+)", line)[1]) for line in banks] == sizes
    assert all(line.split()[1:4] == ["C0", "C1", "VSS"] for line in banks)
    assert len({line.split()[0] for line in banks}) == number
    # the MOS fingers stay one instance with mult
    assert [line for line in lines if "nfet" in line][0].endswith("m=2 mult=2")


def test_bank_of_one_finger_stays_one_instance():
    assert split_lines(extraction(varactors(1)), 10) == ["X0 C0 C1 VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25"]


def test_one_group_keeps_the_merged_bank():
    assert split_lines(extraction(varactors(170)), 1) == ["X0 C0 C1 VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 m=170"]


def test_garbled_varactor_fails_in_a_split(tmp_path, capsys):
    source = tmp_path / "key.spice"
    source.write_text(extraction(varactors(3) + "\nX9 C0 C1 VSS sky130_fd_pr__cap_var_lvt w=2 l=0.2.5"))
    assert main([str(source), str(tmp_path / "split.spice"), "--bank-groups", "2"]) == 1
    assert "no numeric parameter" in capsys.readouterr().err
    assert not (tmp_path / "split.spice").exists()


@pytest.mark.parametrize("value", ["0", "ten", "-3"])
def test_group_count_must_be_a_whole_number(tmp_path, value):
    source = tmp_path / "key.spice"
    source.write_text(extraction(varactors(4)))
    assert main([str(source), str(tmp_path / "split.spice"), "--bank-groups", value]) == 2


def test_group_count_missing_fails(tmp_path):
    assert main([str(tmp_path / "key.spice"), str(tmp_path / "split.spice"), "--bank-groups"]) == 2


# simulation against repeated instances

def bank_deck(body, copies, vtune, mismatch=False, seed=1):
    header = kit.header("tt", "typ", 27)
    if mismatch:
        header = header.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1") + f"\n.option seed={seed}"
    lines = ["* bank against its merged netlist", header, f".param vtune={vtune}"]
    lines += [re.sub(r"\bC0\b", f"c0_{copy}", body).replace("X", f"X{copy}_") for copy in range(copies)]
    lines += [f"vg{copy} c0_{copy} 0 dc 0.75 ac 1" for copy in range(copies)]
    lines += ["vw C1 0 dc {vtune}", "vss VSS 0 0", ".control", f"ac lin 1 {FREQUENCY} {FREQUENCY}"]
    for copy in range(copies):
        lines += [f"let z = 1 / (-i(vg{copy}))",
                  f"let cs = -1 / (2 * pi * {FREQUENCY} * imag(z))",
                  "let q = abs(imag(z) / real(z))",
                  f'echo "cs{copy} = $&cs"', f'echo "q{copy} = $&q"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def figures(log, name):
    found = dict(re.findall(rf"^({name}\d+) = ([-+\d.eE]+)\s*$", log, re.M))
    return [float(value) for _, value in sorted(found.items(), key=lambda item: int(item[0][len(name):]))]


@pytest.mark.parametrize("vtune", [0.0, 1.2])
def test_merged_bank_keeps_cs_and_q(tmp_path, vtune):
    repeated = varactors(170)
    merged = merged_body(extraction(repeated))
    runs = {}
    for form, body in (("repeated", repeated), ("merged", merged)):
        log = kit.run(bank_deck(body, 1, vtune), tmp_path / form)
        runs[form] = (figures(log, "cs")[0], figures(log, "q")[0])
    (cs_repeated, q_repeated), (cs_merged, q_merged) = runs["repeated"], runs["merged"]
    assert cs_repeated > 0.2e-12 and q_repeated > 3
    assert cs_merged == pytest.approx(cs_repeated, rel=0.005)
    assert q_merged == pytest.approx(q_repeated, rel=0.005)


@pytest.mark.parametrize("number", [5, 10])
@pytest.mark.parametrize("vtune", [0.0, 1.2])
def test_split_bank_keeps_cs_and_q(tmp_path, vtune, number):
    merged = merged_body(extraction(varactors(170)))
    split = "\n".join(split_lines(extraction(varactors(170)), number))
    assert split.count(f"m={170 // number}") == number
    runs = {}
    for form, body in (("merged", merged), ("split", split)):
        log = kit.run(bank_deck(body, 1, vtune), tmp_path / form)
        runs[form] = (figures(log, "cs")[0], figures(log, "q")[0])
    assert runs["merged"][0] > 0.2e-12
    assert runs["split"][0] == pytest.approx(runs["merged"][0], rel=0.005)
    assert runs["split"][1] == pytest.approx(runs["merged"][1], rel=0.005)


def spread(values):
    return pstdev(values) / mean(values)


@pytest.mark.xfail(strict=True, reason="signoff counts only m as a multiplier and refuses vm (it printed 'is cap_var_lvt W=340 "
                   "L=0.25 in the schematic and W=2 L=0.25 in the layout'), and m repeats one mismatch draw for every "
                   "finger, so the merged bank's Cs spread is about sqrt(20) times that of 20 repeated fingers")
def test_merged_bank_keeps_mismatch_spread(tmp_path):
    repeated = varactors(20)
    merged = merged_body(extraction(repeated))
    spreads = {}
    for form, body in (("repeated", repeated), ("merged", merged)):
        log = kit.run(bank_deck(body, 60, 0.0, mismatch=True, seed=7), tmp_path / form)
        values = figures(log, "cs")
        assert len(values) == 60
        spreads[form] = spread(values)
    assert spreads["repeated"] > 0
    assert spreads["merged"] == pytest.approx(spreads["repeated"], rel=0.2)


def pair_deck(body, copies, seed):
    header = kit.header("tt", "typ", 27).replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1") + f"\n.option seed={seed}"
    lines = ["* fingers against their merged device", header]
    lines += [re.sub(r"\bD\b", f"d_{copy}", body).replace("X", f"X{copy}_") for copy in range(copies)]
    lines += [f"vd{copy} d_{copy} 0 0.6" for copy in range(copies)]
    lines += ["vg G 0 0.6", "vss VSS 0 0", ".control", "op"]
    lines += [f'let id = -i(vd{copy})\necho "id{copy} = $&id"' for copy in range(copies)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_merged_fingers_keep_mismatch_spread(tmp_path):
    repeated = "\n".join(f"X{index} D G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15" for index in range(8))
    merged = merged_body(extraction(repeated, "D G VSS"))
    assert "m=8 mult=8" in merged
    spreads, currents = {}, {}
    for form, body in (("repeated", repeated), ("merged", merged)):
        log = kit.run(pair_deck(body, 200, seed=3), tmp_path / form)
        values = figures(log, "id")
        assert len(values) == 200
        spreads[form], currents[form] = spread(values), mean(values)
    assert currents["merged"] == pytest.approx(currents["repeated"], rel=0.01)
    assert spreads["repeated"] > 0
    assert spreads["merged"] == pytest.approx(spreads["repeated"], rel=0.2)


def core_deck(netlist):
    lines = ["* core against its merged netlist", kit.header("tt", "typ", 27, 1.2),
             f".include {netlist}", f".include {ROOT / 'cells/slant_spiral.spice'}",
             "xdut vdd vss vtune iref outp outn ct slant_vco_core", "xcoil outp outn ct vss slant_spiral",
             "vdd vdd 0 {vdd}", "vss vss 0 0", "vt vtune 0 0.6", "iref iref 0 100u",
             "iac vss outp dc 0 ac 1u", ".control", "op",
             'let supply = -i(vdd)', 'echo "supply0 = $&supply"', 'let ct = v(ct)', 'echo "ct0 = $&ct"',
             f"ac lin 1 {FREQUENCY} {FREQUENCY}", "let zin = abs(v(outp) - v(outn)) / 1u",
             'echo "zin0 = $&zin"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_merged_core_keeps_bias_and_tank(tmp_path):
    """The core's own extraction, as `make merged` leaves it, against its merged netlist without the straps."""
    extracted = ROOT / "build/extracted/slant_vco_core.spice"
    assert extracted.is_file(), f"{extracted} is missing: run make merged first"
    convert(extracted, tmp_path / "merged.spice")
    results = {}
    for form, path in (("extracted", extracted), ("merged", tmp_path / "merged.spice")):
        log = kit.run(core_deck(path), tmp_path / form)
        results[form] = {name: figures(log, name)[0] for name in ("supply", "ct", "zin")}
    extracted, merged = results["extracted"], results["merged"]
    assert 1.5e-3 < extracted["supply"] < 3e-3
    for name in ("supply", "ct", "zin"):
        assert merged[name] == pytest.approx(extracted[name], rel=0.005), name
