preamplifier input-referred differential noise at 10 MHz
xdut inp inn outp outn ibias vdd 0 preamp
.include preamp_drive.inc

.control
set num_threads=1
noise v(outp, outn) vdiff lin 1 10meg 10meg
let vn_nv = noise1.inoise_spectrum * 1e9
print vn_nv
.endc
.end
