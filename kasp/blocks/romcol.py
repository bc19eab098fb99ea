"""Design of the ROM column, shared by its schematic and its layout."""

WORDS = 16
BITS = 8

# a cell of 1.2 um by 0.5 um draws about 145 uA at ss, 125 C, 1.62 V, so the 0.96 kOhm data
# load there swings its bitline by 0.14 V, inside the 0.15 V that keeps the pair saturated
CELL_WIDTH = 1.2
CELL_LENGTH = 0.5

# row pitch of the cell arrays in um, about half the height of a wordline driver drawn from mos
# rows (7.6 um for its 4 um pfet), so that two columns of drivers can share the rows
ROW_PITCH = 4.0

# data load A and reference load B (half of A) of one bit, in one array
LOAD = dict(width=2.85, length=2.3, units=2, dummies=1, ratio=2)

# IBIAS is sunk by the nfet mirror, turned round by the pfet mirror, and sourced into each preamplifier
BIAS_SINK = dict(device="nfet_01v8", finger_width=1.0, length=3.0, fingers=4, ratio=1, outputs=1, dummies=2)
BIAS_SOURCE = dict(device="pfet_01v8", finger_width=4.0, length=1.0, fingers=4, ratio=1, outputs=8, dummies=2)

PORTS = ([f"WL{word}" for word in range(WORDS)] + ["SAE"] + [f"Q{bit}" for bit in range(BITS)]
         + ["IBIAS", "VDD", "VSS"])
