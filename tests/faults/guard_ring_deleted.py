"""Deliberate test bug: removes a core's outer p+ guard ring from a built layout.

The fault guard_ring_deleted of signoff/vco.toml and signoff/vco_cmos.toml
runs this on a copy of the project; the ring check must then fail and name
the missing ring.

    python tests/faults/guard_ring_deleted.py build/gds/slant_vco_core.gds
"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from slant.checks.rings import layout_plan  # noqa: E402
from slant.tech import LAYERS, value  # noqa: E402


def delete_ring(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    ring = next(found for found in layout_plan(top.name)[0] if found.name == "outer")

    # the ring's frame, widened by its implant's enclosure
    margin = value("psd.5b")
    outer, inner = ring.outer.grow(margin), ring.inner.grow(-margin)
    to_dbu = lambda box: db.DBox(box.x0, box.y0, box.x1, box.y1).to_itype(layout.dbu)
    frame = db.Region(to_dbu(outer)) - db.Region(to_dbu(inner))
    for name in ("tap", "psdm", "licon", "li", "mcon", "met1"):
        shapes = top.shapes(layout.layer(*LAYERS[name]))
        kept = db.Region(shapes) - frame
        shapes.clear()
        shapes.insert(kept)
    layout.write(path)
    print(f"removed the outer p+ ring from {path}")


if __name__ == "__main__":
    delete_ring(sys.argv[1])
