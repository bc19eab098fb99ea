# request A: fixed power at a 160 uA tail, a 1:8 mirror of the reference
limits = "signoff/preamp.limits.toml"
mode = "power"

[pair]
finger_width = 1.875
length = 0.5
fingers = [4, 128]

[load]
width = 1.41
units = 2

[bias]
reference_ua = 20
tail_ua = 160
tail_guess_ua = 150
input_drop = 0.15

[targets]
swing = 0.56
gain = 4.6
bandwidth_mhz = 250
noise_nv = 9.0
supply_ua = 240

[output]
alpha = 0
cfix_ff = 60
wiring_ff_per_finger = 0.9
