import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from slant.layout.draw import new_layout  # noqa: E402
from slant.tech import LAYERS  # noqa: E402


class Shapes:
    """Merged regions of one drawn cell, flattened, by kit layer name."""

    def __init__(self, canvas):
        self.layout = canvas.layout
        self.cell = canvas.cell

    def __getitem__(self, name):
        index = self.layout.layer(*LAYERS[name])
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def labels(self):
        found = []
        for name in LAYERS:
            if name.endswith(".label"):
                index = self.layout.layer(*LAYERS[name])
                for shape in self.cell.begin_shapes_rec(index).each():
                    if shape.shape().is_text():
                        found.append(shape.shape().text_string)
        return sorted(found)

    def um(self, box):
        dbu = self.layout.dbu
        return (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


@pytest.fixture
def layout():
    return new_layout()


@pytest.fixture
def shapes():
    return Shapes


def closed_ring(region):
    """One polygon with one hole: a ring with no break."""
    polygons = list(region.merged().each())
    return len(polygons) == 1 and polygons[0].holes() == 1


@pytest.fixture(scope="session")
def isolation_layouts(tmp_path_factory):
    """{cell: path} of the three isolation keys, each written to its own GDS once for the session."""
    from slant.layout.isolation import makers
    folder = tmp_path_factory.mktemp("isolation_keys")
    found = {}
    for name, maker in makers():
        layout = new_layout()
        maker(layout)
        found[name] = folder / f"{name}.gds"
        layout.write(str(found[name]))
    return found
