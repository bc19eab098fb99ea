sr_latch set, hold, reset and hold
xdut sb rb q qb vdd 0 sr_latch
vsupply vdd 0 {vdd}
vset sb 0 pwl(0 {vdd} 500p {vdd} 550p 0 1n 0 1.05n {vdd})
vreset rb 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0 2n 0 2.05n {vdd})
cloadq q 0 2f
cloadqb qb 0 2f

.control
set num_threads=1
tran 1p 2.5n
let half = v(vdd)[0] / 2
meas tran q_set find v(q) at=950p
meas tran qb_set find v(qb) at=950p
meas tran q_hold_set find v(q) at=1.45n
meas tran qb_hold_set find v(qb) at=1.45n
meas tran q_reset find v(q) at=1.95n
meas tran qb_reset find v(qb) at=1.95n
meas tran q_hold_reset find v(q) at=2.45n
meas tran qb_hold_reset find v(qb) at=2.45n
meas tran reset_delay trig v(rb) val=$&half fall=1 targ v(q) val=$&half fall=1 td=1.4n
let reset_delay_ps = reset_delay * 1e12
echo "q_set = $&q_set"
echo "qb_set = $&qb_set"
echo "q_hold_set = $&q_hold_set"
echo "qb_hold_set = $&qb_hold_set"
echo "q_reset = $&q_reset"
echo "qb_reset = $&qb_reset"
echo "q_hold_reset = $&q_hold_reset"
echo "qb_hold_reset = $&qb_hold_reset"
echo "reset_delay_ps = $&reset_delay_ps"
.endc
.end
