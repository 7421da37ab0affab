import pytest

from slant.checks.taps import CheckError, main, uncontacted_taps
from slant.layout.draw import Box, Canvas, new_layout
from slant.layout.testkeys import bank_test_key


def write(tmp_path, draw):
    layout = new_layout()
    canvas = Canvas(layout, "key")
    draw(canvas)
    path = tmp_path / "key.gds"
    layout.write(str(path))
    return path


def contacted_tap(canvas, x):
    canvas.rect("tap", Box(x, 0, x + 0.41, 1.0))
    canvas.rect("licon", Box(x + 0.12, 0.4, x + 0.29, 0.57))


def test_contacted_taps_pass(tmp_path):
    path = write(tmp_path, lambda canvas: [contacted_tap(canvas, 0), contacted_tap(canvas, 2)])
    assert uncontacted_taps(path) == ("key", 2, [])
    assert main([str(path)]) == 0


def test_one_piece_without_licon_fails(tmp_path):
    def draw(canvas):
        contacted_tap(canvas, 0)
        canvas.rect("tap", Box(2, 0, 2.41, 1.0))
    path = write(tmp_path, draw)
    cell, count, missing = uncontacted_taps(path)
    assert count == 2 and missing == [pytest.approx((2, 0, 2.41, 1.0))]
    assert main([str(path)]) == 1


def test_gate_splits_tap_and_each_side_needs_a_licon(tmp_path):
    def draw(canvas):
        canvas.rect("tap", Box(0, 0, 2.0, 1.0))
        canvas.rect("poly", Box(0.8, -0.3, 1.05, 1.3))
        canvas.rect("licon", Box(0.2, 0.4, 0.37, 0.57))
    path = write(tmp_path, draw)
    cell, count, missing = uncontacted_taps(path)
    assert count == 2 and len(missing) == 1 and missing[0][0] == pytest.approx(1.05)

    def both(canvas):
        draw(canvas)
        canvas.rect("licon", Box(1.5, 0.4, 1.67, 0.57))
    assert uncontacted_taps(write(tmp_path, both))[2] == []


def test_bank_test_key_passes(tmp_path):
    layout = new_layout()
    top, _ = bank_test_key(layout)
    path = tmp_path / "bank.gds"
    layout.write(str(path))
    cell, count, missing = uncontacted_taps(path)
    assert cell == top.name and count == 10 * 18 + 1 and missing == []


def test_missing_garbled_and_empty_inputs_fail(tmp_path):
    with pytest.raises(CheckError, match="no such layout"):
        uncontacted_taps(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage that is not a stream")
    with pytest.raises(CheckError, match="not a readable layout"):
        uncontacted_taps(garbled)
    empty = write(tmp_path, lambda canvas: canvas.rect("met1", Box(0, 0, 1, 1)))
    with pytest.raises(CheckError, match="no tap"):
        uncontacted_taps(empty)
    assert main([str(tmp_path / "absent.gds")]) == 1
    assert main([]) == 2
