pmirror ratio, column bias mirror with eight outputs
.param iref=20u ratio=1
.csparam iref={iref} ratio={ratio}
xdut in out1 out2 out3 out4 out5 out6 out7 out8 vdd mirror_pfet_w4000_l1000_f4_n1_o8_d2
vsupply vdd 0 {vdd}
iref in 0 {iref}
vout1 out1 0 {vdd/2}
vout2 out2 0 {vdd/2}
vout3 out3 0 {vdd/2}
vout4 out4 0 {vdd/2}
vout5 out5 0 {vdd/2}
vout6 out6 0 {vdd/2}
vout7 out7 0 {vdd/2}
vout8 out8 0 {vdd/2}
.control
set num_threads=1
op
let vsg = v(vdd) - v(in)
print vsg
foreach out 1 2 3 4 5 6 7 8
  let out_ua = i(vout$out) * 1e6
  let ratio_error_pct = abs(i(vout$out) / (ratio * iref) - 1) * 100
  print out_ua ratio_error_pct
end
.endc
.end
