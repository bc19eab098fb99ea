preamplifier offset by a fine sweep, one mismatch sample
xdut inp inn outp outn ibias vdd 0 preamp
.include ../../benches/preamp_drive.inc

.control
set num_threads=1
dc vdiff -10m 10m 10u
let output = v(outp) - v(outn)
meas dc null when output=0 cross=1
let fine_mv = null * 1e3
print fine_mv
.endc
.end
