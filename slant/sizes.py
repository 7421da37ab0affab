"""Sizes of the primitives, checked against the kit rules.

Both the layout generators and the Hdl21 modules take these, so a size that
breaks a rule is refused before anything is drawn or netlisted.
"""

from dataclasses import dataclass
from math import isfinite

from slant.tech import GRID, Rule, RuleError, on_grid, rule


class SizeError(ValueError):
    """A size that is missing, of the wrong type or off the grid."""


def _length(name, x):
    if isinstance(x, bool) or not isinstance(x, (int, float)):
        raise SizeError(f"{name} must be a length in micrometres, not {x!r}")
    if not isfinite(x):
        raise SizeError(f"{name} must be finite, not {x!r}")
    if not on_grid(x):
        raise SizeError(f"{name} = {x!r} is off the {GRID} um manufacturing grid")
    return float(x)


def _count(name, x):
    if isinstance(x, bool) or not isinstance(x, int):
        raise SizeError(f"{name} must be a whole number, not {x!r}")
    return x


def _at_least(name, x, limit):
    if x < limit.value - 1e-9:
        raise RuleError(limit, name, x)


# limits of the primitives themselves, beside the kit rules
PAIR_PATTERN = Rule("slant.pair.1", 4, "fingers per device must be a multiple of 4 for the ABBA pattern")
PAIR_DUMMIES = Rule("slant.pair.2", 1, "at least one shorted dummy finger at each end")
PAIR_PMOS_LENGTH = Rule("slant.pair.3", 0.35, "minimum pfet_01v8_lvt length, since the kit's models start there and "
                        "ngspice finds no valid model name for a shorter one")
PAIR_DEVICES = {"n": "nfet_01v8_lvt", "p": "pfet_01v8_lvt"}
BANK_FINGERS = Rule("slant.bank.1", 1, "at least one varactor finger")
BANK_ROWS = Rule("slant.bank.2", 1, "at least one row, and the fingers must split evenly into the rows")
BANK_FLAVOUR = Rule("slant.bank.3", 0.0, "the bank draws cap_var_lvt or cap_var_hvt only, since the 5 V thick-oxide "
                    "cap_var needs hvi and thick-oxide rules that this generator does not draw")
BANK_FLAVOURS = ("lvt", "hvt")
RING_WIDTH = Rule("slant.ring.1", 0.29, "minimum guard-ring width for a contacted tap under met1")
RING_KINDS = ("p", "n")
SPIRAL_TURNS = Rule("slant.spiral.1", 1, "at least one turn")
SPIRAL_PITCH = Rule("slant.spiral.2", 0.01, "width, spacing and inner diameter on a 10 nm pitch, so that the coil is symmetric on the grid")
SPIRAL_INNER = Rule("slant.spiral.3", 0.0, "inner diameter large enough to keep every crossover and centre-tap via on the flat sides of the inner turn")
SPIRAL_LEAD = Rule("slant.spiral.4", 1.6, "lead at least one met5 width long, so that each terminal and pin lies outside the inductor marker")
SHIELD_LAYERS = ("poly", "li")
SHIELD_SIZE = Rule("slant.shield.1", 0.0, "outer size large enough for the rim and at least two strips in each quadrant")


@dataclass(frozen=True)
class PairSizes:
    finger_width: float
    length: float
    fingers: int
    dummies: int = 1
    kind: str = "n"

    def __post_init__(self):
        if not isinstance(self.kind, str) or self.kind not in PAIR_DEVICES:
            raise SizeError(f"kind must be 'n' (nfet_01v8_lvt) or 'p' (pfet_01v8_lvt), not {self.kind!r}")
        _length("finger_width", self.finger_width)
        _length("length", self.length)
        _count("fingers", self.fingers)
        _count("dummies", self.dummies)
        _at_least("finger_width", self.finger_width, rule("difftap.2"))
        _at_least("length", self.length, rule("poly.1a"))
        if self.kind == "p":
            _at_least("length", self.length, PAIR_PMOS_LENGTH)
        if self.fingers < PAIR_PATTERN.value or self.fingers % PAIR_PATTERN.value:
            raise RuleError(PAIR_PATTERN, "fingers", self.fingers)
        _at_least("dummies", self.dummies, PAIR_DUMMIES)

    @property
    def device(self):
        return PAIR_DEVICES[self.kind]

    @property
    def device_width(self):
        return self.finger_width * self.fingers


@dataclass(frozen=True)
class BankSizes:
    finger_width: float
    length: float
    fingers: int
    rows: int = 1
    flavour: str = "lvt"

    def __post_init__(self):
        _length("finger_width", self.finger_width)
        _length("length", self.length)
        _count("fingers", self.fingers)
        _count("rows", self.rows)
        _at_least("finger_width", self.finger_width, rule("var.2"))
        _at_least("length", self.length, rule("var.1"))
        _at_least("fingers", self.fingers, BANK_FINGERS)
        if self.rows < 1 or self.fingers % self.rows:
            raise RuleError(BANK_ROWS, "rows", self.rows)
        if self.flavour not in BANK_FLAVOURS:
            raise RuleError(BANK_FLAVOUR, "flavour", self.flavour)

    @property
    def per_row(self):
        return self.fingers // self.rows


@dataclass(frozen=True)
class RingSizes:
    kind: str
    width: float = 0.5

    def __post_init__(self):
        if self.kind not in RING_KINDS:
            raise SizeError(f"kind must be 'p' (p+ tap ring) or 'n' (n-well ring), not {self.kind!r}")
        _length("width", self.width)
        _at_least("width", self.width, RING_WIDTH)


def _on_pitch(name, x, rule):
    if abs(x / rule.value - round(x / rule.value)) > 1e-6:
        raise RuleError(rule, name, x)


@dataclass(frozen=True)
class SpiralSizes:
    turns: int
    width: float
    spacing: float
    inner_diameter: float
    lead_length: float = 10.0

    def __post_init__(self):
        _count("turns", self.turns)
        for name in ("width", "spacing", "inner_diameter", "lead_length"):
            _length(name, getattr(self, name))
        if self.turns < SPIRAL_TURNS.value:
            raise RuleError(SPIRAL_TURNS, "turns", self.turns)
        _at_least("width", self.width, rule("m5.1"))
        _at_least("spacing", self.spacing, rule("m5.2"))
        _at_least("lead_length", self.lead_length, SPIRAL_LEAD)
        for name in ("width", "spacing", "inner_diameter"):
            _on_pitch(name, getattr(self, name), SPIRAL_PITCH)

    @property
    def pitch(self):
        return self.width + self.spacing

    @property
    def outer_diameter(self):
        return self.inner_diameter + 2 * self.turns * self.width + 2 * (self.turns - 1) * self.spacing


@dataclass(frozen=True)
class ShieldSizes:
    layer: str
    strip_width: float
    slot_width: float
    outer_size: float
    rim_width: float = 2.0

    def __post_init__(self):
        if self.layer not in SHIELD_LAYERS:
            raise SizeError(f"layer must be 'poly' or 'li', not {self.layer!r}")
        for name in ("strip_width", "slot_width", "outer_size", "rim_width"):
            _length(name, getattr(self, name))
        width, space = ("poly.1a", "poly.2") if self.layer == "poly" else ("li.1", "li.3")
        _at_least("strip_width", self.strip_width, rule(width))
        _at_least("slot_width", self.slot_width, rule(space))
        _at_least("rim_width", self.rim_width, RING_WIDTH)
        _on_pitch("outer_size", self.outer_size, SPIRAL_PITCH)
        least = 2 * (self.rim_width + 2 * (self.strip_width + self.slot_width) + self.slot_width)
        if self.outer_size < least - 1e-9:
            raise RuleError(SHIELD_SIZE, "outer_size", self.outer_size)

    @property
    def pitch(self):
        return self.strip_width + self.slot_width

@dataclass(frozen=True)
class MimSizes:
    width: float
    length: float

    def __post_init__(self):
        _length("width", self.width)
        _length("length", self.length)
        _at_least("width", self.width, rule("capm.1"))
        _at_least("length", self.length, rule("capm.1"))
        largest = rule("capm.6")
        if min(self.width, self.length) > largest.value + 1e-9:
            raise RuleError(largest, "width and length", (self.width, self.length))

MIRROR_LENGTH = Rule("slant.mirror.1", 1.0, "long channel, so that the lvt threshold holds the IREF pin above 0.25 V")
MIRROR_DIODE = Rule("slant.mirror.2", 2, "diode fingers a multiple of twice the rows, so that each row holds whole units of two")
MIRROR_RATIO = Rule("slant.mirror.3", 1, "whole ratio of at least 1, with the source fingers of each row in whole units of two on either side of the diode")


@dataclass(frozen=True)
class MirrorSizes:
    finger_width: float
    length: float
    diode_fingers: int
    ratio: int
    rows: int = 1
    dummies: int = 1

    def __post_init__(self):
        _length("finger_width", self.finger_width)
        _length("length", self.length)
        for name in ("diode_fingers", "ratio", "rows", "dummies"):
            _count(name, getattr(self, name))
        _at_least("finger_width", self.finger_width, rule("difftap.2"))
        _at_least("length", self.length, MIRROR_LENGTH)
        if self.rows < 1:
            raise RuleError(MIRROR_DIODE, "rows", self.rows)
        unit = MIRROR_DIODE.value * self.rows
        if self.diode_fingers < unit or self.diode_fingers % unit:
            raise RuleError(MIRROR_DIODE, "diode_fingers", self.diode_fingers)
        if self.ratio < MIRROR_RATIO.value or self.source_per_row % 4:
            raise RuleError(MIRROR_RATIO, "ratio", self.ratio)
        _at_least("dummies", self.dummies, PAIR_DUMMIES)

    @property
    def diode_per_row(self):
        return self.diode_fingers // self.rows

    @property
    def source_per_row(self):
        return self.diode_per_row * self.ratio

    @property
    def source_fingers(self):
        return self.diode_fingers * self.ratio

DNW_RING = Rule("slant.dnw.1", round(rule("nwell.5a").value + rule("nwell.6").value, 6),
                "n-well ring width at least nwell.5a outside plus nwell.6 inside the deep n-well edge")
DNW_MARGIN = Rule("slant.dnw.2", round(rule("nwell.6").value + rule("difftap.11").value, 6),
                  "deep n-well margin beyond the p+ tap ring at least nwell.6 plus difftap.11, "
                  "so that the n-well ring inside the edge clears the tap")
DNW_TIE = Rule("slant.dnw.3", round(rule("via.1a").value + 2 * rule("via.5a").value, 6),
               "p-well tap ring at least one via.1a cut with via.5a of met1 on both sides, "
               "since the source tie and the bridge to the outer ring land on it through via1")


@dataclass(frozen=True)
class DnwSizes:
    dnw_margin: float
    ring_width: float
    tap_width: float = 0.5

    def __post_init__(self):
        for name in ("dnw_margin", "ring_width", "tap_width"):
            _length(name, getattr(self, name))
        _at_least("tap_width", self.tap_width, RING_WIDTH)
        _at_least("tap_width", self.tap_width, DNW_TIE)
        _at_least("dnw_margin", self.dnw_margin, DNW_MARGIN)
        _at_least("ring_width", self.ring_width, DNW_RING)
        if self.ring_width < self.tap_width + 2 * rule("difftap.10").value - 1e-9:
            raise RuleError(rule("difftap.10"), "ring_width", self.ring_width)


def _part(name, part, kind):
    if not isinstance(part, kind):
        raise SizeError(f"{name} must be {kind.__name__}, not {part!r}")


@dataclass(frozen=True)
class CoreSizes:
    """slant_vco_core: the NMOS pair, the bank and tank capacitor of each side, the mirror and the centre-tap
    capacitor."""
    pair: PairSizes
    bank: BankSizes
    mirror: MirrorSizes
    tank: MimSizes
    decoupling: MimSizes

    def __post_init__(self):
        for name, kind in (("pair", PairSizes), ("bank", BankSizes), ("mirror", MirrorSizes), ("tank", MimSizes),
                           ("decoupling", MimSizes)):
            _part(name, getattr(self, name), kind)
        if self.pair.kind != "n":
            raise SizeError(f"the core's pair must be of kind 'n' (nfet_01v8_lvt), not {self.pair.kind!r}")


@dataclass(frozen=True)
class CmosCoreSizes:
    """slant_vco_cmos_core: the NMOS and PMOS pairs, the bank and tank capacitor of each side, the mirror onto the
    PMOS sources and their decoupling capacitor."""
    n_pair: PairSizes
    p_pair: PairSizes
    bank: BankSizes
    mirror: MirrorSizes
    tank: MimSizes
    decoupling: MimSizes

    def __post_init__(self):
        for name, kind in (("n_pair", PairSizes), ("p_pair", PairSizes), ("bank", BankSizes), ("mirror", MirrorSizes),
                           ("tank", MimSizes), ("decoupling", MimSizes)):
            _part(name, getattr(self, name), kind)
        for name, kind in (("n_pair", "n"), ("p_pair", "p")):
            if getattr(self, name).kind != kind:
                raise SizeError(f"{name} must be of kind {kind!r}, not {getattr(self, name).kind!r}")
