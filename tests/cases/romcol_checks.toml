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

# the wordline driver with one row of the column, extracted, for its hand delay
[[bench]]
name = "driver_hand"
deck = "tests/cases/driver_hand.sp"
cell = ["wl_driver", "rom_array_b0", "rom_array_b1", "rom_array_b2", "rom_array_b3", "rom_array_b4",
        "rom_array_b5", "rom_array_b6", "rom_array_b7"]

# the bias of the latch's input pair at the start of a decision, for its Pelgrom estimate
[[bench]]
name = "latch_bias"
deck = "tests/cases/latch_bias.sp"
cell = ["sense_latch"]
