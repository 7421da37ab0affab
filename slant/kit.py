"""The kit's ngspice models at a corner, for the project's own simulations outside signoff.

signoff loads the same section of the combined model library and swaps the
passive corner in the same way, so a deck run here sees the models that a
signoff bench sees.
"""

import os
import re
import subprocess
from pathlib import Path

ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Undefined parameter|Unable to open|Timestep too small|"
                    r"aborted|interrupted due to error|no such command|is not a valid .* line, ignored|"
                    r"Too (few|many) parameters for subcircuit|could not find a valid modelname")
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


class KitError(RuntimeError):
    """The kit or ngspice could not give what was asked."""


def library():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.is_file():
        raise KitError(f"no model library at {path}")
    return path


def _section(path, name):
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not match:
        raise KitError(f"{path} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def models(process, passives="typ"):
    """Model cards for a process corner, with resistors and capacitors at 'typ', 'low' or 'high'."""
    if passives not in ("typ", "low", "high"):
        raise KitError(f"passives are typ, low or high, not {passives!r}")
    text = "\n".join(_section(library(), process))
    if passives != "typ":
        text = text.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
        text = text.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
    return text


def header(process, passives, temperature, vdd=None):
    """Models, temperature and supply of a corner, as the lines that open a deck."""
    lines = [models(process, passives), f".temp {temperature}"]
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    return "\n".join(lines)


def launch(deck, folder, name="deck.sp"):
    """Run a deck in batch mode with one thread in its own folder, under a name; returns its log and exit code."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    path = folder / name
    path.write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise KitError("ngspice is not on the PATH") from None
    return done.stdout + done.stderr, done.returncode


def errors(log):
    """The lines of a log that tell of an ngspice error."""
    return [line.strip() for line in log.split("\n") if ERRORS.search(line)]


def check(log, code, folder, allowed=None):
    """Raise on an exit code other than 0 or on any error line of a log, except lines that allowed matches."""
    bad = [line for line in errors(log) if not (allowed and allowed.match(line))]
    if code != 0 or bad:
        raise KitError(f"ngspice failed in {Path(folder)}: " + "; ".join(bad[:3] or [f"exit code {code}"]))


def run(deck, folder):
    """Run a deck in batch mode in its own folder; returns the log, and raises on any error."""
    log, code = launch(deck, folder)
    check(log, code, folder)
    return log
