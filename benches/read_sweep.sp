ROM column read of every word, waveforms only, for the sense-enable timing searches
xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sae
+ q0 q1 q2 q3 q4 q5 q6 q7 ibias vdd 0 romcol
.include column_drive.inc

.include read_drive.inc
.tran 10p {stop}

.control
set num_threads=1
run
let stop_ns = stop * 1e9
print stop_ns
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata read.txt v(vdd) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10)
+ v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.endc
.end
