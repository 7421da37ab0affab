"""Sizes of the test keys and of the VCO core, shared by their layouts and schematics."""

PAIR = dict(finger_width=5.0, length=0.15, fingers=8, dummies=1)
BANK = dict(finger_width=2.0, length=0.25, fingers=170, rows=10)
SPIRAL = dict(turns=3, width=36.0, spacing=2.0, inner_diameter=226.0, lead_length=10.0)
SHIELD = dict(layer="poly", strip_width=2.0, slot_width=0.5, rim_width=2.0)
SHIELD_MARGIN = 5.0

# the VCO core
CORE_PAIR = dict(finger_width=5.0, length=0.15, fingers=12, dummies=1)
CORE_BANK = BANK
CORE_MIRROR = dict(finger_width=10.0, length=1.0, diode_fingers=8, ratio=20, rows=4, dummies=1)
TANK_MIM = dict(width=20.0, length=20.0)
CT_MIM = dict(width=40.0, length=40.0)
