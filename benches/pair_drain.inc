* drain capacitance of a common-centroid pair, one drain driven at a time
* expects .param itail and the instances xdrive_a and xdrive_b

.param vd={vdd-0.37} vg={vdd-0.15}
vg g 0 {vg}

* the tail node is held by 1 F: with 1 uF the drain's gds current moves it enough
* that gm feeds back about 0.7 fF of false capacitance at 1 MHz

* drain A driven, drain B held
vda1 da1 0 {vd} ac 1
vdb1 db1 0 {vd}
itail1 s1 0 {itail}
cs1 s1 0 1

* drain B driven, drain A held
vda2 da2 0 {vd}
vdb2 db2 0 {vd} ac 1
itail2 s2 0 {itail}
cs2 s2 0 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let drain_a_ff = -imag(i(vda1)) / (2 * pi * 1e6) * 1e15
let drain_b_ff = -imag(i(vdb2)) / (2 * pi * 1e6) * 1e15
let drain_mismatch_pct = abs(drain_a_ff - drain_b_ff) / ((drain_a_ff + drain_b_ff) / 2) * 100
print drain_a_ff drain_b_ff drain_mismatch_pct
.endc
