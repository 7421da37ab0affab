"""Sizes of the test keys, shared by their layouts and schematics."""

PAIR = dict(finger_width=5.0, length=0.15, fingers=8, dummies=1)
BANK = dict(finger_width=2.0, length=0.25, fingers=170, rows=10)
SPIRAL = dict(turns=3, width=36.0, spacing=2.0, inner_diameter=226.0, lead_length=10.0)
SHIELD = dict(layer="poly", strip_width=2.0, slot_width=0.5, rim_width=2.0)
SHIELD_MARGIN = 5.0
