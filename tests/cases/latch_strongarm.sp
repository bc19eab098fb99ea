strongarm resolve time for a small input, at the common mode of the preamplifier outputs and below it
xdut inp inn clk outp outn vdd 0 strongarm
vsupply vdd 0 {vdd}
.param dv=20m common={vdd - 0.33}
vinp inp 0 {common + dv / 2}
vinn inn 0 {common - dv / 2}
vclk clk 0 pulse(0 {vdd} 200p 50p 50p 1n 4n)

* about the gate of one NAND input of sr_latch
cloadp outp 0 3f
cloadn outn 0 3f

.control
set num_threads=1

* clk crosses half supply at 225 ps, and the outputs are read 700 ps later
alterparam dv=20m
reset
tran 1p 1.2n
let half = v(vdd)[0] / 2
meas tran resolve_plus trig v(clk) val=$&half rise=1 targ v(outn) val=$&half fall=1
meas tran high_plus find v(outp) at=925p
meas tran low_plus find v(outn) at=925p
let resolve_plus_ps = resolve_plus * 1e12
echo "resolve_plus_ps = $&resolve_plus_ps"
echo "high_plus = $&high_plus"
echo "low_plus = $&low_plus"

alterparam dv=-20m
reset
tran 1p 1.2n
let half = v(vdd)[0] / 2
meas tran resolve_minus trig v(clk) val=$&half rise=1 targ v(outp) val=$&half fall=1
meas tran high_minus find v(outn) at=925p
meas tran low_minus find v(outp) at=925p
let resolve_minus_ps = resolve_minus * 1e12
echo "resolve_minus_ps = $&resolve_minus_ps"
echo "high_minus = $&high_minus"
echo "low_minus = $&low_minus"

* the lowest common mode claimed, and one just below it
alterparam dv=20m
alterparam common=0.9
reset
tran 1p 1.2n
let half = v(vdd)[0] / 2
meas tran resolve_low trig v(clk) val=$&half rise=1 targ v(outn) val=$&half fall=1
let resolve_low_ps = resolve_low * 1e12
echo "resolve_low_ps = $&resolve_low_ps"

alterparam common=0.8
reset
tran 1p 1.2n
let half = v(vdd)[0] / 2
meas tran resolve_below trig v(clk) val=$&half rise=1 targ v(outn) val=$&half fall=1
let resolve_below_ps = resolve_below * 1e12
echo "resolve_below_ps = $&resolve_below_ps"
.endc
.end
