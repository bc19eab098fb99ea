"""Cells that are built and signed off, by generator and parameters."""

from pathlib import Path

from kasp.blocks.romcol import BITS

SECOND_CODE = Path(__file__).resolve().parent.parent / "tests" / "cases" / "code_second.hex"

PRIMITIVES = [
    ("cc_pair", dict(finger_width=1.875, length=0.5, fingers=32, dummies=2, rows=2)),
    ("cc_pair", dict(finger_width=1.0, length=0.5, fingers=8, dummies=2, rows=1)),
    ("mos", dict(finger_width=1.0, length=0.5, fingers=4)),
    ("mos", dict(finger_width=2.0, length=1.0, fingers=4, device="pfet_01v8")),
    ("res_array", dict(width=1.41, length=6.8, units=2, dummies=1)),
    ("res_array", dict(width=0.69, length=4.0, units=4, dummies=2)),
    ("res_array", dict(width=2.85, length=2.3, units=2, dummies=1, ratio=2)),
    ("cap_array", dict(size=5.0, units=4, rows=2)),
    ("cap_array", dict(size=3.0, units=2, rows=1)),
    ("mirror", dict(device="nfet_01v8", finger_width=1.0, length=3.0, fingers=4, ratio=11, outputs=1,
                    dummies=2, rows=6)),
    ("mirror", dict(device="pfet_01v8", finger_width=4.0, length=1.0, fingers=4, ratio=1, outputs=8,
                    dummies=2)),
    ("mirror", dict(device="nfet_01v8", finger_width=0.5, length=0.5, fingers=2, ratio=4, outputs=2,
                    dummies=2)),
    ("mirror", dict(device="pfet_01v8", finger_width=2.0, length=1.0, fingers=2, ratio=2, outputs=1,
                    dummies=2)),
    ("mirror", dict(device="nfet_01v8", finger_width=1.0, length=3.0, fingers=4, ratio=1, outputs=1,
                    dummies=2)),

    # edge sizes, held to drc, lvs and pex with no bench
    ("mos", dict(finger_width=0.42, length=0.15, fingers=2, device="pfet_01v8")),
    ("res_array", dict(width=0.35, length=0.51, units=2, dummies=1)),
    ("res_array", dict(width=5.73, length=2.0, units=6, dummies=1)),
    ("res_array", dict(width=2.85, length=20.0, units=2, dummies=3)),
    ("res_array", dict(width=2.85, length=1.0, units=4, dummies=1, ratio=2)),
    ("cap_array", dict(size=1.0, units=2, rows=1)),
    ("cap_array", dict(size=4.0, units=8, rows=2)),
    ("cap_array", dict(size=2.0, units=6, rows=3)),
    ("mirror", dict(device="nfet_01v8", finger_width=0.42, length=0.15, fingers=2, ratio=16, outputs=1,
                    dummies=1)),
    ("mirror", dict(device="pfet_01v8", finger_width=1.0, length=0.5, fingers=4, ratio=3, outputs=3,
                    dummies=1)),
    ("mirror", dict(device="pfet_01v8", finger_width=0.42, length=0.15, fingers=2, ratio=4, outputs=4,
                    dummies=2)),
]

# cells of the ROM column: the eight arrays, one more array of a second code at the least row
# pitch, the sense latch and the wordline driver
COLUMN = [("rom_array", dict(bit=bit)) for bit in range(BITS)] + [
    ("rom_array", dict(bit=5, code=SECOND_CODE, row_pitch=1.34)),
    ("sense_latch", {}),
    ("wl_driver", {}),
]

# blocks placed from signed-off cells
BLOCKS = [
    ("preamp", {}),
    ("romcol", {}),
]
