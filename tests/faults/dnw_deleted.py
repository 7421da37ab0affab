"""Deliberate test bug: removes the deep n-well layer from a built layout.

The fault dnw_deleted of signoff/vco.toml and signoff/vco_cmos.toml runs
this on a copy of the project; the deep n-well check must then fail.

    python tests/faults/dnw_deleted.py build/gds/slant_vco_core.gds
"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from slant.tech import LAYERS  # noqa: E402


def delete_dnwell(path):
    layout = db.Layout()
    layout.read(path)
    index = layout.find_layer(*LAYERS["dnwell"])
    if index is None:
        raise SystemExit(f"{path} holds no deep n-well to remove")
    for cell in layout.each_cell():
        cell.shapes(index).clear()
    layout.write(path)
    print(f"removed the deep n-well from {path}")


if __name__ == "__main__":
    delete_dnwell(sys.argv[1])
