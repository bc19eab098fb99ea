preamplifier input-referred offset, one mismatch sample
xdut inp inn outp outn ibias vdd 0 preamp
.include preamp_drive.inc

.control
set num_threads=1
dc vdiff -20m 20m 2.5m
let output = v(outp) - v(outn)
meas dc null when output=0 cross=1
let offset_mv = null * 1e3
print offset_mv
.endc
.end
