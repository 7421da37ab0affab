import klayout.db as db
import pytest

from slant.checks.spiral import CheckError, findings, main
from slant.keys import SPIRAL
from slant.layout.draw import Box, new_layout
from slant.layout.spiral import plan
from slant.layout.testkeys import spiral_test_key
from slant.sizes import SpiralSizes
from slant.tech import LAYERS

BUILT = plan(SpiralSizes(**SPIRAL))
OUTER, SECOND = BUILT.rings[0], BUILT.rings[1]


def key(tmp_path, change=None):
    layout = new_layout()
    top, _ = spiral_test_key(layout)
    if change:
        change(top)
    path = tmp_path / "key.gds"
    layout.write(str(path))
    return path


def shapes_of(top, layer):
    return top.cell.shapes(top.layer(layer))


def test_clean_key_passes(tmp_path):
    assert findings(key(tmp_path)) == ("slant_spiral_tk", [])
    assert main([str(key(tmp_path))]) == 0


def test_closed_shield_loop_fails(tmp_path):
    def close(top):
        half = BUILT.outer + 5.0
        top.rect("li", Box(-half, -half + 1.0, -half + 2.0, -half + 3.0))
    cell, wrong = findings(key(tmp_path, close))
    assert any("hole" in line for line in wrong)


def test_swapped_terminals_fail(tmp_path):
    def swap(top):
        first, second = top.layer("inductor.term1"), top.layer("inductor.term2")
        top.cell.swap(first, second)
    cell, wrong = findings(key(tmp_path, swap))
    assert "the OUTP terminal lies on the lead of OUTN" in wrong
    assert "the OUTN terminal lies on the lead of OUTP" in wrong


def test_shorted_turn_fails(tmp_path):
    def bridge(top):
        top.rect("met5", Box(-OUTER.outer + 1.0, -5.0, -SECOND.inner - 1.0, 5.0))
    cell, wrong = findings(key(tmp_path, bridge))
    assert any("shorted turn" in line for line in wrong)


def test_turns_shorted_under_the_coil_fail(tmp_path):
    def bridge(top):
        for ring in (OUTER, SECOND):
            end = Box(-ring.outer + 1.0, -3.0, -ring.inner - 1.0, 3.0)
            top.cuts("via4", end.grow(-0.31), 0.8, 0.8)
        top.rect("met4", Box(-OUTER.outer + 1.0, -3.0, -SECOND.inner - 1.0, 3.0))
    cell, wrong = findings(key(tmp_path, bridge))
    assert any("shorted turn" in line for line in wrong)


def test_open_turn_fails(tmp_path):
    def cut(top):
        region = db.Region(shapes_of(top, "met5"))
        gap = db.Region(db.Box(round((-SECOND.outer - 0.5) * 1000), -2000, round((-SECOND.inner + 0.5) * 1000), 2000))
        shapes_of(top, "met5").clear()
        shapes_of(top, "met5").insert(region - gap)
    cell, wrong = findings(key(tmp_path, cut))
    assert any("not joined to OUTP" in line for line in wrong)


def test_floating_shield_piece_fails(tmp_path):
    cell, wrong = findings(key(tmp_path, lambda top: top.rect("li", Box(-1.0, -1.0, 1.0, 1.0))))
    assert any("not on VSS" in line for line in wrong)


def test_leads_joined_outside_the_coil_fail(tmp_path):
    def join(top):
        top.rect("met5", Box(-BUILT.lead_x, -BUILT.lead_end, BUILT.lead_x, -BUILT.lead_end + 2.0))
    cell, wrong = findings(key(tmp_path, join))
    assert "OUTN and OUTP are joined outside the coil" in wrong


def test_missing_label_fails(tmp_path):
    def unlabel(top):
        index = top.layout.layer(*LAYERS["met5.label"])
        top.cell.shapes(index).clear()
    cell, wrong = findings(key(tmp_path, unlabel))
    assert "no OUTP label on metal" in wrong


def test_missing_marker_garbled_and_absent_inputs_fail(tmp_path):
    with pytest.raises(CheckError, match="no inductor marker"):
        findings(key(tmp_path, lambda top: shapes_of(top, "inductor").clear()))
    with pytest.raises(CheckError, match="no such layout"):
        findings(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02not a stream")
    with pytest.raises(CheckError, match="not a readable layout"):
        findings(garbled)
    assert main([str(garbled)]) == 1
    assert main([]) == 2
