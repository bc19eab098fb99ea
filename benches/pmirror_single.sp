pmirror ratio, pfet mirror 1:2 with one output
.param iref=20u ratio=2
.csparam iref={iref} ratio={ratio}
xdut in out vdd mirror_pfet_w2000_l1000_f2_n2_o1_d2
vsupply vdd 0 {vdd}
iref in 0 {iref}
vout out 0 {vdd/2}
.control
set num_threads=1
op
let vsg = v(vdd) - v(in)
let out_ua = i(vout) * 1e6
let ratio_error_pct = abs(i(vout) / (ratio * iref) - 1) * 100
print vsg out_ua ratio_error_pct
.endc
.end
