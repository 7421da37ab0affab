import math
import os
import re
from pathlib import Path

import pytest

from slant.analysis.wells import Junction, Mesh, MeshError, Plate, sheets
from slant.layout.draw import Box
from slant.tech import WELL_SHEETS

EDGE = 0.01


def strip_resistance(length, width, pitch):
    strip = Box(0, 0, length, width)
    tie, feed = Box(0, 0, EDGE, width), Box(length - EDGE, 0, length, width)
    mesh = Mesh([Plate("s", (strip,), 100.0)], pitch, extra=(tie, feed))
    mesh.tie("s", "T", (tie,))
    return mesh.resistance([("s", (feed,))], {"T"})


def test_strip_against_sheet_times_length_over_width():
    # 100 ohm per square, 100 um by 4 um, tied at one end and fed at the other
    assert strip_resistance(100.0, 4.0, 2.0) == pytest.approx(100.0 * 100.0 / 4.0, rel=0.02)
    assert strip_resistance(100.0, 4.0, 2.0) == pytest.approx(2500.0 * (100.0 - EDGE) / 100.0, rel=1e-6)


def square_series(terms=399):
    # mean of u on the unit square with u'' = -1 and u = 0 on the rim: (64 / pi^6) sum 1 / (m^2 n^2 (m^2 + n^2))
    odd = range(1, terms + 1, 2)
    return 64 / math.pi ** 6 * sum(1 / (m * m * n * n * (m * m + n * n)) for m in odd for n in odd)


@pytest.mark.parametrize("pitch", [2.0, 1.0])
def test_rim_tied_square_fed_over_its_area_against_the_series(pitch):
    side = 26.89
    square = Box(0, 0, side, side)
    rim = (Box(0, 0, side, EDGE), Box(0, side - EDGE, side, side), Box(0, 0, EDGE, side), Box(side - EDGE, 0, side, side))
    mesh = Mesh([Plate("p", (square,), 2200.0)], pitch, extra=rim)
    mesh.tie("p", "T", rim)
    assert square_series() == pytest.approx(0.035144, abs=1e-6)
    assert mesh.resistance([("p", (square,))], {"T"}) == pytest.approx(2200.0 * square_series(), rel=0.05)
    # the disc of the same sheet gives R_sh / (8 pi), the square a little less
    assert 2200.0 * square_series() < 2200.0 / (8 * math.pi)


def test_well_sheets_equal_the_kit_tech_file():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.tech")
    assert path.is_file(), f"{path}: no tech file"
    lines = path.read_text().splitlines()
    for well, layer in (("dnwell", "dnwell"), ("nwell", "nwell"), ("pwell", "rpw")):
        for corner, number in (("typical", 4970), ("high", 5018), ("low", 5066)):
            found = [re.match(rf"\s*resist \({layer}\)/\w+\s+(\d+)", line) for line in lines[number - 1:number + 2]]
            values = [int(match[1]) / 1000 for match in found if match]
            assert values == [WELL_SHEETS[well][corner]], (well, corner)


def test_sheets_of_an_unknown_corner_fail():
    assert sheets("high")["dnwell"] == 2575.0
    with pytest.raises(MeshError, match="typical, high or low"):
        sheets("nokit")


def test_ties_and_joins_that_cover_nothing_fail():
    plate = Plate("p", (Box(0, 0, 10, 10),), 100.0)
    mesh = Mesh([plate], 2.0)
    with pytest.raises(MeshError, match="covers no cell"):
        mesh.tie("p", "T", (Box(20, 20, 30, 30),))
    other = Mesh([plate, Plate("q", (Box(0, 0, 5, 5),), 100.0)], 2.0)
    with pytest.raises(MeshError, match="reaches past"):
        other.join("p", "q", (Box(0, 0, 10, 10),))
    with pytest.raises(MeshError, match="no plate"):
        mesh.tie("absent", "T", (Box(0, 0, 10, 10),))


def test_two_named_nodes_on_one_cell_fail():
    mesh = Mesh([Plate("p", (Box(0, 0, 10, 10),), 100.0)], 2.0)
    mesh.tie("p", "A", (Box(0, 0, 4, 10),))
    with pytest.raises(MeshError, match="joins the nodes"):
        mesh.tie("p", "B", (Box(0, 0, 10, 10),))


def test_a_plate_tied_to_nothing_cannot_be_solved():
    mesh = Mesh([Plate("p", (Box(0, 0, 10, 10),), 100.0)], 2.0)
    with pytest.raises(MeshError, match="reach no node held at 0 V"):
        mesh.resistance([("p", (Box(0, 0, 10, 10),))], {"T"})


def test_bad_plates_and_pitches_fail():
    with pytest.raises(MeshError, match="at least one plate"):
        Mesh([], 1.0)
    with pytest.raises(MeshError, match="pitch must be positive"):
        Mesh([Plate("p", (Box(0, 0, 1, 1),), 1.0)], 0.0)
    with pytest.raises(MeshError, match="finite and not negative"):
        Mesh([Plate("p", (Box(0, 0, 1, 1),), float("nan"))], 1.0)


def test_spread_junction_keeps_its_area_perimeter_and_series_resistance():
    # every cell's diode is the whole junction scaled by its share, so the areas and perimeters add up to the
    # junction's and each diode has the same ratio of perimeter to area
    well = Box(0, 0, 20.36, 20.36)
    window = Box(0.18, 0.18, 20.18, 20.18)
    mesh = Mesh([Plate("nw", (well,), 950.0)], 2.0, extra=(window,))
    mesh.tie("nw", "RCV", (window,))
    junction = Junction("well", "model", "SUB", "nw", (well,), (well,))
    raw = mesh.diodes(junction)
    assert sum(diode[2] for diode in raw) == pytest.approx(20.36 ** 2, rel=1e-9)
    assert sum(diode[3] for diode in raw) == pytest.approx(4 * 20.36, rel=1e-9)
    lines = [line.split() for line in mesh.lines([junction], {"model": (1.0, 0.5)}) if line.startswith("d")]
    areas = [float(words[4].split("=")[1]) for words in lines]
    perimeters = [float(words[5].split("=")[1]) for words in lines]
    assert sum(areas) == pytest.approx(20.36 ** 2, rel=1e-5)
    assert sum(perimeters) == pytest.approx(4 * 20.36, rel=1e-5)
    assert all(p / a == pytest.approx(4 / 20.36, rel=1e-4) for a, p in zip(areas, perimeters))
    with pytest.raises(MeshError, match="no capacitance densities"):
        mesh.lines([junction], {})
