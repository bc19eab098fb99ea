ROM column read of every word in order, SAE a fixed delay after each wordline
xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sae
+ q0 q1 q2 q3 q4 q5 q6 q7 ibias vdd 0 romcol
.include column_drive.inc

* word 15 first, to set every latch, then words 0 to 15; each wordline falls as the next rises
.param start=1n cycle=5n sae_delay=4n sae_width=0.5n edge=100p
.param stop={start+17*cycle}
.csparam start={start} cycle={cycle} sae_delay={sae_delay}
vwl15 wl15 0 pulse(0 {vdd} {start} {edge} {edge} {cycle-edge} {16*cycle})
vwl0 wl0 0 pulse(0 {vdd} {start+1*cycle} {edge} {edge} {cycle-edge} {16*cycle})
vwl1 wl1 0 pulse(0 {vdd} {start+2*cycle} {edge} {edge} {cycle-edge} {16*cycle})
vwl2 wl2 0 pulse(0 {vdd} {start+3*cycle} {edge} {edge} {cycle-edge} {16*cycle})
vwl3 wl3 0 pulse(0 {vdd} {start+4*cycle} {edge} {edge} {cycle-edge} {16*cycle})
vwl4 wl4 0 pulse(0 {vdd} {start+5*cycle} {edge} {edge} {cycle-edge} {16*cycle})
vwl5 wl5 0 pulse(0 {vdd} {start+6*cycle} {edge} {edge} {cycle-edge} {16*cycle})
vwl6 wl6 0 pulse(0 {vdd} {start+7*cycle} {edge} {edge} {cycle-edge} {16*cycle})
vwl7 wl7 0 pulse(0 {vdd} {start+8*cycle} {edge} {edge} {cycle-edge} {16*cycle})
vwl8 wl8 0 pulse(0 {vdd} {start+9*cycle} {edge} {edge} {cycle-edge} {16*cycle})
vwl9 wl9 0 pulse(0 {vdd} {start+10*cycle} {edge} {edge} {cycle-edge} {16*cycle})
vwl10 wl10 0 pulse(0 {vdd} {start+11*cycle} {edge} {edge} {cycle-edge} {16*cycle})
vwl11 wl11 0 pulse(0 {vdd} {start+12*cycle} {edge} {edge} {cycle-edge} {16*cycle})
vwl12 wl12 0 pulse(0 {vdd} {start+13*cycle} {edge} {edge} {cycle-edge} {16*cycle})
vwl13 wl13 0 pulse(0 {vdd} {start+14*cycle} {edge} {edge} {cycle-edge} {16*cycle})
vwl14 wl14 0 pulse(0 {vdd} {start+15*cycle} {edge} {edge} {cycle-edge} {16*cycle})
vsae sae 0 pulse(0 {vdd} {start+sae_delay} {edge} {edge} {sae_width} {cycle})
.tran 10p {stop}

.control
set num_threads=1
run

* bit 1 reads 0 after 1 when word 2 (0x55) follows word 1 (0xFF): the bitline falls through its
* reference, which the preamplifier's floating input capacitance drags along
let wordline_at = start + 3 * cycle
meas tran row_mid when v(xdut.row2)=supply/2 rise=1 td=$&wordline_at
meas tran crossing when v(xdut.bl1)=v(xdut.ref1) fall=1 td=$&wordline_at
let cross_ns = (crossing - row_mid) * 1e9
let sense_at = start + 3 * cycle + sae_delay
meas tran bitline_before find v(xdut.bl1) at=$&wordline_at
meas tran reference_before find v(xdut.ref1) at=$&wordline_at
meas tran bitline_after find v(xdut.bl1) at=$&sense_at
meas tran reference_after find v(xdut.ref1) at=$&sense_at
print cross_ns bitline_before reference_before bitline_after reference_after

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata read.txt v(vdd) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10)
+ v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.endc
.end
