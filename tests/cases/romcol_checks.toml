include = "signoff/romcol.toml"

[[bench]]
name = "hand"
deck = "tests/cases/romcol_hand.sp"
cell = ["romcol"]
