preamplifier devices at the operating point, for the hand calculations
xdut inp inn outp outn ibias vdd 0 preamp
.include ../../benches/preamp_drive.inc

.control
set num_threads=1
op
let id = @m.xdut.xpair.xma0.msky130_fd_pr__nfet_01v8[id]
let gm = @m.xdut.xpair.xma0.msky130_fd_pr__nfet_01v8[gm]
let gds = @m.xdut.xpair.xma0.msky130_fd_pr__nfet_01v8[gds]
let cdd = @m.xdut.xpair.xma0.msky130_fd_pr__nfet_01v8[cdd]
let capbd = @m.xdut.xpair.xma0.msky130_fd_pr__nfet_01v8[capbd]
let cgdo = @m.xdut.xpair.xma0.msky130_fd_pr__nfet_01v8[cgdo]
let vdsat = @m.xdut.xpair.xma0.msky130_fd_pr__nfet_01v8[vdsat]
let tail_id = @m.xdut.xbias.xmin_0.msky130_fd_pr__nfet_01v8[id]
let tail_gm = @m.xdut.xbias.xmin_0.msky130_fd_pr__nfet_01v8[gm]
let outn = v(outn)
let tail = v(xdut.tail)
print id gm gds cdd capbd cgdo vdsat tail_id tail_gm outn tail
.endc
.end
