sense latch input pair and cross-coupled nfet at the start of a decision, for the Pelgrom estimate
xdut common common 0 q vdd 0 sense_latch
vsupply vdd 0 {vdd}
.include ../../benches/latch_inputs.inc

* one finger of the input pair with its gate at the preamplifier's output common mode, its
* source at the tail, which SAE has just pulled to ground, and its drain at the precharged
* supply, and one finger of a cross-coupled nfet with no body effect
xpair drain common 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
vdrain drain 0 {vdd}
xlatch latch vdd 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
vlatch latch 0 {vdd}

.control
set num_threads=1
op
let pair_gm_over_id = @m.xpair.msky130_fd_pr__nfet_01v8[gm] / @m.xpair.msky130_fd_pr__nfet_01v8[id]
let latch_vth = @m.xlatch.msky130_fd_pr__nfet_01v8[vth]
let common_v = v(common)
echo "pair_gm_over_id = $&pair_gm_over_id"
echo "latch_vth = $&latch_vth"
echo "common_v = $&common_v"
.endc
.end
