sense_latch decisions on a small input, and its hold while the input swings
xdut inp inn sae q vdd 0 sense_latch
vsupply vdd 0 {vdd}
vcommon common 0 {vdd - 0.33}
einp inp common diff 0 0.5
einn inn common diff 0 -0.5
vsae sae 0 pulse(0 {vdd} 300p 50p 50p 450p 1n)
cload q 0 20f

* sae rises at 0.3, 1.3, 2.3 and 3.3 ns; the decisions are -20, +20, -20 and +300 mV, and
* the input swings by 600 mV while sae is high after a decision and while it is low
vdiff diff 0 pwl(0 -20m 1n -20m 1.05n 20m 1.6n 20m 1.7n -300m 2n -300m 2.05n -20m 2.5n -20m
+ 2.6n 300m 2.9n 300m 2.95n -300m 3.05n -300m 3.1n 300m 4n 300m)

.control
set num_threads=1
tran 1p 3.8n
let half = v(vdd)[0] / 2
let low = v(vdd)[0] / 10
let high = v(vdd)[0] * 0.9
meas tran q_first find v(q) at=1.25n
meas tran delay_one trig v(sae) val=$&half rise=2 targ v(q) val=$&half rise=1 td=1.2n
meas tran q_rise trig v(q) val=$&low rise=1 td=1.2n targ v(q) val=$&high rise=1 td=1.2n
meas tran q_one_min min v(q) from=1.9n to=2.3n
meas tran delay_zero trig v(sae) val=$&half rise=3 targ v(q) val=$&half fall=1 td=2.2n
meas tran q_fall trig v(q) val=$&high fall=1 td=2.2n targ v(q) val=$&low fall=1 td=2.2n
meas tran q_zero_max max v(q) from=2.9n to=3.3n
meas tran q_next find v(q) at=3.75n
let delay_one_ps = delay_one * 1e12
let delay_zero_ps = delay_zero * 1e12
let q_rise_ps = q_rise * 1e12
let q_fall_ps = q_fall * 1e12
echo "q_first = $&q_first"
echo "delay_one_ps = $&delay_one_ps"
echo "q_rise_ps = $&q_rise_ps"
echo "q_one_min = $&q_one_min"
echo "delay_zero_ps = $&delay_zero_ps"
echo "q_fall_ps = $&q_fall_ps"
echo "q_zero_max = $&q_zero_max"
echo "q_next = $&q_next"
.endc
.end
