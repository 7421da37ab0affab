from slant.analysis.floorplan import main
from slant.layout.draw import new_layout
from slant.layout.vco import vco


def test_picture_is_drawn_from_the_assembly(tmp_path):
    layout = new_layout()
    top, _ = vco(layout)
    path = tmp_path / f"{top.name}.gds"
    layout.write(str(path))
    picture = tmp_path / "floorplan.png"
    assert main([str(path), str(picture)]) == 0
    assert picture.read_bytes().startswith(b"\x89PNG")


def test_missing_or_unlabelled_layout_fails(tmp_path):
    assert main([str(tmp_path / "absent.gds"), str(tmp_path / "out.png")]) == 1
    layout = new_layout()
    top, _ = vco(layout)
    for name in ("met1.label", "met3.label", "met4.label"):
        top.cell.shapes(top.layer(name)).clear()
    path = tmp_path / "bare.gds"
    layout.write(str(path))
    assert main([str(path), str(tmp_path / "out.png")]) == 1
    assert main([]) == 2
