import pytest

from slant.layout.vco import PINS, vco


@pytest.fixture(scope="module")
def drawn():
    from slant.layout.draw import new_layout
    return vco(new_layout())


def test_core_is_one_instance_outside_the_coil(drawn):
    top, placed = drawn
    instances = list(top.cell.each_inst())
    assert [instance.cell.name for instance in instances] == ["slant_vco_core"]
    assert placed.shield_box.y0 > placed.core_box.y1
    assert placed.coil_to_core == pytest.approx(20.0)
    assert placed.shield_to_core == pytest.approx(15.0)
    assert [cell.name for cell in top.layout.top_cells()] == ["slant_vco"]


def test_leads_are_mirror_images(drawn):
    _, placed = drawn
    outp, outn = placed.leads["OUTP"], placed.leads["OUTN"]
    for left, right in zip(outp, outn):
        assert left.start == pytest.approx((-right.start[0], right.start[1]))
        assert left.end == pytest.approx((-right.end[0], right.end[1]))
        assert (left.layer, left.width) == (right.layer, right.width)
    assert placed.lead_vias["OUTP"] == placed.lead_vias["OUTN"]
    assert placed.leads["CT"][-1].end[0] == 0.0


def test_each_lead_ends_on_its_core_pin(drawn):
    _, placed = drawn
    for net, segments in placed.leads.items():
        box = placed.core.pins[net][1]
        x, y = segments[-1].end
        assert box.x0 <= x <= box.x1 and box.y0 <= y <= box.y1, net


def test_top_cell_labels_the_pins_and_nothing_else(drawn, shapes):
    top, _ = drawn
    found = []
    for name in ("met1.label", "met3.label", "met4.label", "met5.label", "li.label"):
        for shape in top.cell.shapes(top.layer(name)).each():
            found.append(shape.text_string)
    assert sorted(found) == sorted(PINS)


def test_via_counts_of_the_model_are_the_drawn_ones(drawn):
    import klayout.db as db
    top, placed = drawn
    for net, via in (("OUTP", "via4"), ("OUTN", "via4")):
        plate = placed.core.tank[net]["plate"]
        box = db.DBox(plate.x0, plate.y0, plate.x1, plate.y1)
        cuts = [shape for shape in top.cell.shapes(top.layer(via)).each_overlapping(box)]
        assert len(cuts) == placed.lead_vias[net][via]
    pad = placed.lead_shapes["CT"][0][1]
    box = db.DBox(pad.x0, pad.y0, pad.x1, pad.y1)
    cuts = [shape for shape in top.cell.shapes(top.layer("via3")).each_overlapping(box)]
    assert len(cuts) == placed.lead_vias["CT"]["via3"]
