"""The merged simulation netlist of a cell, written from Magic's extraction.

    python -m slant.netlist build/extracted/slant_vco_core.spice build/merged/slant_vco_core.spice \
        --tank-wiring --bank-groups 5

Magic writes every finger of a device as its own instance. Fingers of one
device, with the same model, nets, width and length, become one instance
with m equal to their count, and every other line of the extraction (the
parasitic capacitors) is kept as it stands. With --tank-wiring the core's
tank straps from slant/wiring.py are added.

The kit's varactor takes its mismatch draw once for each instance, and m
repeats that one draw for every finger. With --bank-groups N each varactor
bank is written as N instances whose m add up to its fingers (the first
groups one finger larger where N does not divide them), so that the bank
draws N times. The MOS devices and MIM capacitors take mult, which the kit
reads for their mismatch, and stay one instance.
"""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from slant import wiring

# the kit scales mismatch by 1/sqrt(mult) in these models, and mult changes nothing else
MULT_MODELS = re.compile(r"^sky130_fd_pr__(nfet|pfet|cap_mim)")
MOS_MODELS = re.compile(r"^sky130_fd_pr__[np]fet")
VARACTOR_MODELS = re.compile(r"^sky130_fd_pr__cap_var")
SWAPPED_WITH_DRAIN = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
NUMBER = re.compile(r"^([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)(meg|mil|[tgkmunpfa])?$", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}


class NetlistError(ValueError):
    """An extraction that cannot be read or merged."""


@dataclass
class Instance:
    name: str
    nets: tuple
    model: str
    params: dict

    def line(self):
        values = " ".join(f"{key}={_format(value)}" for key, value in self.params.items())
        return f"{self.name} {' '.join(self.nets)} {self.model} {values}".rstrip()


@dataclass
class Extraction:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    others: list = field(default_factory=list)
    comments: list = field(default_factory=list)


def number(text):
    """A SPICE number, with its scale suffix (1.5k, 2.3f, 4meg)."""
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{text!r} is no number")
    return float(match[1]) * SCALE.get((match[4] or "").lower(), 1.0)


def _format(value):
    return f"{value:.6g}"


def logical_lines(text):
    """(line number, line) of every non-empty line, with its continuations joined."""
    lines = []
    for number, raw in enumerate(text.split("\n"), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: a continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        elif line:
            lines.append((number, line))
    return lines


def _instance(line_number, line):
    words = line.split()
    split = next((index for index, word in enumerate(words) if "=" in word), len(words))
    positional, assignments = words[:split], words[split:]
    if len(positional) < 3 or any("=" not in word for word in assignments):
        raise NetlistError(f"line {line_number}: not an instance line: {line!r}")
    params = {}
    for word in assignments:
        key, _, value = word.partition("=")
        if not key or not NUMBER.match(value):
            raise NetlistError(f"line {line_number}: {word!r} is no numeric parameter")
        params[key.lower()] = number(value)
    if "m" in params:
        raise NetlistError(f"line {line_number}: {positional[0]} is already multiplied")
    return Instance(positional[0], tuple(positional[1:-1]), positional[-1], params)


def read(text):
    """Parse one flat subcircuit as `signoff extract` writes it."""
    extraction = None
    ended = False
    for number, line in logical_lines(text):
        head = line.split()[0].lower()
        if line.startswith("*"):
            if extraction is None:
                continue
            extraction.comments.append(line)
        elif head == ".subckt":
            if extraction is not None:
                raise NetlistError(f"line {number}: a second subcircuit, the extraction must be flat")
            words = line.split()
            if len(words) < 2:
                raise NetlistError(f"line {number}: a subcircuit with no name")
            extraction = Extraction(words[1], words[2:])
        elif head == ".ends":
            if extraction is None:
                raise NetlistError(f"line {number}: .ends before .subckt")
            ended = True
        elif extraction is None or ended:
            raise NetlistError(f"line {number}: {line!r} is outside the subcircuit")
        elif head.startswith("x"):
            extraction.instances.append(_instance(number, line))
        elif head[0] in "cr" and len(line.split()) == 4 and NUMBER.match(line.split()[3]):
            extraction.others.append(line)
        else:
            raise NetlistError(f"line {number}: unexpected line {line!r}")
    if extraction is None:
        raise NetlistError("no subcircuit in the extraction")
    if not ended:
        raise NetlistError(f"subcircuit {extraction.name} has no .ends")
    if not extraction.instances:
        raise NetlistError(f"subcircuit {extraction.name} holds no device")
    return extraction


def _oriented(instance, drain):
    """The instance with its drain on `drain`, swapping source and drain if needed."""
    if not MOS_MODELS.match(instance.model) or instance.nets[0] == drain:
        return instance
    d, g, s, *rest = instance.nets
    params = {SWAPPED_WITH_DRAIN.get(key, key): value for key, value in instance.params.items()}
    return Instance(instance.name, (s, g, d, *rest), instance.model, params)


def _key(instance):
    nets = instance.nets
    if MOS_MODELS.match(instance.model):
        if len(nets) != 4:
            raise NetlistError(f"{instance.name}: a MOS device needs d g s b, not {len(nets)} nets")
        nets = (frozenset((nets[0], nets[2])), nets[1], nets[3])
    sizes = tuple(sorted((key, round(value, 6)) for key, value in instance.params.items()
                         if key not in SWAPPED_WITH_DRAIN))
    return instance.model, nets, sizes


def merge(extraction):
    """One instance for each group of equal fingers, with m (and mult where the kit reads it)."""
    groups = {}
    for instance in extraction.instances:
        groups.setdefault(_key(instance), []).append(instance)

    merged = []
    for members in groups.values():
        first = members[0]
        oriented = [_oriented(member, first.nets[0]) for member in members]
        params = {}
        for key in first.params:
            values = [member.params[key] for member in oriented]
            params[key] = sum(values) / len(values) if key in SWAPPED_WITH_DRAIN else first.params[key]
        count = len(members)
        if count > 1:
            params["m"] = count
            if MULT_MODELS.match(first.model):
                params["mult"] = count
        merged.append(Instance(first.name, first.nets, first.model, params))
    return merged


def groups(count, number):
    """The sizes of `number` groups that add up to `count`, larger ones first, none of them empty."""
    if count < 1 or number < 1:
        raise NetlistError(f"{count} fingers can't be split into {number} groups")
    number = min(number, count)
    size, larger = divmod(count, number)
    return [size + 1] * larger + [size] * (number - larger)


def split_banks(merged, number):
    """Each merged varactor bank as `number` instances whose m add up to its fingers."""
    written = []
    for instance in merged:
        if not VARACTOR_MODELS.match(instance.model) or number == 1:
            written.append(instance)
            continue
        fingers = instance.params.get("m", 1)
        if fingers != int(fingers):
            raise NetlistError(f"{instance.name}: m={_format(fingers)} is no whole number of fingers")
        sizes = groups(int(fingers), number)
        for index, size in enumerate(sizes, 1):
            params = {key: value for key, value in instance.params.items() if key != "m"}
            if size > 1:
                params["m"] = size
            name = instance.name if len(sizes) == 1 else f"{instance.name}_{index}"
            written.append(Instance(name, instance.nets, instance.model, params))
    return written


def write(extraction, merged, resistors=()):
    counts = f"{len(extraction.instances)} instances merged into {len(merged)}"
    lines = [f"* {extraction.name}: merged by slant/netlist.py from Magic's extraction (signoff extract); {counts}"]
    if resistors:
        lines.append("* tank straps from slant/wiring.py, at the kit's high sheet and via resistance")
    lines.append(f".subckt {extraction.name} {' '.join(extraction.ports)}")
    lines += [instance.line() for instance in merged]
    lines += [resistor.line() for resistor in resistors]
    lines += extraction.others
    lines.append(f".ends {extraction.name}")
    return "\n".join(lines) + "\n"


def convert(source, target, tank_wiring=False, bank_groups=1):
    extraction = read(Path(source).read_text())
    merged = split_banks(merge(extraction), bank_groups)
    resistors = []
    if tank_wiring:
        resistors = wiring.tank_resistors()
        merged = wiring.placed(merged, resistors)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(write(extraction, merged, resistors))
    return extraction, merged


USAGE = "usage: python -m slant.netlist EXTRACTED MERGED [--tank-wiring] [--bank-groups N]"


def main(arguments):
    tank_wiring = "--tank-wiring" in arguments
    arguments = [argument for argument in arguments if argument != "--tank-wiring"]
    bank_groups = 1
    if "--bank-groups" in arguments:
        index = arguments.index("--bank-groups")
        value = arguments[index + 1] if index + 1 < len(arguments) else ""
        if not value.isdigit() or int(value) < 1:
            print(f"slant.netlist: --bank-groups needs a whole number of at least 1, not {value!r}", file=sys.stderr)
            return 2
        bank_groups = int(value)
        del arguments[index:index + 2]
    if len(arguments) != 2:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        extraction, merged = convert(*arguments, tank_wiring=tank_wiring, bank_groups=bank_groups)
    except (OSError, NetlistError, wiring.WiringError) as error:
        print(f"slant.netlist: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments[1]}: {len(extraction.instances)} instances into {len(merged)}, "
          f"{len(extraction.others)} parasitic elements kept")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
