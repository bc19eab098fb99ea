# request B: the product's request in the fixed-bandwidth mode at 420 MHz
limits = "signoff/preamp.limits.toml"
mode = "bandwidth"

[pair]
finger_width = 1.875
length = 0.5
fingers = [4, 128]

[load]
width = 1.41
units = 2

[bias]
reference_ua = 20
tail_ua = 220
tail_guess_ua = 150
input_drop = 0.15

[targets]
swing = 0.59
gain = 4.8
bandwidth_mhz = 420
noise_nv = 9.0
supply_ua = 240

[output]
alpha = 0
cfix_ff = 60
wiring_ff_per_finger = 0.9
