include = "signoff/preamp.toml"

[[bench]]
name = "devices"
deck = "tests/cases/preamp_devices.sp"
cell = ["preamp"]

[[bench]]
name = "pole_split"
deck = "tests/cases/preamp_pole_split.sp"
cell = ["preamp"]

[[bench]]
name = "offset_fine"
deck = "tests/cases/preamp_offset_fine.sp"
cell = ["preamp"]
as_printed = ["fine_mv"]

# a row with samples, so that the fine sweep runs on mismatch draws
[[spec]]
name = "offset_fine"
figure = "offset_fine.fine_mv"
max = 30
unit = "mV"
cell = "preamp"
samples = 2
