import klayout.db as db
import pytest

from slant.checks.inputs import CheckError
from slant.checks.isolation import findings, main
from slant.tech import LAYERS


@pytest.fixture(scope="module")
def keys(isolation_layouts):
    return isolation_layouts


def edited(path, target, change):
    """A copy of a key's layout with change(layout, top) applied."""
    layout = db.Layout()
    layout.read(str(path))
    change(layout, layout.top_cell())
    layout.write(str(target))
    return target


def add(name, box):
    def change(layout, top):
        top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*box).to_itype(layout.dbu))
    return change


def drop_label(text):
    def change(layout, top):
        for name in LAYERS:
            if name.endswith(".label"):
                shapes = top.shapes(layout.layer(*LAYERS[name]))
                for shape in list(shapes.each()):
                    if shape.is_text() and shape.text.string == text:
                        shapes.erase(shape)
    return change


def test_drawn_keys_pass(keys):
    for path in keys.values():
        assert findings(path)[1] == []


def test_source_joined_to_the_ring_fails(keys, tmp_path):
    # met1 from the source window across to the outer ring's left side
    path = edited(keys["slant_iso_nwell_tk"], tmp_path / "joined.gds", add("met1", (-26.5, 9.0, 1.0, 11.0)))
    wrong = findings(path)[1]
    assert any("the source window lies on a net labelled SRC, VSS" in line for line in wrong)
    assert any("SRC and VSS share a net" in line for line in wrong)


def test_receiver_joined_to_its_guard_ring_fails(keys, tmp_path):
    path = edited(keys["slant_iso_ring_tk"], tmp_path / "joined.gds", add("met1", (68.32, 9.0, 71.0, 11.0)))
    assert any("RCV and VSS share a net" in line for line in findings(path)[1])


def test_missing_label_fails(keys, tmp_path):
    path = edited(keys["slant_iso_nwell_tk"], tmp_path / "unlabelled.gds", drop_label("SRC"))
    assert "the source window lies on a net with no label, where SRC belongs" in findings(path)[1]


def test_missing_deep_nwell_label_fails(keys, tmp_path):
    path = edited(keys["slant_iso_dnw_tk"], tmp_path / "unlabelled.gds", drop_label("DNW"))
    wrong = findings(path)[1]
    assert "the deep n-well lies on a net with no label, where DNW belongs" in wrong


def test_source_without_substrate_cut_joins_the_substrate(keys, tmp_path):
    def change(layout, top):
        top.shapes(layout.layer(*LAYERS["substratecut"])).clear()
    path = edited(keys["slant_iso_nwell_tk"], tmp_path / "uncut.gds", change)
    # with no cut the reader finds no source window at all
    with pytest.raises(CheckError, match="not one source"):
        findings(path)


def test_missing_and_garbled_layouts_fail(tmp_path):
    with pytest.raises(CheckError, match="no such layout"):
        findings(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(CheckError, match="not a readable layout"):
        findings(garbled)


def test_main_exit_codes(keys, tmp_path, capsys):
    assert main([str(path) for path in keys.values()]) == 0
    unlabelled = edited(keys["slant_iso_nwell_tk"], tmp_path / "unlabelled.gds", drop_label("RCV"))
    assert main([str(unlabelled)]) == 1
    assert "FAIL slant_iso_nwell_tk" in capsys.readouterr().out
    assert main([]) == 2
