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


def flattened(layout, top):
    """A flat copy of a top cell in a layout of its own, for extracting nets: (layout, cell)."""
    flat = db.Layout()
    flat.dbu = layout.dbu
    cell = flat.create_cell(top.name)
    cell.copy_tree(top)
    cell.flatten(True)
    return flat, cell


def run(check, findings, paths, passed):
    """Judge each layout with findings(path) -> (cell, what is wrong); print a line each and return the exit code."""
    if not paths:
        print(f"{check}: no layout given")
        return 2
    failed = False
    for path in paths:
        try:
            cell, wrong = findings(path)
        except CheckError as error:
            print(f"{check}: ERROR {error}")
            failed = True
            continue
        if wrong:
            failed = True
            print(f"{check}: FAIL {cell}: " + "; ".join(wrong))
        else:
            print(f"{check}: PASS {cell}: {passed}")
    return 1 if failed else 0
