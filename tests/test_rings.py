from math import hypot

import klayout.db as db
import pytest

from slant.checks.inputs import CheckError
from slant.checks.rings import (CUT_STRETCH, Measure, findings, layout_plan, longest_stretch, main, reach,
                                summary, Shapes)
from slant.layout.core import vco_core
from slant.keys import CORE_BANK, PAIR_P_KEYS
from slant.layout.draw import Box, new_layout
from slant.layout.testkeys import pair_test_key, pmos_pair_test_key, spiral_test_key
from slant.layout.varactor import varactor_bank
from slant.tech import LAYERS, rule, value


@pytest.fixture(scope="module")
def core(tmp_path_factory):
    layout = new_layout()
    top, plan = vco_core(layout)
    path = tmp_path_factory.mktemp("core") / f"{top.name}.gds"
    layout.write(str(path))
    return path, plan


@pytest.fixture(scope="module")
def pair_key(tmp_path_factory):
    layout = new_layout()
    top, plan = pair_test_key(layout)
    path = tmp_path_factory.mktemp("pair") / f"{top.name}.gds"
    layout.write(str(path))
    return path, plan


@pytest.fixture(scope="module")
def pmos_key(tmp_path_factory):
    layout = new_layout()
    top, plan = pmos_pair_test_key(layout, name="slant_pair_p_min_tk", **PAIR_P_KEYS["slant_pair_p_min_tk"])
    path = tmp_path_factory.mktemp("pmos") / f"{top.name}.gds"
    layout.write(str(path))
    return path, plan


def ring(plan, name):
    return next(found for found in plan.rings if found.name == name)


class Edit:
    """Changes to the flat top cell of a copy of a layout, in micrometres."""

    def __init__(self, layout):
        self.layout = layout
        self.top = layout.top_cell()

    def _index(self, name):
        return self.layout.layer(*LAYERS[name])

    def _box(self, box):
        return db.DBox(box.x0, box.y0, box.x1, box.y1).to_itype(self.layout.dbu)

    def cut(self, name, box):
        """Take a box out of every shape on a layer."""
        shapes = self.top.shapes(self._index(name))
        kept = db.Region(shapes) - db.Region(self._box(box))
        shapes.clear()
        shapes.insert(kept)

    def add(self, name, box):
        self.top.shapes(self._index(name)).insert(self._box(box))

    def drop(self, name):
        self.top.shapes(self._index(name)).clear()

    def move_inside(self, box, dx):
        """Move every shape that lies wholly inside box by dx."""
        area = self._box(box)
        for index in self.layout.layer_indexes():
            shapes = self.top.shapes(index)
            inside = [shape for shape in shapes.each() if not shape.is_text() and shape.bbox().inside(area)]
            for shape in inside:
                moved = shape.polygon.moved(round(dx / self.layout.dbu), 0)
                shapes.erase(shape)
                shapes.insert(moved)

    def relabel(self, old, new):
        for index in self.layout.layer_indexes():
            for shape in self.top.shapes(index).each():
                if shape.is_text() and shape.text_string == old:
                    shape.text_string = new


def changed(built, tmp_path, change):
    path, plan = built
    layout = db.Layout()
    layout.read(str(path))
    change(Edit(layout), plan)
    copy = tmp_path / path.name
    layout.write(str(copy))
    return copy


def wrong_of(path):
    return findings(path)[3]


def measured_of(path, owner, what, side):
    found = [measure for measure in findings(path)[4]
             if measure.owner == owner and measure.what == what and measure.side == side]
    assert len(found) == 1
    return found[0]


def test_clean_core_passes(core, capsys):
    path, plan = core
    cell, rings, block, wrong, measured = findings(path)
    assert wrong == []
    assert [found.name for found in rings] == ["outer", "pwell_tap", "dnw_ntap", "mirror", "bank_outp", "bank_outn"]
    assert block.gates == 26
    assert main([str(path)]) == 0
    assert "rings: PASS slant_vco_core" in capsys.readouterr().out


def test_clean_pair_key_passes(pair_key):
    assert wrong_of(pair_key[0]) == []


def test_clean_pmos_pair_key_passes(pmos_key):
    assert wrong_of(pmos_key[0]) == []


def test_device_well_apart_from_the_ring_well(pmos_key, tmp_path):
    """A slot round the devices' n-well, inside the ring's own well, leaves the pfets' well untied."""
    def change(edit, plan):
        slot = ring(plan, "pair").inner.grow(-0.25)
        edit.cut("nwell", Box(slot.x0, slot.y0, slot.x1, slot.y0 + 0.1))
        edit.cut("nwell", Box(slot.x0, slot.y1 - 0.1, slot.x1, slot.y1))
        edit.cut("nwell", Box(slot.x0, slot.y0, slot.x0 + 0.1, slot.y1))
        edit.cut("nwell", Box(slot.x1 - 0.1, slot.y0, slot.x1, slot.y1))
    wrong = wrong_of(changed(pmos_key, tmp_path, change))
    assert len(wrong) == 1 and wrong[0].startswith("ring pair (n+, VDD): an n-well inside it at ")
    assert wrong[0].endswith("is apart from its own well")


def test_gap_across_one_side(core, tmp_path):
    def change(edit, plan):
        left = ring(plan, "outer").sides()["left"]
        edit.cut("tap", Box(left.x0 - 0.2, left.cy - 0.5, left.x1 + 0.2, left.cy + 0.5))
    wrong = wrong_of(changed(core, tmp_path, change))
    assert any(line.startswith("ring outer (p+, VSS), left: tap broken over 1.000 um") for line in wrong)


def test_side_without_contacts(core, tmp_path):
    def change(edit, plan):
        right = ring(plan, "bank_outn").sides()["right"]
        for cut in ("licon", "mcon"):
            edit.cut(cut, right)
    wrong = wrong_of(changed(core, tmp_path, change))
    assert "ring bank_outn (p+, VSS), right: no licon on this side" in wrong
    assert "ring bank_outn (p+, VSS), right: no mcon on this side" in wrong
    assert not any("bank_outp" in line or ", left:" in line for line in wrong)


def test_implant_pulled_back(core, tmp_path):
    def change(edit, plan):
        top = ring(plan, "mirror").sides()["top"]
        edit.cut("nsdm", Box(top.x0 - 1, top.y1 + 0.025, top.x1 + 1, top.y1 + 1))
    wrong = wrong_of(changed(core, tmp_path, change))
    assert any(line.startswith("ring mirror (n+, VDD), top: nsdm encloses the tap by 0.025 um, under nsd.5b")
               for line in wrong)


def test_ring_on_the_wrong_net(pair_key, tmp_path):
    wrong = wrong_of(changed(pair_key, tmp_path, lambda edit, plan: edit.relabel("VSS", "VDD")))
    assert any(line.startswith("ring outer (p+, VSS), ") and "its met1 is on VDD, not VSS alone" in line
               for line in wrong)


def test_ring_shorted_to_another_net(core, tmp_path):
    """A met1 strap from the p-well tap ring onto the n-well ring's tap puts the tap ring on VDD and VSS."""
    def change(edit, plan):
        tap = ring(plan, "pwell_tap").sides()["left"]
        ntap = ring(plan, "dnw_ntap").sides()["left"]
        edit.add("met1", Box(ntap.x0, tap.cy - 0.5, tap.x1, tap.cy + 0.5))
    wrong = wrong_of(changed(core, tmp_path, change))
    assert any("ring pwell_tap (p+, VSS)" in line and "its met1 is on VDD, VSS, not VSS alone" in line
               for line in wrong)


def test_pair_half_out_of_the_deep_nwell(core, tmp_path):
    def change(edit, plan):
        edit.move_inside(plan.dnw.devices, plan.dnw.dnwell.width / 2)
    wrong = wrong_of(changed(core, tmp_path, change))
    assert any(line.startswith("the pair, right: ") and "nfet gates lie outside the deep n-well" in line
               for line in wrong)


def test_nwell_ring_short_of_the_deep_nwell_edge(core, tmp_path):
    def change(edit, plan):
        dnwell, outer = plan.dnw.dnwell, plan.dnw.ring_outer
        edit.cut("nwell", Box(dnwell.x1 - 0.1, outer.y0 - 1, outer.x1 + 1, outer.y1 + 1))
    wrong = wrong_of(changed(core, tmp_path, change))
    assert "deep n-well, right: n-well beyond the deep n-well's edge -0.100 um, under " \
           f"{rule('nwell.5a').describe()}" in wrong


def test_layout_without_the_ring_layer(core, tmp_path):
    wrong = wrong_of(changed(core, tmp_path, lambda edit, plan: edit.drop("tap")))
    assert "the layout holds no tap (65/44)" in wrong
    assert "ring outer (p+, VSS) is missing: no tap (65/44) in its frame" in wrong
    assert sum("is missing" in line for line in wrong) == 6


def test_block_reaching_outside(core, tmp_path):
    def change(edit, plan):
        right = ring(plan, "bank_outn").sides()["right"]
        edit.add("poly", Box(right.x0 - 1.0, right.cy, right.x1 + 1.0, right.cy + 0.15))
    wrong = wrong_of(changed(core, tmp_path, change))
    assert "ring bank_outn (p+, VSS), right: the block's poly reaches outside the ring" in wrong


@pytest.mark.parametrize("change, message", [
    (lambda edit, plan: edit.add("capm", plan.dnw.devices.grow(-2)), "deep n-well: a MIM capacitor lies over it"),
    (lambda edit, plan: edit.add("nwell", plan.dnw.devices.grow(-2)),
     "deep n-well: an n-well lies inside its p-well (a PMOS or varactor well)"),
])
def test_other_device_inside_the_deep_nwell(core, tmp_path, change, message):
    assert message in wrong_of(changed(core, tmp_path, change))


def test_deep_nwell_deleted(core, tmp_path):
    wrong = wrong_of(changed(core, tmp_path, lambda edit, plan: edit.drop("dnwell")))
    assert wrong == ["no deep n-well (64/18) at the pair's block"]


# each overlap at its limit passes and 5 nm past it fails

@pytest.mark.parametrize("pull, met", [(0.0, True), (0.005, False)])
def test_implant_enclosure_at_its_limit(core, tmp_path, pull, met):
    def change(edit, plan):
        left = ring(plan, "bank_outp").sides()["left"]
        edit.cut("psdm", Box(left.x0 - 1.0, left.y0, left.x0 - value("psd.5b") + pull, left.y1))
    figure = measured_of(changed(core, tmp_path, change), "ring bank_outp", "psdm enclosure of the tap", "left")
    assert figure.value == pytest.approx(value("psd.5b") - pull)
    assert figure.met is met


@pytest.mark.parametrize("pull, met", [(0.0, True), (0.005, False)])
def test_nwell_enclosure_of_the_n_tap_at_its_limit(core, tmp_path, pull, met):
    def change(edit, plan):
        top = ring(plan, "mirror").sides()["top"]
        edit.cut("nwell", Box(top.x0 - 1.0, top.y1 + value("difftap.10") - pull, top.x1 + 1.0, top.y1 + 1.0))
    figure = measured_of(changed(core, tmp_path, change), "ring mirror", "nwell enclosure of the tap", "top")
    assert figure.value == pytest.approx(value("difftap.10") - pull)
    assert figure.met is met


@pytest.mark.parametrize("pull, met", [(0.0, True), (0.005, False)])
def test_nwell_beyond_the_deep_nwell_at_its_limit(core, tmp_path, pull, met):
    def change(edit, plan):
        dnwell, outer = plan.dnw.dnwell, plan.dnw.ring_outer
        edit.cut("nwell", Box(outer.x0 - 1, outer.y0 - 1, dnwell.x0 - value("nwell.5a") + pull, outer.y1 + 1))
    figure = measured_of(changed(core, tmp_path, change), "deep n-well", "n-well beyond the deep n-well's edge", "left")
    assert figure.value == pytest.approx(value("nwell.5a") - pull)
    assert figure.met is met


@pytest.mark.parametrize("pull, met", [(0.0, True), (0.005, False)])
def test_nwell_inside_the_deep_nwell_at_its_limit(core, tmp_path, pull, met):
    def change(edit, plan):
        dnwell, inner = plan.dnw.dnwell, plan.dnw.ring_inner
        edit.cut("nwell", Box(inner.x0, dnwell.y1 - value("nwell.6") + pull - 1.0, inner.x1,
                              dnwell.y1 - value("nwell.6") + pull))
    figure = measured_of(changed(core, tmp_path, change), "deep n-well", "n-well inside the deep n-well's edge", "top")
    assert figure.value == pytest.approx(value("nwell.6") - pull)
    assert figure.met is met


@pytest.mark.parametrize("push, met", [(0.0, True), (0.005, False)])
def test_pwell_tap_to_the_nwell_ring_at_its_limit(core, tmp_path, push, met):
    def change(edit, plan):
        inner = plan.dnw.ring_inner
        edit.add("nwell", Box(inner.x0 + 2.0, inner.y0 - 0.1, inner.x1 - 2.0, inner.y0 + push))
    figure = measured_of(changed(core, tmp_path, change), "deep n-well", "p-well tap to the n-well ring", "bottom")
    assert figure.value == pytest.approx(value("difftap.11") - push)
    assert figure.met is met


@pytest.mark.parametrize("space, met", [(4.5, True), (4.495, False)])
def test_other_nwell_spacing_at_its_limit(core, tmp_path, space, met):
    def change(edit, plan):
        dnwell = plan.dnw.dnwell
        edit.add("nwell", Box(dnwell.x0 - space - 1.0, dnwell.y0 + 2.0, dnwell.x0 - space, dnwell.y1 - 2.0))
    figure = measured_of(changed(core, tmp_path, change), "deep n-well", "spacing to any other n-well", "all round")
    assert figure.value == pytest.approx(space)
    assert figure.met is met


def test_measured_against_a_hand_calculation(core):
    """The n-well ring of the core is 1.43 um wide with a 0.5 um tap down its middle, snapped to the grid."""
    path, plan = core
    sizes = plan.dnw.sizes
    figure = measured_of(path, "ring dnw_ntap", "nwell enclosure of the tap", "top")
    assert figure.value == pytest.approx((sizes.ring_width - sizes.tap_width) / 2, abs=0.005)

    # the nearest other n-well is the OUTN bank's, up and to the right of the deep n-well's corner
    bank, _ = varactor_bank(new_layout(), **CORE_BANK)
    well, drawn = bank.bbox("nwell"), bank.bbox()
    block, dnwell = ring(plan, "bank_outn").block, plan.dnw.dnwell
    corner = hypot(block.x0 + (well.x0 - drawn.x0) - dnwell.x1, block.y0 + (well.y0 - drawn.y0) - dnwell.y1)
    assert measured_of(path, "deep n-well", "spacing to any other n-well", "all round").value == \
        pytest.approx(corner, abs=0.001)


@pytest.mark.parametrize("cuts, longest", [
    ([(0.2, 0.37), (1.37, 1.54), (1.8, 2.8)], 1.0),
    ([(0.2, 0.37), (0.6, 0.77), (1.775, 2.8)], 1.005),
    ([(1.775, 2.8), (0.6, 0.77), (0.2, 0.37)], 1.005),
])
def test_longest_stretch(cuts, longest):
    assert longest_stretch((0.0, 2.83), cuts) == pytest.approx(longest)


def test_stretch_limit_both_sides():
    inside = Measure("ring r", "top", "longest stretch without licon", 1.0, CUT_STRETCH, at_most=True)
    outside = Measure("ring r", "top", "longest stretch without licon", 1.005, CUT_STRETCH, at_most=True)
    assert inside.met and not outside.met


def test_stretch_unequal_in_both_orders():
    assert longest_stretch((0.0, 3.0), [(0.5, 1.0), (2.8, 3.0)]) == pytest.approx(1.8)
    assert longest_stretch((0.0, 3.0), [(2.0, 2.5), (0.0, 0.2)]) == pytest.approx(1.8)
    with pytest.raises(ValueError):
        longest_stretch((1.0, 1.0), [])


def test_summary_keeps_the_worst_in_either_order():
    low = Measure("ring r", "left", "psdm enclosure of the tap", 0.12, rule("psd.5b"))
    high = Measure("ring r", "top", "psdm enclosure of the tap", 0.2, rule("psd.5b"))
    for order in ([low, high], [high, low]):
        assert summary(order) == [low.describe()]
    short = Measure("ring r", "left", "longest stretch without licon", 0.3, CUT_STRETCH, at_most=True)
    long = Measure("ring r", "top", "longest stretch without licon", 0.9, CUT_STRETCH, at_most=True)
    for order in ([short, long], [long, short]):
        assert summary(order) == [long.describe()]


def test_reach_reads_cover_and_shortfall(layout):
    from slant.layout.draw import Canvas
    canvas = Canvas(layout, "reach")
    canvas.rect("nwell", Box(0.0, 0.0, 10.0, 5.4))
    shapes = Shapes(layout, canvas.cell)
    edge = Box(2.0, 0.0, 8.0, 5.0)
    assert reach(shapes, shapes["nwell"], edge, "top") == pytest.approx(0.4)
    assert reach(shapes, shapes["nwell"], Box(2.0, 0.0, 8.0, 5.5), "top") == pytest.approx(-0.1)
    assert reach(shapes, shapes["nwell"], edge, "top", sense=-1) == pytest.approx(3.0)


def test_missing_and_garbled_input(tmp_path, capsys):
    assert main([]) == 2
    assert main([str(tmp_path / "absent.gds")]) == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    assert main([str(garbled)]) == 1
    assert capsys.readouterr().out.count("rings: ERROR") == 2


def test_unknown_cell_and_cell_without_rings(tmp_path):
    layout = new_layout()
    layout.create_cell("nokit_cell")
    path = tmp_path / "nokit_cell.gds"
    layout.write(str(path))
    with pytest.raises(CheckError, match="no generator"):
        findings(path)
    assert layout_plan("slant_spiral_tk") == ([], None)

    layout = new_layout()
    top, _ = spiral_test_key(layout)
    path = tmp_path / f"{top.name}.gds"
    layout.write(str(path))
    with pytest.raises(CheckError, match="placed no ring"):
        findings(path)


def test_table_of_the_core(core, tmp_path):
    target = tmp_path / "rings.rst"
    assert main(["--table", str(target), str(core[0])]) == 0
    text = target.read_text()
    assert text.startswith(".. generated by python -m slant.checks.rings --table")
    assert text.count("   * - slant_vco_core") == 6 + 1
    assert "     - dnw_ntap\n     - n+ at VDD" in text


def test_no_table_from_a_failing_layout(core, tmp_path):
    broken = changed(core, tmp_path, lambda edit, plan: edit.drop("dnwell"))
    target = tmp_path / "rings.rst"
    assert main(["--table", str(target), str(broken)]) == 1
    assert not target.exists()
    assert main(["--table"]) == 2


@pytest.mark.parametrize("edge", ["outer", "inner"])
def test_implant_pulled_back_on_either_edge(core, tmp_path, edge):
    """The figure of a side is the worse of its two edges, whichever edge that is."""
    def change(edit, plan):
        top = ring(plan, "bank_outp").sides()["top"]
        if edge == "outer":
            edit.cut("psdm", Box(top.x0 - 1, top.y1 + 0.1, top.x1 + 1, top.y1 + 1))
        else:
            edit.cut("psdm", Box(top.x0 + 2, top.y0 - 1, top.x1 - 2, top.y0 - 0.1))
    figure = measured_of(changed(core, tmp_path, change), "ring bank_outp", "psdm enclosure of the tap", "top")
    assert figure.value == pytest.approx(0.1)
    assert not figure.met


@pytest.mark.parametrize("left, right", [(6.0, 4.495), (4.495, 6.0)])
def test_nearest_other_nwell_in_either_place(core, tmp_path, left, right):
    def change(edit, plan):
        dnwell = plan.dnw.dnwell
        edit.add("nwell", Box(dnwell.x0 - left - 1.0, dnwell.y0 + 2.0, dnwell.x0 - left, dnwell.y1 - 2.0))
        edit.add("nwell", Box(dnwell.x1 + right, dnwell.y0 + 2.0, dnwell.x1 + right + 1.0, dnwell.y1 - 2.0))
    figure = measured_of(changed(core, tmp_path, change), "deep n-well", "spacing to any other n-well", "all round")
    assert figure.value == pytest.approx(4.495)
    assert not figure.met


def test_table_keeps_the_worst_in_either_order():
    from slant.checks.rings import worst_figure
    low = Measure("ring r", "left", "psdm enclosure of the tap", 0.12, rule("psd.5b"))
    high = Measure("ring r", "top", "psdm enclosure of the tap", 0.2, rule("psd.5b"))
    for order in ([low, high], [high, low]):
        assert worst_figure(order, "ring r", "psdm enclosure of the tap") == "0.120"
    short = Measure("ring r", "left", "longest stretch without mcon", 0.3, CUT_STRETCH, at_most=True)
    long = Measure("ring r", "top", "longest stretch without mcon", 0.9, CUT_STRETCH, at_most=True)
    for order in ([short, long], [long, short]):
        assert worst_figure(order, "ring r", "longest stretch without mcon") == "0.900"
