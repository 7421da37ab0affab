import klayout.db as db
import pytest

from slant.checks.assembly import CheckError, findings, main
from slant.layout.draw import Box, Canvas, new_layout, via_stack
from slant.layout.vco import vco
from slant.tech import LAYERS


class Edit(Canvas):
    """Drawing in micrometres on a cell that already exists."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    layout = new_layout()
    top, placed = vco(layout)
    path = tmp_path_factory.mktemp("vco") / f"{top.name}.gds"
    layout.write(str(path))
    return path, placed


def changed(built, tmp_path, change):
    """A copy of the built layout with one change, written to tmp_path."""
    path, placed = built
    layout = db.Layout()
    layout.read(str(path))
    change(Edit(layout, layout.top_cell()), placed)
    copy = tmp_path / "slant_vco.gds"
    layout.write(str(copy))
    return copy


def in_coil(placed, box):
    return box.moved(*placed.centre)


def delete_inside(top, layer, box):
    shapes = top.cell.shapes(top.layer(layer))
    found = [shape for shape in shapes.each_overlapping(db.DBox(box.x0, box.y0, box.x1, box.y1))]
    assert found
    for shape in found:
        shapes.erase(shape)


def test_built_assembly_passes(built):
    path, _ = built
    assert findings(path) == ("slant_vco", [])
    assert main([str(path)]) == 0


def test_open_turn_fails(built, tmp_path):
    def open_turn(top, placed):
        delete_inside(top, "via4", in_coil(placed, placed.coil.underpass_ends()[0]))
    cell, wrong = findings(changed(built, tmp_path, open_turn))
    assert any("is not joined to OUTP through the coil" in line for line in wrong)


def test_shorted_turn_fails(built, tmp_path):
    def bridge(top, placed):
        outer, second = placed.coil.rings[0], placed.coil.rings[1]
        top.rect("met5", in_coil(placed, Box(-outer.outer + 1.0, -5.0, -second.inner - 1.0, 5.0)))
    cell, wrong = findings(changed(built, tmp_path, bridge))
    assert any("closed path(s): a shorted turn" in line for line in wrong)
    assert any(line.startswith("OUTP and OUTN stay joined with the met5 segment") for line in wrong)


def test_turn_bypassed_without_a_loop_fails(built, tmp_path):
    def bypass(top, placed):
        outer, second = placed.coil.rings[0], placed.coil.rings[1]
        top.rect("met5", in_coil(placed, Box(-outer.outer + 1.0, -5.0, -second.inner - 1.0, 5.0)))
        shapes = top.cell.shapes(top.layer("met5"))
        met5 = db.Region(shapes)
        gap = in_coil(placed, Box(-outer.outer - 1.0, 20.0, -outer.inner + 1.0, 21.0))
        shapes.clear()
        shapes.insert(met5 - db.Region(db.DBox(gap.x0, gap.y0, gap.x1, gap.y1).to_itype(top.layout.dbu)))
    cell, wrong = findings(changed(built, tmp_path, bypass))
    assert not any("closed path" in line or "not joined" in line for line in wrong)
    assert any(line.startswith("OUTP and OUTN stay joined with the met5 segment") for line in wrong)


def test_turns_shorted_under_the_coil_fail(built, tmp_path):
    def bridge(top, placed):
        outer, second = placed.coil.rings[0], placed.coil.rings[1]
        for ring in (outer, second):
            end = in_coil(placed, Box(-ring.outer + 1.0, -3.0, -ring.inner - 1.0, 3.0))
            top.cuts("via4", end.grow(-0.31), 0.8, 0.8)
        top.rect("met4", in_coil(placed, Box(-outer.outer + 1.0, -3.0, -second.inner - 1.0, 3.0)))
    cell, wrong = findings(changed(built, tmp_path, bridge))
    assert any("shorted turn" in line for line in wrong)


def test_swapped_leads_fail(built, tmp_path):
    def swap(top, placed):
        top.cell.swap(top.layer("inductor.term1"), top.layer("inductor.term2"))
    cell, wrong = findings(changed(built, tmp_path, swap))
    assert "the OUTP terminal lies on the lead of OUTN" in wrong
    assert "the OUTN terminal lies on the lead of OUTP" in wrong


def test_crossed_leads_fail(built, tmp_path):
    # the OUTN coil lead goes to the OUTP plate on met5 over the centre-tap strap, and the OUTP coil lead to
    # the OUTN plate on a met4 bar just under the coil's leads, above the centre-tap pad
    def cross(top, placed):
        left, right = (placed.core.tank[net]["plate"] for net in ("OUTP", "OUTN"))
        for net in ("OUTP", "OUTN"):
            delete_inside(top, "met5", placed.lead_shapes[net][0][1].grow(-1.0))
        foot = placed.lead_shapes["OUTP"][0][1].y1
        top.rect("met5", Box(10.0, 138.0, 37.0, foot))
        top.rect("met5", Box(left.x0, 138.0, 37.0, 146.0))
        top.rect("met5", Box(left.x0, left.y1 - 1.0, left.x1, 138.0))
        top.rect("met5", Box(right.x0, right.y1 - 1.0, right.x1, foot + 4.5))
        via_stack(top, Box(right.x0, foot + 0.5, right.x1, foot + 4.5), "met4", "met5")
        top.rect("met4", Box(-30.0, foot + 0.5, right.x1, foot + 4.5))
        via_stack(top, Box(-30.0, foot + 0.5, -20.0, foot + 4.5), "met4", "met5")
    cell, wrong = findings(changed(built, tmp_path, cross))
    assert "the OUTP terminal lies on the lead of OUTN" in wrong
    assert "the OUTN terminal lies on the lead of OUTP" in wrong


def test_shield_joined_to_outp_fails(built, tmp_path):
    def join(top, placed):
        rim = placed.shield_box.y0
        via_stack(top, Box(-30.0, rim, -10.0, rim + 2.0), "met1", "met5")
    cell, wrong = findings(changed(built, tmp_path, join))
    assert "the shield touches the coil" in wrong
    assert "the shield touches OUTP" in wrong
    assert "the core's VSS and OUTP share a net" in wrong


def test_closed_shield_loop_fails(built, tmp_path):
    def close(top, placed):
        half = placed.shield_box.width / 2
        top.rect("li", in_coil(placed, Box(-half, -half + 1.0, -half + 2.0, -half + 3.0)))
    cell, wrong = findings(changed(built, tmp_path, close))
    assert "the shield seen from above has 1 hole(s): a closed loop" in wrong


def test_floating_shield_piece_fails(built, tmp_path):
    def float_piece(top, placed):
        top.rect("li", in_coil(placed, Box(-1.0, -1.0, 1.0, 1.0)))
    cell, wrong = findings(changed(built, tmp_path, float_piece))
    assert "the shield's poly and li lie on 2 nets" in wrong


def test_centre_tap_off_its_lead_fails(built, tmp_path):
    def cut(top, placed):
        coil = placed.coil
        delete_inside(top, "met3", in_coil(placed, Box(-1.0, -coil.lead_end, 1.0, -coil.outer)))
    cell, wrong = findings(changed(built, tmp_path, cut))
    assert "the CT terminal lies on no met3" in wrong
    assert "the CT terminal lies on no lead" in wrong


def test_top_label_on_another_pin_fails(built, tmp_path):
    def move(top, placed):
        shapes = top.cell.shapes(top.layer("met1.label"))
        for shape in list(shapes.each()):
            if shape.is_text() and shape.text.string == "VDD":
                shapes.erase(shape)
        metal, box = placed.core.pins["VSS"]
        number, datatype = LAYERS[f"{metal}.label"]
        top.cell.shapes(top.layout.layer(number, datatype)).insert(db.DText("VDD", box.cx, box.cy))
    cell, wrong = findings(changed(built, tmp_path, move))
    assert "the top label VDD lies on the core's VSS" in wrong


def test_stray_top_level_piece_fails(built, tmp_path):
    def stray(top, placed):
        top.rect("met2", Box(-200.0, 10.0, -190.0, 20.0).moved(0.0, placed.core_box.y1))
    cell, wrong = findings(changed(built, tmp_path, stray))
    assert "1 top-level piece(s) on met2 join no core pin" in wrong


def test_floating_piece_under_the_coil_fails(built, tmp_path):
    def stray(top, placed):
        top.rect("met2", in_coil(placed, Box(-5.0, -5.0, 5.0, 5.0)))
    cell, wrong = findings(changed(built, tmp_path, stray))
    assert wrong == ["1 top-level piece(s) on met2 under the coil join neither the coil nor the shield"]


def test_core_under_the_coil_fails(built, tmp_path):
    def lift(top, placed):
        instance = next(top.cell.each_inst())
        instance.transform(db.DTrans(0.0, placed.centre[1]))
    cell, wrong = findings(changed(built, tmp_path, lift))
    assert "the core lies under the coil" in wrong


def test_marker_just_past_its_size_fails(built, tmp_path):
    def grow(by):
        def change(top, placed):
            shapes = top.cell.shapes(top.layer("inductor"))
            marker = db.Region(shapes)
            shapes.clear()
            shapes.insert(marker.sized(round(by / 2 / top.layout.dbu)))
        return change
    assert findings(changed(built, tmp_path, grow(0.01))) == ("slant_vco", [])
    cell, wrong = findings(changed(built, tmp_path, grow(0.02)))
    assert "the inductor marker is 450.02 x 450.02 um, not the 450 um of the spiral of slant/keys.py" in wrong


def test_second_marker_fails(built, tmp_path):
    def second(top, placed):
        top.rect("inductor", Box(-200.0, 0.0, -190.0, 10.0))
    cell, wrong = findings(changed(built, tmp_path, second))
    assert wrong == ["2 inductor markers, not one"]


def test_missing_marker_garbled_and_absent_inputs_fail(built, tmp_path):
    def unmark(top, placed):
        top.cell.shapes(top.layer("inductor")).clear()
    with pytest.raises(CheckError, match="no inductor marker"):
        findings(changed(built, tmp_path, unmark))
    with pytest.raises(CheckError, match="no such layout"):
        findings(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02not a stream")
    with pytest.raises(CheckError, match="not a readable layout"):
        findings(garbled)
    assert main([str(tmp_path / "absent.gds")]) == 1
    assert main([str(garbled)]) == 1
    assert main([]) == 2
