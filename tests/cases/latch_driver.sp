wl_driver delay and output edges on a wordline load, and on a heavier one
xdut in out vdd 0 wl_driver
vsupply vdd 0 {vdd}
.param load=200f

* 125 ps from rail to rail is 100 ps from 10 to 90 %
vin in 0 pulse(0 {vdd} 100p 125p 125p 1n 2.5n)
cload out 0 {load}

.control
set num_threads=1
alterparam load=200f
reset
tran 1p 2.5n
let half = v(vdd)[0] / 2
let low = v(vdd)[0] / 10
let high = v(vdd)[0] * 0.9
meas tran delay_rise trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
meas tran delay_fall trig v(in) val=$&half fall=1 targ v(out) val=$&half fall=1
meas tran out_rise trig v(out) val=$&low rise=1 targ v(out) val=$&high rise=1
meas tran out_fall trig v(out) val=$&high fall=1 targ v(out) val=$&low fall=1
let delay_rise_ps = delay_rise * 1e12
let delay_fall_ps = delay_fall * 1e12
let out_rise_ps = out_rise * 1e12
let out_fall_ps = out_fall * 1e12
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "out_rise_ps = $&out_rise_ps"
echo "out_fall_ps = $&out_fall_ps"

alterparam load=300f
reset
tran 1p 2.5n
let low = v(vdd)[0] / 10
let high = v(vdd)[0] * 0.9
meas tran heavy_rise trig v(out) val=$&low rise=1 targ v(out) val=$&high rise=1
let heavy_rise_ps = heavy_rise * 1e12
echo "heavy_rise_ps = $&heavy_rise_ps"
.endc
.end
