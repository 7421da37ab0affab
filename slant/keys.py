"""Sizes of the test keys, shared by their layouts and schematics."""

PAIR = dict(finger_width=5.0, length=0.15, fingers=8, dummies=1)
BANK = dict(finger_width=2.0, length=0.25, fingers=170, rows=10)
