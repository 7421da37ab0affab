"""Every tap must carry a contact (licon.16), with varactor gates set apart.

Magic's full rules count the tap under a cap_var_lvt gate as a tap of its
own and flag it as uncontacted, so this check stands in for that rule: the
tap outside poly is split into its pieces, and each piece must hold a licon.

    python -m slant.checks.taps build/gds/CELL.gds [...]
"""

import sys

import klayout.db as db

from slant.checks.gds import CheckError, read_top
from slant.tech import LAYERS


def _region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


def uncontacted_taps(path):
    """Boxes (um) of tap pieces with no licon; raises CheckError on unreadable input."""
    layout, top = read_top(path)
    taps = _region(layout, top, "tap")
    if taps.is_empty():
        raise CheckError(f"{path}: {top.name} has no tap to check")
    pieces = (taps - _region(layout, top, "poly")).merged()
    contacts = _region(layout, top, "licon")
    missing = pieces.not_interacting(contacts)
    scale = layout.dbu
    return top.name, pieces.count(), [
        (box.left * scale, box.bottom * scale, box.right * scale, box.top * scale)
        for box in (polygon.bbox() for polygon in missing.each())]


def main(paths):
    if not paths:
        print("taps: no layout given")
        return 2
    failed = False
    for path in paths:
        try:
            cell, count, missing = uncontacted_taps(path)
        except CheckError as error:
            print(f"taps: ERROR {error}")
            failed = True
            continue
        if missing:
            failed = True
            shown = ", ".join(f"({x0:.3f}, {y0:.3f}, {x1:.3f}, {y1:.3f})" for x0, y0, x1, y1 in missing[:5])
            print(f"taps: FAIL {cell}: {len(missing)} of {count} tap pieces have no licon (licon.16): {shown}")
        else:
            print(f"taps: PASS {cell}: all {count} tap pieces outside poly hold a licon (licon.16)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
