ROM column read of every word in order, SAE a fixed delay after each wordline
xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sae
+ q0 q1 q2 q3 q4 q5 q6 q7 ibias vdd 0 romcol
.include column_drive.inc

.include read_drive.inc
.tran 10p {stop}

.control
set num_threads=1
run

* bit 1 reads 0 after 1 when word 2 (0x55) follows word 1 (0xFF): the row rises, the bitline
* falls through its reference, which the preamplifier's floating input capacitance drags along,
* and the preamplifier's outputs cross
let wordline_at = start + 3 * cycle
meas tran row_mid when v(xdut.row2)=supply/2 rise=1 td=$&wordline_at
meas tran crossing when v(xdut.bl1)=v(xdut.ref1) fall=1 td=$&wordline_at
meas tran turned when v(xdut.outp1)=v(xdut.outn1) fall=1 td=$&wordline_at
let driver_ns = (row_mid - wordline_at - edge / 2) * 1e9
let cross_ns = (crossing - row_mid) * 1e9
let preamp_ns = (turned - crossing) * 1e9
let sense_at = start + 3 * cycle + sae_delay
meas tran bitline_before find v(xdut.bl1) at=$&wordline_at
meas tran reference_before find v(xdut.ref1) at=$&wordline_at
meas tran bitline_after find v(xdut.bl1) at=$&sense_at
meas tran reference_after find v(xdut.ref1) at=$&sense_at
print driver_ns cross_ns preamp_ns bitline_before reference_before bitline_after reference_after

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata read.txt v(vdd) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10)
+ v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.endc
.end
