"""Reading the inputs of the project's own checks."""

import tomllib
from pathlib import Path


class CheckError(Exception):
    """The check could not judge its input."""


def read_config(path):
    """A signoff configuration or limits file as a table; raises CheckError on a missing or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such configuration")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: not TOML ({error})") from None
