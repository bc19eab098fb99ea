"""Design of the ROM column, shared by its schematic and its layout."""

WORDS = 16
BITS = 8

# a cell of 1.2 um by 0.5 um draws about 145 uA at ss, 125 C, 1.62 V, so the 0.96 kOhm data
# load there swings its bitline by 0.14 V, inside the 0.15 V that keeps the pair saturated
CELL_WIDTH = 1.2
CELL_LENGTH = 0.5

# row pitch of the cell arrays in um, set by the wordline driver: with its fingers along the row
# it fits one pitch, so the drivers stack in one column, each OUT level with its own row line
ROW_PITCH = 4.0

# data load A and reference load B (half of A) of one bit, in one array
LOAD = dict(width=2.85, length=2.3, units=2, dummies=1, ratio=2)

# IBIAS is sunk by the nfet mirror, turned round by the pfet mirror, and sourced into each preamplifier
BIAS_SINK = dict(device="nfet_01v8", finger_width=1.0, length=3.0, fingers=4, ratio=1, outputs=1, dummies=2)
BIAS_SOURCE = dict(device="pfet_01v8", finger_width=4.0, length=1.0, fingers=4, ratio=1, outputs=8, dummies=2)

# sense latch and wordline driver sizes, as (finger width um, length um, fingers)
TAIL = (2.0, 0.15, 4)
PAIR = (2.0, 0.15, 4)
LATCH_N = (1.5, 0.15, 4)
LATCH_P = (1.5, 0.15, 2)
RESET = (1.0, 0.15, 2)
NAND_N = (1.26, 0.15, 2)
NAND_P = (1.26, 0.15, 2)
BUFFER_N = ((0.84, 0.15, 2), (1.68, 0.15, 2))
BUFFER_P = ((1.68, 0.15, 2), (3.36, 0.15, 2))
FIRST_N = (1.0, 0.15, 2)
FIRST_P = (2.0, 0.15, 2)
SECOND_N = (2.0, 0.15, 4)
SECOND_P = (4.0, 0.15, 4)

PORTS = ([f"WL{word}" for word in range(WORDS)] + ["SAE"] + [f"Q{bit}" for bit in range(BITS)]
         + ["IBIAS", "VDD", "VSS"])
