include = "signoff/romcol.limits.toml"

[library]
cells = ["strongarm", "sr_latch", "sense_latch", "wl_driver"]
layout = ""
schematic = "build/test/latch/{cell}.spice"

[spice]
init = ["set num_threads=1"]

[[bench]]
name = "strongarm"
deck = "tests/cases/latch_strongarm.sp"
cell = ["strongarm"]

[[bench]]
name = "sr_latch"
deck = "tests/cases/latch_sr.sp"
cell = ["sr_latch"]

[[bench]]
name = "sense_latch"
deck = "tests/cases/latch_sense.sp"
cell = ["sense_latch"]

[[bench]]
name = "driver"
deck = "tests/cases/latch_driver.sp"
cell = ["wl_driver"]
