* capacitance of each top plate to AC ground, one plate driven at a time
* expects the instances xcap_a (CA driven) and xcap_b (CB driven)

vca1 ca1 0 0 ac 1
vcb1 cb1 0 0
vca2 ca2 0 0
vcb2 cb2 0 0 ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let ca_ff = -imag(i(vca1)) / (2 * pi * 1e6) * 1e15
let cb_ff = -imag(i(vcb2)) / (2 * pi * 1e6) * 1e15
let mismatch_pct = abs(ca_ff - cb_ff) / ((ca_ff + cb_ff) / 2) * 100
print ca_ff cb_ff mismatch_pct
.endc
