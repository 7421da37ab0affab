"""Reading the one top cell of a GDS file for the layout checks."""

from pathlib import Path

import klayout.db as db

from slant.checks.inputs import CheckError


def read_top(path):
    """The layout and its single top cell; raises CheckError on a missing or unreadable file."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]
