preamplifier operating point, supply current and saturation margins
xdut inp inn outp outn ibias vdd 0 preamp
.include preamp_drive.inc

* one finger of each device, held at the bias of its match in xdut, reports vdsat;
* the extracted netlist renumbers the devices, so xdut's own cannot be probed
.param pair_width=1.875 pair_length=0.5 tail_width=1.0 tail_length=3
xpair_a replica_da replica_ga replica_s 0 sky130_fd_pr__nfet_01v8 w={pair_width} l={pair_length}
xpair_b replica_db replica_gb replica_s 0 sky130_fd_pr__nfet_01v8 w={pair_width} l={pair_length}
xtail replica_dt replica_gt 0 0 sky130_fd_pr__nfet_01v8 w={tail_width} l={tail_length}
eda replica_da 0 outn 0 1
edb replica_db 0 outp 0 1
ega replica_ga 0 inp 0 1
egb replica_gb 0 inn 0 1
es replica_s 0 xdut.tail 0 1
edt replica_dt 0 xdut.tail 0 1
egt replica_gt 0 ibias 0 1

.control
set num_threads=1
op
let supply_ua = -i(vsupply) * 1e6
let tail_ua = supply_ua - 20
let out_cm = (v(outp) + v(outn)) / 2
let tail_v = v(xdut.tail)
let margin_a = (v(outn) - v(xdut.tail) - @m.xpair_a.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let margin_b = (v(outp) - v(xdut.tail) - @m.xpair_b.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let tail_margin_mv = (v(xdut.tail) - @m.xtail.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
print supply_ua tail_ua out_cm tail_v tail_margin_mv
echo "pair_margin_mv = $&margin_a"
echo "pair_margin_mv = $&margin_b"
.endc
.end
