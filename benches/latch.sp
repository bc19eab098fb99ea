sense latch decisions on 20 mV of each sign at the preamplifier's output common mode
xdut inp inn sae q vdd 0 sense_latch
vsupply vdd 0 {vdd}
cq q 0 10f
.include latch_inputs.inc
.include read_drive.inc

* a wide first decision sets Q low, so that +20 mV and then -20 mV must each turn Q over;
* the input moves while SAE is low, when the next wordline would rise in the column
.param difference=20m preset=200m
vdiff diff 0 pwl(0 {-preset} {start+cycle} {-preset} {start+cycle+edge} {difference}
+ {start+2*cycle} {difference} {start+2*cycle+edge} {-difference})
einp inp common diff 0 0.5
einn inn common diff 0 -0.5

.control
set num_threads=1
op
if v(known) < 0.5
  echo "error: latch_inputs.inc holds no common mode at this temperature and supply"
  quit 1
end
print v(common)

let stop = start + sae_delay + 3 * cycle + edge
tran 2p $&stop

* Q is read as each reset phase ends, just before SAE rises again
let plus_at = start + sae_delay + cycle
let minus_at = plus_at + cycle
let finish = minus_at + cycle
let half = v(vdd)[0] / 2
let low = v(vdd)[0] / 10
let high = v(vdd)[0] * 0.9
meas tran q_preset find v(q) at=$&plus_at
meas tran q_plus find v(q) at=$&minus_at
meas tran q_minus find v(q) at=$&finish

* a wrong decision has no delay, and the truth row then fails
let right_decisions = 0
if q_preset < low
  if q_plus > high
    let right_decisions = right_decisions + 1
    meas tran delay_plus trig v(sae) val=$&half rise=2 targ v(q) val=$&half rise=1 td=$&plus_at
    let sae_to_q_ns = delay_plus * 1e9
    echo "sae_to_q_ns = $&sae_to_q_ns"
  end
end
if q_plus > high
  if q_minus < low
    let right_decisions = right_decisions + 1
    meas tran delay_minus trig v(sae) val=$&half rise=3 targ v(q) val=$&half fall=1 td=$&minus_at
    let sae_to_q_ns = delay_minus * 1e9
    echo "sae_to_q_ns = $&sae_to_q_ns"
  end
end
echo "right_decisions = $&right_decisions"
.endc
.end
