ROM column read of every word in order, SAE a fixed delay after each wordline
xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sae
+ q0 q1 q2 q3 q4 q5 q6 q7 ibias vdd 0 romcol
.include column_drive.inc

.include read_drive.inc
.include code_words.inc
.tran 10p {stop}

.control
set num_threads=1
run

* a bit reads 0 after 1 (code_words.inc): the row rises, the bitline falls through its
* reference, which the preamplifier's floating input capacitance drags along, and the
* preamplifier's outputs cross
if $zero_after_one_cycle > 0
  let wordline_at = start + $zero_after_one_cycle * cycle
  meas tran row_mid when v(xdut.row{$zero_after_one_word})=supply/2 rise=1 td=$&wordline_at
  meas tran crossing when v(xdut.bl{$zero_after_one_bit})=v(xdut.ref{$zero_after_one_bit}) fall=1 td=$&wordline_at
  meas tran turned when v(xdut.outp{$zero_after_one_bit})=v(xdut.outn{$zero_after_one_bit}) fall=1 td=$&wordline_at
  let driver_ns = (row_mid - wordline_at - edge / 2) * 1e9
  let cross_ns = (crossing - row_mid) * 1e9
  let preamp_ns = (turned - crossing) * 1e9
  let sense_at = wordline_at + sae_delay
  meas tran bitline_before find v(xdut.bl{$zero_after_one_bit}) at=$&wordline_at
  meas tran reference_before find v(xdut.ref{$zero_after_one_bit}) at=$&wordline_at
  meas tran bitline_after find v(xdut.bl{$zero_after_one_bit}) at=$&sense_at
  meas tran reference_after find v(xdut.ref{$zero_after_one_bit}) at=$&sense_at
  echo "bit $zero_after_one_bit reads 0 in word $zero_after_one_word after 1"
  print driver_ns cross_ns preamp_ns bitline_before reference_before bitline_after reference_after
else
  echo "no bit of the code reads 0 after 1, so the crossing terms are not measured"
end

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata read.txt v(vdd) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10)
+ v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.endc
.end
