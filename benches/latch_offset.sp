sense latch offset: the input difference at which the decision flips, by bisection in one run
xdut inp inn sae q vdd 0 sense_latch
vsupply vdd 0 {vdd}
cq q 0 10f
.include latch_inputs.inc

* one decision a transient: SAE rises once and stays high far longer than the latch takes,
* and Q is read 2 ns after SAE starts to rise
.param difference=0 sae_at=0.2n edge=100p
vsae sae 0 pwl(0 0 {sae_at} 0 {sae_at+edge} {vdd})
einp inp common vdiff 0 0.5
einn inn common vdiff 0 -0.5
vdiff vdiff 0 {difference}

.control
set num_threads=1
op
if v(known) < 0.5
  echo "error: latch_inputs.inc holds no common mode at this temperature and supply"
  quit 1
end

* the two ends first, then each trial halves the range; kasp.flip reads the trials back
setplot const
let low = -0.1
let high = 0.1
let steps = 12
let trials = steps + 2
let trial = 0
echo "flip range $&low $&high steps $&steps"
while trial < trials
  setplot const
  if trial = 0
    let at = low
  else
    if trial = 1
      let at = high
    else
      let at = (low + high) / 2
    end
  end
  alterparam difference = $&at
  reset
  tran 2p 2.3n
  meas tran decided find v(q) at=2.2n
  let supply = v(vdd)[0]
  echo "flip trial $&const.at q $&decided vdd $&supply"
  set seen = "$&decided"
  set half = "$&supply"
  setplot const
  if trial > 1
    if $seen > $half / 2
      let high = at
    else
      let low = at
    end
  end
  let trial = trial + 1
end
.endc
.end
