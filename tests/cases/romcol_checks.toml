include = "signoff/romcol.toml"

[[bench]]
name = "hand"
deck = "tests/cases/romcol_hand.sp"
cell = ["romcol"]

[[bench]]
name = "array_cap"
deck = "tests/cases/rom_array_cap.sp"
cell = ["rom_array_b0"]

# the column's loads beside the arrays, for the timed operating point of doc/budget.rst
[[cell]]
name = "res_array_w2850_l2300_u2_d1_ratio2"
layout = "build/gds/{cell}.gds"
parasitics = "rc"

[[bench]]
name = "arrays_op"
deck = "tests/cases/arrays_op.sp"
cell = ["rom_array_b0", "rom_array_b1", "rom_array_b2", "rom_array_b3", "rom_array_b4", "rom_array_b5",
        "rom_array_b6", "rom_array_b7", "res_array_w2850_l2300_u2_d1_ratio2"]
