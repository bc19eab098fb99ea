preamplifier devices at the operating point, for the hand calculations
xdut inp inn outp outn ibias vdd 0 preamp
.include ../../benches/preamp_drive.inc

.control
set num_threads=1
op
* one finger of each; an instance of m fingers reports m times a finger's current and charge
let pair_m = @m.xdut.xpair.xma.msky130_fd_pr__nfet_01v8[m]
let reference_m = @m.xdut.xbias.xmin.msky130_fd_pr__nfet_01v8[m]
let id = @m.xdut.xpair.xma.msky130_fd_pr__nfet_01v8[id] / pair_m
let gm = @m.xdut.xpair.xma.msky130_fd_pr__nfet_01v8[gm] / pair_m
let gds = @m.xdut.xpair.xma.msky130_fd_pr__nfet_01v8[gds] / pair_m
let cdd = @m.xdut.xpair.xma.msky130_fd_pr__nfet_01v8[cdd] / pair_m
let capbd = @m.xdut.xpair.xma.msky130_fd_pr__nfet_01v8[capbd] / pair_m
let cgdo = @m.xdut.xpair.xma.msky130_fd_pr__nfet_01v8[cgdo] / pair_m
let vdsat = @m.xdut.xpair.xma.msky130_fd_pr__nfet_01v8[vdsat]
let tail_id = @m.xdut.xbias.xmin.msky130_fd_pr__nfet_01v8[id] / reference_m
let tail_gm = @m.xdut.xbias.xmin.msky130_fd_pr__nfet_01v8[gm] / reference_m
let outn = v(outn)
let tail = v(xdut.tail)
print id gm gds cdd capbd cgdo vdsat tail_id tail_gm outn tail
.endc
.end
