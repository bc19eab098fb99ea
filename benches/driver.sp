wordline driver IN to OUT with one row of the column on OUT
xdut in out vdd 0 wl_driver
vsupply vdd 0 {vdd}
xrow out far hold column_row
.include driver_row.inc

* the wordline edge of the read bench
.param edge=100p
vin in 0 pulse(0 {vdd} 0.2n {edge} {edge} 1.5n 4n)

* every bitline and reference held 0.1 V below the supply, about where a read of word 0 leaves them
.param drop=0.1
vhold hold 0 {vdd - drop}

.control
set num_threads=1
tran 1p 3.5n
let half = v(vdd)[0] / 2
meas tran rise trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
meas tran fall trig v(in) val=$&half fall=1 targ v(out) val=$&half fall=1
meas tran far_rise trig v(in) val=$&half rise=1 targ v(far) val=$&half rise=1
meas tran far_fall trig v(in) val=$&half fall=1 targ v(far) val=$&half fall=1

* the row takes the slower edge at OUT; the far end of the row is printed apart
let delay_ns = rise * 1e9
echo "delay_ns = $&delay_ns"
let delay_ns = fall * 1e9
echo "delay_ns = $&delay_ns"
let far_rise_ns = far_rise * 1e9
let far_fall_ns = far_fall * 1e9
echo "far_rise_ns = $&far_rise_ns"
echo "far_fall_ns = $&far_fall_ns"
.endc
.end
