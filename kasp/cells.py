"""Cells that are built and signed off, by generator and parameters."""

PRIMITIVES = [
    ("cc_pair", dict(finger_width=1.875, length=0.5, fingers=32, dummies=2, rows=2)),
    ("cc_pair", dict(finger_width=1.0, length=0.5, fingers=8, dummies=2, rows=1)),
    ("mos", dict(finger_width=1.0, length=0.5, fingers=4)),
]
