mirror ratio, preamplifier tail mirror 1:11
.param iref=20u ratio=11
.csparam iref={iref} ratio={ratio}
xdut in out 0 mirror_nfet_w1000_l3000_f4_n11_o1_d2_r6
vsupply vdd 0 {vdd}
iref vdd in {iref}
vout out 0 {vdd/2}
.control
set num_threads=1
op
let out_ua = -i(vout) * 1e6
let ratio_error_pct = abs(-i(vout) / (ratio * iref) - 1) * 100
let vgs = v(in)
print vgs out_ua ratio_error_pct
.endc
.end
