"""What the post scripts of the benches share: their options and the run folder that they read."""

import os
import sys


def parse(parser, name, arguments):
    """The options and the run folder, or None and an exit code.

    The folder is the positional argument, or else the one that SIGNOFF_DIR names; with neither the
    script stops with exit code 2.
    """
    parser.add_argument("folder", nargs="?")
    try:
        options = parser.parse_args(arguments)
    except SystemExit as exit:
        return None, exit.code
    folder = options.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: give a folder or set SIGNOFF_DIR", file=sys.stderr)
        return None, 2
    return options, folder
